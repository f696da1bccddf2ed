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
      capacitance : 0.0102;
      rise_capacitance : 0.0101844;
      fall_capacitance : 0.0102157;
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
            "0.34121, 0.366366, 0.405142, 0.542997, 0.733776, 0.981352", \
            "0.345816, 0.37099, 0.409799, 0.54782, 0.738668, 0.986235", \
            "0.353235, 0.378375, 0.417164, 0.55528, 0.746317, 0.993985", \
            "0.366923, 0.391875, 0.430385, 0.56831, 0.759787, 1.00788", \
            "0.396818, 0.421371, 0.45934, 0.596734, 0.789418, 1.03906", \
            "0.394439, 0.420108, 0.459466, 0.600614, 0.796464, 1.04718" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.365376, 0.384294, 0.411174, 0.492912, 0.590065, 0.707771", \
            "0.377344, 0.396299, 0.423199, 0.505107, 0.602377, 0.72013", \
            "0.399156, 0.418073, 0.444953, 0.526933, 0.62431, 0.742113", \
            "0.446524, 0.465385, 0.49223, 0.574157, 0.671609, 0.789468", \
            "0.59999, 0.618821, 0.645573, 0.727379, 0.82493, 0.942934", \
            "0.865878, 0.884655, 0.911361, 0.993057, 1.09068, 1.20885" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.149586, 0.181693, 0.235253, 0.452633, 0.783792, 1.22809", \
            "0.149397, 0.181808, 0.235344, 0.452679, 0.78381, 1.22812", \
            "0.149757, 0.181769, 0.235356, 0.452613, 0.783775, 1.22813", \
            "0.149796, 0.181822, 0.235533, 0.45281, 0.783844, 1.22814", \
            "0.153894, 0.185771, 0.238582, 0.454419, 0.784509, 1.22838", \
            "0.16647, 0.19893, 0.2523, 0.46784, 0.79436, 1.23522" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.147735, 0.167821, 0.198606, 0.313405, 0.484562, 0.717624", \
            "0.147599, 0.167674, 0.198748, 0.313353, 0.48446, 0.71758", \
            "0.147575, 0.16766, 0.198752, 0.313267, 0.484329, 0.717498", \
            "0.147871, 0.167924, 0.198538, 0.313096, 0.484203, 0.717332", \
            "0.14754, 0.16769, 0.19889, 0.3133, 0.48409, 0.71724", \
            "0.14801, 0.16816, 0.19904, 0.31359, 0.48427, 0.71721" \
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
            "-0.003003, -0.00255913, -0.00189967, -0.000221687, 0.000814117, 0.00136073", \
            "-0.00319115, -0.00274559, -0.00207963, -0.000370894, 0.00068009, 0.00122736", \
            "-0.00324954, -0.00280555, -0.00213845, -0.000411629, 0.000675127, 0.00124312", \
            "-0.00361121, -0.00320752, -0.00259612, -0.000939258, 0.000190266, 0.000812646", \
            "-0.0043634, -0.00406087, -0.00358673, -0.0021272, -0.000884291, -6.56265e-5", \
            "-0.00504679, -0.00482458, -0.00446193, -0.0032393, -0.00202239, -0.00108941" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0666968, 0.0668684, 0.0671231, 0.0677174, 0.0679574, 0.0679881", \
            "0.0662284, 0.0664046, 0.0666704, 0.0672924, 0.0675498, 0.0675913", \
            "0.0655972, 0.0657677, 0.0660303, 0.0666739, 0.0669575, 0.0670083", \
            "0.0650869, 0.0652525, 0.0655097, 0.0661623, 0.0664875, 0.0665616", \
            "0.0642808, 0.0644416, 0.064687, 0.065327, 0.0657038, 0.0658394", \
            "0.0638369, 0.0639839, 0.064207, 0.064808, 0.0652111, 0.065409" \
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
            "1.20213e-15, -4.15004e-16, 1.02047e-15, 1.28462e-15, 2.60852e-15, 5.55782e-16", \
            "1.84956e-15, 1.84956e-15, 1.84956e-15, 1.84956e-15, 1.84956e-15, 1.84956e-15", \
            "2.00777e-15, 2.00777e-15, 2.00777e-15, 2.00777e-15, 2.00777e-15, 2.00777e-15", \
            "1.87454e-15, 1.87454e-15, 1.87454e-15, 1.87454e-15, 1.87454e-15, 1.87454e-15", \
            "1.72466e-15, 1.72466e-15, 1.72466e-15, 1.72466e-15, 1.72466e-15, 1.72466e-15", \
            "1.86205e-15, 1.86205e-15, 1.86205e-15, 1.86205e-15, 1.86205e-15, 1.86205e-15" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.4938e-15, -2.89034e-17, 1.00246e-15, 1.00987e-15, 2.05026e-15, 2.04332e-15", \
            "1.84956e-15, 1.84956e-15, 1.84956e-15, 1.84956e-15, 1.84956e-15, 1.84956e-15", \
            "2.00777e-15, 2.00777e-15, 2.00777e-15, 2.00777e-15, 2.00777e-15, 2.00777e-15", \
            "1.87454e-15, 1.87454e-15, 1.87454e-15, 1.87454e-15, 1.87454e-15, 1.87454e-15", \
            "1.72466e-15, 1.72466e-15, 1.72466e-15, 1.72466e-15, 1.72466e-15, 1.72466e-15", \
            "1.86205e-15, 1.86205e-15, 1.86205e-15, 1.86205e-15, 1.86205e-15, 1.86205e-15" \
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
      capacitance : 0.0230833;
      rise_capacitance : 0.0231798;
      fall_capacitance : 0.0229868;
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
            "0.165692, 0.182418, 0.210264, 0.322196, 0.491256, 0.715042", \
            "0.176215, 0.192956, 0.220807, 0.332715, 0.501778, 0.725573", \
            "0.194213, 0.210899, 0.238685, 0.350428, 0.519374, 0.743179", \
            "0.232819, 0.249396, 0.277071, 0.38814, 0.556581, 0.78025", \
            "0.352719, 0.368693, 0.395439, 0.503892, 0.670028, 0.892352", \
            "0.528328, 0.543882, 0.569821, 0.676056, 0.839668, 1.05983" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.264986, 0.274194, 0.287745, 0.330185, 0.380524, 0.438732", \
            "0.268995, 0.278201, 0.291614, 0.334104, 0.384453, 0.442665", \
            "0.276646, 0.285773, 0.299205, 0.341622, 0.391972, 0.450191", \
            "0.286574, 0.295715, 0.309178, 0.351573, 0.401913, 0.460129", \
            "0.30167, 0.310833, 0.32431, 0.36691, 0.41734, 0.475596", \
            "0.311759, 0.320971, 0.334386, 0.377038, 0.427602, 0.486005" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.128073, 0.160192, 0.216445, 0.444969, 0.788525, 1.24707", \
            "0.12798, 0.160389, 0.216359, 0.444922, 0.788517, 1.24709", \
            "0.127822, 0.160123, 0.216372, 0.444969, 0.788548, 1.24712", \
            "0.127484, 0.160385, 0.216284, 0.444935, 0.788516, 1.24713", \
            "0.129338, 0.161535, 0.217233, 0.44497, 0.788566, 1.24716", \
            "0.13607, 0.16747, 0.22168, 0.44618, 0.78883, 1.2473" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.08668, 0.095398, 0.109127, 0.158784, 0.227331, 0.317781", \
            "0.08632, 0.095515, 0.109392, 0.158683, 0.227215, 0.317881", \
            "0.086667, 0.095373, 0.108973, 0.158766, 0.227311, 0.317782", \
            "0.086817, 0.095606, 0.109518, 0.159015, 0.227457, 0.317894", \
            "0.087039, 0.096681, 0.110336, 0.15962, 0.22786, 0.318288", \
            "0.08717, 0.0963, 0.11011, 0.15937, 0.22792, 0.31864" \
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
            "-0.0132037, -0.0131997, -0.0131958, -0.0131902, -0.0131883, -0.0131875", \
            "-0.013592, -0.0135853, -0.013579, -0.0135708, -0.0135677, -0.0135662", \
            "-0.0133117, -0.0133109, -0.0133105, -0.0133111, -0.0133118, -0.0133119", \
            "-0.0124881, -0.012491, -0.0124943, -0.012499, -0.0125, -0.0125", \
            "-0.00845704, -0.00845848, -0.00846043, -0.00846522, -0.00846829, -0.00846996", \
            "-0.000416092, -0.000415806, -0.000415352, -0.000416601, -0.000417234, -0.000417441" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0357658, 0.0357703, 0.0357725, 0.0357769, 0.0357783, 0.0357791", \
            "0.0355212, 0.035518, 0.0355192, 0.0355196, 0.0355201, 0.0355204", \
            "0.0360572, 0.036043, 0.0360497, 0.0360496, 0.0360504, 0.0360509", \
            "0.0372933, 0.0372918, 0.037293, 0.0372941, 0.0372945, 0.0372947", \
            "0.0418819, 0.0419163, 0.0419161, 0.04192, 0.0419206, 0.0419207", \
            "0.0505832, 0.0505702, 0.0505753, 0.0505737, 0.0505735, 0.0505734" \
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
            "0.30015, 0.30141, 0.303264, 0.308858, 0.313963, 0.317675", \
            "0.299808, 0.301057, 0.302897, 0.308466, 0.31356, 0.31729", \
            "0.300099, 0.301291, 0.303019, 0.308228, 0.313139, 0.316854", \
            "0.309527, 0.310604, 0.312106, 0.316386, 0.320641, 0.324205", \
            "0.356954, 0.357224, 0.357512, 0.358236, 0.3596, 0.36153", \
            "0.431201, 0.430758, 0.429991, 0.427622, 0.425851, 0.425156" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.290761, 0.288535, 0.285558, 0.278991, 0.274802, 0.272006", \
            "0.286056, 0.283695, 0.280697, 0.274042, 0.269865, 0.267095", \
            "0.2829, 0.28052, 0.277471, 0.270779, 0.266614, 0.263864", \
            "0.281406, 0.279041, 0.275914, 0.269173, 0.265026, 0.262303", \
            "0.280453, 0.278022, 0.274834, 0.268018, 0.26389, 0.2612", \
            "0.281237, 0.278799, 0.275658, 0.268936, 0.264924, 0.262314" \
          );
        }
      }
    }
  }
  cell (frl_lsup_slc) {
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
    cell_leakage_power : 118.822;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 3.16394;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 0.233661;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0196247;
      rise_capacitance : 0.0198107;
      fall_capacitance : 0.0194386;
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
            "0.820831, 0.893547, 0.99395, 1.29626, 1.67539, 2.13873", \
            "0.830754, 0.903328, 1.00356, 1.30565, 1.68471, 2.14799", \
            "0.846019, 0.918106, 1.01774, 1.31896, 1.69766, 2.16078", \
            "0.878267, 0.949666, 1.04838, 1.34804, 1.72623, 2.18936", \
            "0.981654, 1.05176, 1.14907, 1.44625, 1.82394, 2.28777", \
            "1.16197, 1.23173, 1.32867, 1.6248, 2.00187, 2.46586" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.13772, 1.16101, 1.19492, 1.3001, 1.42138, 1.55774", \
            "1.1299, 1.15325, 1.18719, 1.29239, 1.41364, 1.54993", \
            "1.12688, 1.15018, 1.18404, 1.28922, 1.41041, 1.54667", \
            "1.12887, 1.15214, 1.18595, 1.29103, 1.41217, 1.5484", \
            "1.12715, 1.15044, 1.1844, 1.28981, 1.41119, 1.54757", \
            "1.10705, 1.1303, 1.16412, 1.26937, 1.39069, 1.52707" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.536433, 0.587467, 0.670682, 1.01039, 1.54291, 2.27972", \
            "0.535616, 0.586614, 0.669862, 1.00976, 1.54258, 2.27958", \
            "0.533173, 0.584175, 0.667359, 1.00808, 1.54165, 2.27909", \
            "0.530832, 0.581822, 0.665397, 1.00715, 1.54123, 2.27885", \
            "0.53408, 0.58598, 0.66994, 1.01154, 1.54399, 2.28002", \
            "0.54356, 0.59562, 0.67901, 1.01785, 1.54797, 2.28193" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.21902, 0.23966, 0.27043, 0.37794, 0.52277, 0.7066", \
            "0.21934, 0.23969, 0.27067, 0.37806, 0.52272, 0.70662", \
            "0.21901, 0.2396, 0.27039, 0.37797, 0.52284, 0.70668", \
            "0.21904, 0.23954, 0.27045, 0.37801, 0.52285, 0.70668", \
            "0.21902, 0.23964, 0.27039, 0.378, 0.52293, 0.70678", \
            "0.21926, 0.23946, 0.27064, 0.3782, 0.52302, 0.70688" \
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
            "-0.0131211, -0.0131201, -0.0131183, -0.013114, -0.0131132, -0.0131159", \
            "-0.0134875, -0.0134873, -0.0134866, -0.0134838, -0.0134835, -0.0134866", \
            "-0.0132372, -0.013238, -0.0132388, -0.0132397, -0.0132413, -0.013245", \
            "-0.0124671, -0.0124673, -0.0124676, -0.0124679, -0.0124694, -0.0124732", \
            "-0.00850808, -0.00850749, -0.0085069, -0.00850646, -0.00850774, -0.00851157", \
            "-0.000525256, -0.000525486, -0.000525743, -0.000526221, -0.000527712, -0.000531635" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0377305, 0.0377317, 0.0377322, 0.0377342, 0.0377339, 0.0377343", \
            "0.0375048, 0.0375058, 0.0375069, 0.0375081, 0.0375082, 0.0375086", \
            "0.0380572, 0.0380584, 0.0380601, 0.0380621, 0.0380634, 0.0380642", \
            "0.0392954, 0.0392957, 0.0392961, 0.039297, 0.0392973, 0.0392976", \
            "0.0439407, 0.0439406, 0.0439406, 0.04394, 0.04394, 0.0439401", \
            "0.0526045, 0.0526045, 0.0526046, 0.0526041, 0.0526041, 0.0526042" \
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
            "0.581245, 0.587275, 0.594148, 0.607316, 0.615143, 0.620172", \
            "0.580561, 0.586559, 0.593395, 0.606514, 0.614329, 0.619348", \
            "0.578736, 0.584651, 0.591376, 0.604256, 0.611939, 0.616892", \
            "0.576738, 0.582476, 0.588938, 0.601175, 0.608634, 0.613627", \
            "0.582138, 0.587372, 0.593183, 0.604073, 0.611158, 0.6165", \
            "0.612439, 0.617468, 0.623002, 0.633157, 0.639756, 0.645091" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.467845, 0.467806, 0.467896, 0.468695, 0.469292, 0.46895", \
            "0.460494, 0.460458, 0.460562, 0.461369, 0.461909, 0.461502", \
            "0.45436, 0.454327, 0.454414, 0.455206, 0.455706, 0.455256", \
            "0.450353, 0.450299, 0.450356, 0.451091, 0.451544, 0.451055", \
            "0.442433, 0.442393, 0.442508, 0.443372, 0.443873, 0.443401", \
            "0.429606, 0.429527, 0.429592, 0.43033, 0.430697, 0.43016" \
          );
        }
      }
    }
  }
}
