/* made-up tables for the delay reader of frlevel verilog */
library (frl_case_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (delay_grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.01, 0.03, 0.06");
  }
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (frl_case_between) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.005, 0.01, 0.05");
          values ( \
            "0.150, 0.180, 0.290", \
            "0.170, 0.200, 0.300", \
            "0.230, 0.260, 0.421" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.05, 0.2");
          index_2 ("0.005, 0.01, 0.05");
          values ( \
            "0.120, 0.140, 0.240", \
            "0.130, 0.150, 0.250", \
            "0.185, 0.205, 0.331" \
          );
        }
      }
    }
  }
  cell (frl_case_grid) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.4, 0.4567, 0.5", "0.6, 0.7, 0.8");
        }
      }
    }
  }
  cell (frl_case_no_fall) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (frl_case_garbled_table) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5x, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (frl_case_short_row) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (frl_case_outside) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.2, 0.5, 1");
          index_2 ("0.01, 0.03, 0.06");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
  cell (frl_case_swapped) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_swapped) {
          index_1 ("0.01, 0.03, 0.06");
          index_2 ("0.05, 0.1, 0.2");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
      }
    }
  }
}
