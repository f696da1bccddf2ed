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
  cell (frl_lsup_dcvs) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 117.75;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.0244;
      rise_capacitance : 0.0243;
      fall_capacitance : 0.0245;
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
            "0.154128, 0.25688, 0.488072", \
            "0.19266, 0.3211, 0.61009", \
            "0.250458, 0.41743, 0.793117" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.144576, 0.24096, 0.457824", \
            "0.18072, 0.3012, 0.57228", \
            "0.234936, 0.39156, 0.743964" \
          );
        }
      }
    }
  }
  cell (frl_lsup_idcvs) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    cell_leakage_power : 58.875;
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      capacitance : 0.0254;
      rise_capacitance : 0.0243;
      fall_capacitance : 0.0245;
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
            "0.154128, 0.25688, 0.488072", \
            "0.19266, 0.3211, 0.61009", \
            "0.250458, 0.41743, 0.793117" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.01, 0.03, 0.1");
          values ( \
            "0.144576, 0.24096, 0.457824", \
            "0.18072, 0.3012, 0.57228", \
            "0.234936, 0.39156, 0.743964" \
          );
        }
      }
    }
  }
}
