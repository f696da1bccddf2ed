/* made-up converter with an enable for frlevel verilog: EN's tables differ from A's,
   and its timing group comes first */
library (frl_case_and) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.01, 0.03, 0.06");
  }
  cell (frl_case_and) {
    pg_pin (VDDL) {
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pg_pin (IOVSS) {
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A & EN";
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_grid) {
          values ("0.5, 0.6, 0.7", "0.55, 0.634, 0.75", "0.6, 0.7, 0.8");
        }
        cell_fall (delay_grid) {
          values ("0.5, 0.6, 0.7", "0.55, 0.598, 0.75", "0.6, 0.7, 0.8");
        }
        rise_transition (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
        fall_transition (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_grid) {
          values ("0.4, 0.5, 0.6", "0.45, 0.512, 0.65", "0.5, 0.6, 0.7");
        }
        cell_fall (delay_grid) {
          values ("0.4, 0.5, 0.6", "0.45, 0.487, 0.65", "0.5, 0.6, 0.7");
        }
        rise_transition (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
        fall_transition (delay_grid) {
          values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3");
        }
      }
    }
  }
  cell (frl_case_and_no_en) {
    pg_pin (VDDL) {
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
    }
    pg_pin (IOVSS) {
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
    }
    pin (EN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A & EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_grid) {
          values ("0.4, 0.5, 0.6", "0.45, 0.512, 0.65", "0.5, 0.6, 0.7");
        }
        cell_fall (delay_grid) {
          values ("0.4, 0.5, 0.6", "0.45, 0.487, 0.65", "0.5, 0.6, 0.7");
        }
      }
    }
  }
}
