/* written by frlevel: frlevel liberty ff */
library (frlevel_fast_1p32V_3p60V_m40C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (frlevel_fast_1p32V_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : frlevel_fast_1p32V_3p60V_m40C;
  voltage_map (VDDL, 1.32);
  voltage_map (VDDH, 3.6);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  lu_table_template (delay_template_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_template_6x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (frl_lsdn) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : HL;
    input_voltage_range (3, 3.6);
    output_voltage_range (1.08, 1.32);
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (IOVSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 1259.7;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 2470.14;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 49.2599;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 0;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      capacitance : 0.0102019;
      rise_capacitance : 0.010186;
      fall_capacitance : 0.0102178;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      output_signal_level : VDDL;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.341118, 0.366306, 0.405072, 0.542949, 0.733695, 0.981237", \
            "0.345757, 0.37091, 0.409717, 0.547718, 0.738532, 0.986056", \
            "0.353098, 0.37825, 0.417026, 0.55507, 0.746095, 0.993746", \
            "0.366936, 0.391867, 0.43036, 0.568232, 0.759684, 1.00774", \
            "0.396914, 0.421471, 0.459438, 0.596793, 0.789455, 1.03907", \
            "0.394509, 0.42018, 0.459554, 0.600745, 0.796509, 1.04723" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.365643, 0.384615, 0.41148, 0.493339, 0.590528, 0.708214", \
            "0.371752, 0.390762, 0.417732, 0.499692, 0.596968, 0.714717", \
            "0.397899, 0.416852, 0.443724, 0.525815, 0.623213, 0.740987", \
            "0.445371, 0.464297, 0.491178, 0.573201, 0.670688, 0.788542", \
            "0.599522, 0.618353, 0.645244, 0.727124, 0.824654, 0.942613", \
            "0.86556, 0.884409, 0.911143, 0.992941, 1.09061, 1.20877" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.1508, 0.182085, 0.236273, 0.452991, 0.784017, 1.22823", \
            "0.150863, 0.182776, 0.236181, 0.452813, 0.783932, 1.22822", \
            "0.150383, 0.18259, 0.236081, 0.452902, 0.783993, 1.22826", \
            "0.15099, 0.183017, 0.236299, 0.453208, 0.784021, 1.22823", \
            "0.155025, 0.186449, 0.239593, 0.454834, 0.784699, 1.22849", \
            "0.1681, 0.19938, 0.25337, 0.46814, 0.79446, 1.23532" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.149204, 0.169254, 0.198915, 0.314186, 0.485023, 0.718013", \
            "0.149076, 0.168825, 0.199516, 0.313911, 0.484818, 0.718012", \
            "0.149093, 0.169263, 0.199194, 0.314055, 0.484836, 0.717877", \
            "0.149094, 0.16886, 0.199436, 0.313684, 0.484458, 0.717766", \
            "0.14941, 0.16912, 0.20027, 0.31372, 0.4846, 0.71732", \
            "0.14924, 0.16909, 0.19981, 0.31407, 0.48452, 0.7176" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "-0.0023798, -0.00203626, -0.00137537, 0.000299185, 0.00132601, 0.00187157", \
            "-0.00314406, -0.00249913, -0.00187358, -0.000281926, 0.000705698, 0.00122472", \
            "-0.0033132, -0.00286321, -0.00219706, -0.000486473, 0.000586951, 0.0011494", \
            "-0.00344842, -0.00302953, -0.00240314, -0.000739014, 0.00038853, 0.00100801", \
            "-0.00439454, -0.00408937, -0.00361339, -0.00215347, -0.000911879, -9.46665e-5", \
            "-0.00504837, -0.00482431, -0.00445396, -0.00323864, -0.00202595, -0.00109337" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0662167, 0.0663134, 0.0666825, 0.0672838, 0.0674596, 0.0675331", \
            "0.0662747, 0.0664377, 0.0667065, 0.0673022, 0.0675469, 0.0675872", \
            "0.0656183, 0.065793, 0.066061, 0.0666921, 0.066975, 0.0670266", \
            "0.0649769, 0.0651339, 0.0653922, 0.0660472, 0.0663651, 0.0664362", \
            "0.0642834, 0.0644343, 0.0646842, 0.065313, 0.0656869, 0.0658211", \
            "0.0638262, 0.0639845, 0.0641983, 0.0647989, 0.0652006, 0.0653975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "3.42001e-16, 2.09205e-15, 2.39497e-15, 6.45008e-16, 1.32466e-15, 2.35085e-15", \
            "2.13389e-15, -1.29166e-15, -1.31016e-15, 1.9816e-15, 6.81152e-16, 7.73701e-16", \
            "1.67532e-15, 1.67532e-15, 1.67532e-15, 1.67532e-15, 1.67532e-15, 1.67532e-15", \
            "1.62224e-15, 1.62224e-15, 1.62224e-15, 1.62224e-15, 1.62224e-15, 1.62224e-15", \
            "1.96884e-15, 1.96884e-15, 1.96884e-15, 1.96884e-15, 1.96884e-15, 1.96884e-15", \
            "1.80959e-15, 1.80959e-15, 1.80959e-15, 1.80959e-15, 1.80959e-15, 1.80959e-15" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.03347e-16, 2.08947e-16, 5.45796e-16, 1.6381e-15, 2.24583e-15, 1.24248e-15", \
            "1.63912e-15, 1.56867e-15, 1.39419e-15, 1.22535e-15, 1.26512e-15, 1.6105e-15", \
            "1.67532e-15, 1.67532e-15, 1.67532e-15, 1.67532e-15, 1.67532e-15, 1.67532e-15", \
            "1.62224e-15, 1.62224e-15, 1.62224e-15, 1.62224e-15, 1.62224e-15, 1.62224e-15", \
            "1.96884e-15, 1.96884e-15, 1.96884e-15, 1.96884e-15, 1.96884e-15, 1.96884e-15", \
            "1.80959e-15, 1.80959e-15, 1.80959e-15, 1.80959e-15, 1.80959e-15, 1.80959e-15" \
          );
        }
      }
    }
  }
  cell (frl_lsup_dcvs) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.32);
    output_voltage_range (3, 3.6);
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VDDH) {
      pg_type : primary_power;
      voltage_name : VDDH;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (IOVSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 119.214;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.90953;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.27242;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0229821;
      rise_capacitance : 0.0229519;
      fall_capacitance : 0.0230122;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDDH;
      related_ground_pin : VSS;
      output_signal_level : VDDH;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.165945, 0.182537, 0.210311, 0.322173, 0.491202, 0.714951", \
            "0.176257, 0.192908, 0.220553, 0.332487, 0.501476, 0.725295", \
            "0.194202, 0.210859, 0.238815, 0.350574, 0.519559, 0.743354", \
            "0.232904, 0.249544, 0.277105, 0.388198, 0.556586, 0.780253", \
            "0.352798, 0.368715, 0.39538, 0.503667, 0.669814, 0.892127", \
            "0.528572, 0.543945, 0.56999, 0.67607, 0.839689, 1.05981" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.264101, 0.273619, 0.287034, 0.329721, 0.380063, 0.438327", \
            "0.267955, 0.277203, 0.290644, 0.333283, 0.383782, 0.442013", \
            "0.277604, 0.286684, 0.3002, 0.342784, 0.393287, 0.451506", \
            "0.286711, 0.29627, 0.30945, 0.352075, 0.402487, 0.460755", \
            "0.302078, 0.311384, 0.324857, 0.367444, 0.417955, 0.476269", \
            "0.311921, 0.321197, 0.334647, 0.37746, 0.428163, 0.486586" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.129946, 0.16092, 0.217401, 0.445035, 0.788595, 1.2471", \
            "0.129518, 0.16211, 0.217656, 0.445149, 0.788623, 1.24719", \
            "0.129726, 0.162148, 0.216682, 0.445241, 0.788709, 1.24721", \
            "0.129551, 0.162177, 0.217331, 0.445175, 0.788671, 1.24724", \
            "0.13039, 0.16251, 0.218022, 0.445287, 0.788734, 1.24725", \
            "0.13722, 0.16937, 0.22373, 0.4467, 0.78899, 1.2474" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.089896, 0.098809, 0.112055, 0.160792, 0.228301, 0.318758", \
            "0.089749, 0.096952, 0.11129, 0.160912, 0.228692, 0.318954", \
            "0.089489, 0.097178, 0.1116, 0.160599, 0.228749, 0.318842", \
            "0.089936, 0.098347, 0.111965, 0.161198, 0.228197, 0.318963", \
            "0.089225, 0.099021, 0.113163, 0.160576, 0.229214, 0.318478", \
            "0.0907, 0.09761, 0.11203, 0.16174, 0.22936, 0.31941" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDL;
        rise_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "-0.0131869, -0.0131755, -0.0131644, -0.0131438, -0.0131328, -0.013127", \
            "-0.01349, -0.0135032, -0.0135147, -0.013526, -0.0135268, -0.0135259", \
            "-0.0132717, -0.0132775, -0.0132816, -0.0132857, -0.0132865, -0.0132865", \
            "-0.0126885, -0.0126681, -0.0126507, -0.0126306, -0.0126249, -0.0126228", \
            "-0.00836457, -0.0083895, -0.00841083, -0.00843544, -0.00844348, -0.00844676", \
            "-0.000429995, -0.000426742, -0.000420176, -0.000424447, -0.000426773, -0.000427912" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0359176, 0.0357771, 0.0358253, 0.0358413, 0.0358691, 0.0358552", \
            "0.0359101, 0.0358942, 0.0360199, 0.0359977, 0.0359972, 0.0359986", \
            "0.0358046, 0.0357235, 0.0356186, 0.0356756, 0.0356825, 0.035683", \
            "0.0377143, 0.0375713, 0.037568, 0.0376073, 0.0376122, 0.037613", \
            "0.041713, 0.0417037, 0.0418361, 0.041862, 0.0418636, 0.0418631", \
            "0.0507194, 0.0506027, 0.0505343, 0.050585, 0.0505932, 0.0505919" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDDH;
        rise_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.299808, 0.301054, 0.302893, 0.308502, 0.313621, 0.317322", \
            "0.300634, 0.301792, 0.303556, 0.309071, 0.314179, 0.317916", \
            "0.300544, 0.301792, 0.303606, 0.308959, 0.313906, 0.317635", \
            "0.309434, 0.310525, 0.312034, 0.316368, 0.320656, 0.324227", \
            "0.356317, 0.35658, 0.356857, 0.357538, 0.358888, 0.360817", \
            "0.430952, 0.430423, 0.429484, 0.427082, 0.425293, 0.424573" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.290471, 0.288054, 0.285216, 0.278551, 0.274414, 0.271451", \
            "0.284836, 0.282611, 0.279717, 0.272978, 0.268789, 0.265978", \
            "0.28436, 0.281789, 0.278746, 0.271941, 0.267731, 0.264995", \
            "0.281569, 0.278939, 0.275922, 0.269085, 0.264935, 0.262192", \
            "0.280752, 0.278302, 0.275383, 0.26836, 0.264167, 0.261441", \
            "0.281874, 0.279214, 0.276093, 0.269275, 0.265232, 0.262603" \
          );
        }
      }
    }
  }
}
