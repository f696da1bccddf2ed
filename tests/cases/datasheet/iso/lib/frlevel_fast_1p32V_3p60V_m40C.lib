library (frlevel_fast_1p32V_3p60V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDDL, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (frl_case_iso) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    is_isolation_cell : true;
    cell_leakage_power : 240.75;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
      capacitance : 0.0301;
      rise_capacitance : 0.0303;
      fall_capacitance : 0.0299;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.029;
      rise_capacitance : 0.0292;
      fall_capacitance : 0.0288;
    }
    pin (Y) {
      direction : output;
      function : "A & EN";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.192528, 0.24066, 0.457254", \
            "0.32088, 0.4011, 0.76209", \
            "0.417144, 0.52143, 0.990717" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.187296, 0.23412, 0.444828", \
            "0.31216, 0.3902, 0.74138", \
            "0.405808, 0.50726, 0.963794" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.209088, 0.26136, 0.496584", \
            "0.34848, 0.4356, 0.82764", \
            "0.453024, 0.56628, 1.07593" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.219216, 0.27402, 0.520638", \
            "0.36536, 0.4567, 0.86773", \
            "0.474968, 0.59371, 1.12805" \
          );
        }
      }
    }
  }
}
