library (frlevel_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1");
    index_2 ("0.03, 0.06, 0.1");
  }
  cell (frl_lsup_dcvs) {
    area : 1800;
    pin (A) {
      direction : input;
      capacitance : 0.0229;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.05, 0.1");
          index_2 ("0.03, 0.06, 0.1");
          values ( \
            "0.5148, 0.7612, 1.0884", \
            "0.5340, 0.7804, 1.1077" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.05, 0.1");
          index_2 ("0.03, 0.06, 0.1");
          values ( \
            "0.5293, 0.5995, 0.6810", \
            "0.5385, 0.6088, 0.6903" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.05, 0.1");
          index_2 ("0.03, 0.06, 0.1");
          values ( \
            "0.6582, 1.1635, 1.8388", \
            "0.6581, 1.1636, 1.8389" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.05, 0.1");
          index_2 ("0.03, 0.06, 0.1");
          values ( \
            "0.2222, 0.3202, 0.4497", \
            "0.2223, 0.3203, 0.4496" \
          );
        }
      }
    }
  }
}
