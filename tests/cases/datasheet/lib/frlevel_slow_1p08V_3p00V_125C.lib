library (frlevel_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDDL, 1.08);
  voltage_map (VDDH, 3);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (frl_lsup_dcvs) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 880.25;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.0222;
      rise_capacitance : 0.0221;
      fall_capacitance : 0.0223;
    }
    pin (Y) {
      direction : output;
      function : "A";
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
            "0.44856, 0.7476, 1.42044", \
            "0.5607, 0.9345, 1.77555", \
            "0.72891, 1.21485, 2.30822" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.474048, 0.79008, 1.50115", \
            "0.59256, 0.9876, 1.87644", \
            "0.770328, 1.28388, 2.43937" \
          );
        }
      }
    }
  }
  cell (frl_lsup_idcvs) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 440.125;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.0232;
      rise_capacitance : 0.0221;
      fall_capacitance : 0.0223;
    }
    pin (Y) {
      direction : output;
      function : "A";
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
            "0.44856, 0.7476, 1.42044", \
            "0.5607, 0.9345, 1.77555", \
            "0.72891, 1.21485, 2.30822" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.474048, 0.79008, 1.50115", \
            "0.59256, 0.9876, 1.87644", \
            "0.770328, 1.28388, 2.43937" \
          );
        }
      }
    }
  }
}
