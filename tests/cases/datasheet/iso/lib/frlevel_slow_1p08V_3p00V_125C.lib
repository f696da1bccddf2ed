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
  cell (frl_case_iso) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    is_isolation_cell : true;
    cell_leakage_power : 1830.25;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      isolation_cell_data_pin : true;
      capacitance : 0.0285;
      rise_capacitance : 0.0287;
      fall_capacitance : 0.0283;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      isolation_cell_enable_pin : true;
      capacitance : 0.0276;
      rise_capacitance : 0.0278;
      fall_capacitance : 0.0274;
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
            "0.49656, 0.6207, 1.17933", \
            "0.8276, 1.0345, 1.96555", \
            "1.07588, 1.34485, 2.55522" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.522048, 0.65256, 1.23986", \
            "0.87008, 1.0876, 2.06644", \
            "1.1311, 1.41388, 2.68637" \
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
            "0.539232, 0.67404, 1.28068", \
            "0.89872, 1.1234, 2.13446", \
            "1.16834, 1.46042, 2.7748" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.575376, 0.71922, 1.36652", \
            "0.95896, 1.1987, 2.27753", \
            "1.24665, 1.55831, 2.96079" \
          );
        }
      }
    }
  }
}
