/* made-up tables for the load at which a stronger drive becomes faster: the rows at
   0.05 ns are far off, so that a table read at the wrong slew shows */
library (frl_case_crossing) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (frl_case_top) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.1");
          values ("9.9, 9.9, 9.9", "0.2, 0.5, 1.2");
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.1");
          values ("9.9, 9.9, 9.9", "0.2, 0.5, 1.2");
        }
      }
    }
  }
  cell (frl_case_top_x4) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.12, 0.4");
          values ("9.9, 9.9, 9.9, 9.9", "0.3, 0.4, 0.7, 1.6");
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.12, 0.4");
          values ("9.9, 9.9, 9.9, 9.9", "0.1, 0.3, 0.6, 1.2");
        }
      }
    }
  }
  cell (frl_case_top_x2) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.12, 0.4");
          values ("9.9, 9.9, 9.9, 9.9", "0.3, 0.6, 1.5, 2.0");
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.12, 0.4");
          values ("9.9, 9.9, 9.9, 9.9", "0.1, 0.6, 0.9, 1.2");
        }
      }
    }
  }
  cell (frl_case_top_x3) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.1");
          values ("9.9, 9.9, 9.9", "0.1, 0.2x, 0.3");
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.002, 0.03, 0.1");
          values ("9.9, 9.9, 9.9", "0.1, 0.2, 0.3");
        }
      }
    }
  }
}
