library (frlevel_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDDL, 1.2);
  voltage_map (VDDH, 3.3);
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
    cell_leakage_power : 205.5;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
      capacitance : 0.0292;
      rise_capacitance : 0.0294;
      fall_capacitance : 0.029;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0283;
      rise_capacitance : 0.0285;
      fall_capacitance : 0.0281;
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
            "0.293904, 0.36738, 0.698022", \
            "0.48984, 0.6123, 1.16337", \
            "0.636792, 0.79599, 1.51238" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.287376, 0.35922, 0.682518", \
            "0.47896, 0.5987, 1.13753", \
            "0.622648, 0.77831, 1.47879" \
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
            "0.31944, 0.3993, 0.75867", \
            "0.5324, 0.6655, 1.26445", \
            "0.69212, 0.86515, 1.64379" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.336576, 0.42072, 0.799368", \
            "0.56096, 0.7012, 1.33228", \
            "0.729248, 0.91156, 1.73196" \
          );
        }
      }
    }
  }
}
