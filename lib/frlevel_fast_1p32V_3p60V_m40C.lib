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
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
  }
  power_lut_template (energy_template_6x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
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
    cell_leakage_power : 119.269;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.9224;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.37021;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0241563;
      rise_capacitance : 0.0242308;
      fall_capacitance : 0.0240817;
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
            "0.158728, 0.17559, 0.203696, 0.316111, 0.485349, 0.709145", \
            "0.16934, 0.18615, 0.214264, 0.326631, 0.495866, 0.719688", \
            "0.187356, 0.204221, 0.23223, 0.344381, 0.513506, 0.737332", \
            "0.226167, 0.242867, 0.270619, 0.381948, 0.550519, 0.774257", \
            "0.344353, 0.360388, 0.387145, 0.495702, 0.661948, 0.884361", \
            "0.515437, 0.530972, 0.557019, 0.663318, 0.827056, 1.04734" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.259934, 0.268963, 0.282083, 0.323698, 0.373212, 0.430772", \
            "0.263858, 0.272816, 0.286028, 0.327568, 0.377073, 0.434628", \
            "0.271449, 0.280416, 0.293514, 0.335085, 0.384596, 0.442164", \
            "0.281518, 0.290473, 0.303496, 0.345028, 0.394548, 0.452119", \
            "0.296366, 0.30537, 0.318596, 0.360274, 0.409893, 0.467508", \
            "0.306467, 0.315445, 0.32866, 0.370422, 0.420137, 0.47788" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.126988, 0.159873, 0.215879, 0.44483, 0.78841, 1.24701", \
            "0.126962, 0.159867, 0.21584, 0.444848, 0.788442, 1.24702", \
            "0.126998, 0.159678, 0.215828, 0.444772, 0.78843, 1.24704", \
            "0.126904, 0.159478, 0.215882, 0.44484, 0.788463, 1.24706", \
            "0.129002, 0.161278, 0.216853, 0.444863, 0.788467, 1.24706", \
            "0.13555, 0.16669, 0.22146, 0.44599, 0.78872, 1.2472" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.083576, 0.091933, 0.105774, 0.155041, 0.223552, 0.314229", \
            "0.083522, 0.092579, 0.105996, 0.155164, 0.223484, 0.314219", \
            "0.083409, 0.092309, 0.106156, 0.15504, 0.223579, 0.314204", \
            "0.083845, 0.092096, 0.105917, 0.155263, 0.223644, 0.314301", \
            "0.084778, 0.093208, 0.107143, 0.156159, 0.224257, 0.314657", \
            "0.08438, 0.09342, 0.10702, 0.15602, 0.22426, 0.31503" \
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
            "-0.0132194, -0.0132142, -0.0132082, -0.0131972, -0.013192, -0.0131897", \
            "-0.0135846, -0.0135871, -0.0135863, -0.0135776, -0.0135725, -0.01357", \
            "-0.0132983, -0.0133022, -0.0133056, -0.0133093, -0.0133102, -0.0133105", \
            "-0.0124991, -0.0124975, -0.0124963, -0.012496, -0.0124966, -0.012497", \
            "-0.0084679, -0.008468, -0.00846752, -0.00846658, -0.00846665, -0.00846706", \
            "-0.00041901, -0.000417942, -0.000416308, -0.000414989, -0.000414912, -0.000415203" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0357795, 0.0357667, 0.0357757, 0.0357775, 0.035779, 0.0357797", \
            "0.0355064, 0.0355229, 0.0355168, 0.0355195, 0.03552, 0.0355203", \
            "0.0360543, 0.0360504, 0.0360513, 0.0360517, 0.0360524, 0.0360527", \
            "0.0373051, 0.0372884, 0.0372954, 0.0372937, 0.0372939, 0.0372942", \
            "0.041871, 0.0419042, 0.0419152, 0.0419194, 0.0419201, 0.0419204", \
            "0.0505842, 0.0505727, 0.0505758, 0.0505735, 0.0505734, 0.0505731" \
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
            "0.304921, 0.306493, 0.308772, 0.315259, 0.320684, 0.324443", \
            "0.30434, 0.305878, 0.30811, 0.314489, 0.319889, 0.323662", \
            "0.305188, 0.306634, 0.3087, 0.314626, 0.319838, 0.323622", \
            "0.31574, 0.317023, 0.318773, 0.323557, 0.328068, 0.331726", \
            "0.36666, 0.367081, 0.367542, 0.368626, 0.37021, 0.372272", \
            "0.443887, 0.443549, 0.442908, 0.440791, 0.439214, 0.438678" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.29191, 0.289814, 0.287104, 0.281128, 0.277268, 0.274666", \
            "0.28689, 0.284747, 0.281954, 0.275894, 0.272049, 0.269477", \
            "0.28365, 0.281414, 0.278607, 0.272499, 0.268665, 0.266118", \
            "0.28208, 0.279831, 0.276965, 0.270813, 0.266995, 0.26447", \
            "0.280893, 0.278663, 0.275702, 0.269484, 0.265698, 0.263206", \
            "0.281651, 0.279337, 0.276446, 0.270319, 0.266648, 0.264246" \
          );
        }
      }
    }
  }
  cell (frl_lsup_dlim) {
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
    cell_leakage_power : 121.732;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 6.91178;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 2.30639;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0349143;
      rise_capacitance : 0.0349657;
      fall_capacitance : 0.034863;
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
            "0.259264, 0.269289, 0.285172, 0.346549, 0.439265, 0.564164", \
            "0.270093, 0.280115, 0.295985, 0.35736, 0.450066, 0.57494", \
            "0.288298, 0.298292, 0.314148, 0.375485, 0.468147, 0.592996", \
            "0.326999, 0.336908, 0.352676, 0.413908, 0.506473, 0.631143", \
            "0.454039, 0.46358, 0.47899, 0.540007, 0.632253, 0.75621", \
            "0.655527, 0.66475, 0.679913, 0.740895, 0.833038, 0.956567" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.395898, 0.402308, 0.412113, 0.4442, 0.481755, 0.522987", \
            "0.403257, 0.409712, 0.419516, 0.451577, 0.489137, 0.53036", \
            "0.415132, 0.421561, 0.431357, 0.463409, 0.500956, 0.542181", \
            "0.432859, 0.439356, 0.449127, 0.481144, 0.518662, 0.559899", \
            "0.462453, 0.46894, 0.478705, 0.510648, 0.548184, 0.589396", \
            "0.483715, 0.490135, 0.499732, 0.531249, 0.568409, 0.60944" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.135687, 0.152891, 0.182623, 0.304144, 0.492102, 0.748027", \
            "0.135725, 0.152893, 0.182519, 0.304115, 0.491997, 0.748036", \
            "0.135369, 0.15261, 0.182341, 0.303877, 0.491953, 0.747914", \
            "0.134418, 0.151932, 0.18096, 0.302992, 0.49131, 0.747673", \
            "0.127529, 0.144787, 0.174888, 0.298082, 0.488398, 0.746334", \
            "0.11906, 0.13721, 0.16733, 0.29266, 0.48519, 0.74458" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.092285, 0.09819, 0.106987, 0.139838, 0.181742, 0.231412", \
            "0.09245, 0.098386, 0.107236, 0.140075, 0.181815, 0.231437", \
            "0.09253, 0.098466, 0.107278, 0.140158, 0.181959, 0.231567", \
            "0.092025, 0.097858, 0.107822, 0.140068, 0.181807, 0.231888", \
            "0.092296, 0.098253, 0.107487, 0.140166, 0.181669, 0.231628", \
            "0.09065, 0.09644, 0.10619, 0.13835, 0.18007, 0.23022" \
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
            "-0.0125197, -0.0125193, -0.0125192, -0.0125185, -0.0125172, -0.012516", \
            "-0.0130896, -0.0130897, -0.0130899, -0.0130896, -0.0130887, -0.0130879", \
            "-0.013313, -0.0133132, -0.0133138, -0.0133138, -0.013313, -0.0133123", \
            "-0.0128385, -0.0128382, -0.0128377, -0.0128368, -0.0128365, -0.0128364", \
            "-0.00981711, -0.00981697, -0.00981668, -0.00981577, -0.00981523, -0.00981512", \
            "-0.00302921, -0.00302971, -0.00302993, -0.0030298, -0.00302975, -0.00302992" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0636241, 0.0636326, 0.0636229, 0.0636307, 0.063632, 0.063633", \
            "0.0631385, 0.0631446, 0.0631512, 0.0631497, 0.0631508, 0.0631513", \
            "0.063776, 0.0637865, 0.0637741, 0.06378, 0.0637805, 0.0637812", \
            "0.064641, 0.0646344, 0.0646446, 0.064639, 0.064639, 0.064639", \
            "0.0687504, 0.0687362, 0.0687384, 0.0687392, 0.0687396, 0.0687397", \
            "0.0768326, 0.0768228, 0.0768196, 0.0768264, 0.0768204, 0.0768228" \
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
            "1.0379, 1.0366, 1.03483, 1.03037, 1.02768, 1.02758", \
            "1.03791, 1.03663, 1.03488, 1.03045, 1.02772, 1.02759", \
            "1.03953, 1.03824, 1.03648, 1.03198, 1.02917, 1.02891", \
            "1.04615, 1.04489, 1.04316, 1.03864, 1.03563, 1.03499", \
            "1.08831, 1.08724, 1.08573, 1.08156, 1.07802, 1.07581", \
            "1.13385, 1.13302, 1.13182, 1.12823, 1.12462, 1.1214" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.91633, 1.91182, 1.90525, 1.88504, 1.8639, 1.8446", \
            "1.90949, 1.90512, 1.89846, 1.87815, 1.85688, 1.8375", \
            "1.90329, 1.89874, 1.8921, 1.87167, 1.8503, 1.83087", \
            "1.90035, 1.8959, 1.88922, 1.86862, 1.84716, 1.82768", \
            "1.87842, 1.8738, 1.86719, 1.84659, 1.82524, 1.80594", \
            "1.81669, 1.81214, 1.80561, 1.78528, 1.76423, 1.74534" \
          );
        }
      }
    }
  }
  cell (frl_lsup_idcvs) {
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
    cell_leakage_power : 119.416;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.92219;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.66325;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0327554;
      rise_capacitance : 0.0327593;
      fall_capacitance : 0.0327514;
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
            "0.167448, 0.184522, 0.212952, 0.32579, 0.493777, 0.717431", \
            "0.177929, 0.19494, 0.223355, 0.33614, 0.504145, 0.727829", \
            "0.195694, 0.212714, 0.241066, 0.353651, 0.521557, 0.745262", \
            "0.233689, 0.25052, 0.278635, 0.390365, 0.557782, 0.781403", \
            "0.350249, 0.366424, 0.393529, 0.502261, 0.667309, 0.88961", \
            "0.520239, 0.536013, 0.562301, 0.668459, 0.830903, 1.05091" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.277333, 0.286397, 0.299805, 0.342674, 0.393962, 0.453349", \
            "0.282056, 0.291138, 0.304577, 0.347436, 0.398706, 0.458096", \
            "0.291565, 0.300635, 0.314007, 0.356871, 0.408143, 0.467528", \
            "0.305244, 0.314291, 0.327673, 0.370506, 0.421768, 0.48116", \
            "0.328165, 0.337267, 0.350625, 0.393554, 0.444914, 0.504346", \
            "0.344033, 0.353212, 0.366755, 0.410146, 0.461923, 0.521769" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.137288, 0.169759, 0.225195, 0.453373, 0.797473, 1.25566", \
            "0.137347, 0.169686, 0.22522, 0.453361, 0.797467, 1.25566", \
            "0.137006, 0.169871, 0.225104, 0.453352, 0.797464, 1.2557", \
            "0.137107, 0.169759, 0.225124, 0.453349, 0.797462, 1.25568", \
            "0.139315, 0.171583, 0.226206, 0.453437, 0.797436, 1.25571", \
            "0.14749, 0.17839, 0.23194, 0.45527, 0.79786, 1.25592" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.090869, 0.099728, 0.113847, 0.164284, 0.233997, 0.325198", \
            "0.091243, 0.100002, 0.114076, 0.164506, 0.234123, 0.325192", \
            "0.091042, 0.100282, 0.114214, 0.164526, 0.234145, 0.32524", \
            "0.091284, 0.100217, 0.114247, 0.164603, 0.234182, 0.325211", \
            "0.092208, 0.101571, 0.11552, 0.165491, 0.234784, 0.325671", \
            "0.093, 0.10231, 0.11622, 0.16665, 0.23632, 0.3275" \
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
            "-0.013431, -0.0134248, -0.0134179, -0.0134068, -0.0134023, -0.0134001", \
            "-0.0140783, -0.0140721, -0.0140648, -0.0140528, -0.0140478, -0.0140453", \
            "-0.0139933, -0.0139952, -0.0139965, -0.0139981, -0.0139989, -0.0139991", \
            "-0.0132618, -0.0132613, -0.0132614, -0.0132628, -0.0132639, -0.0132644", \
            "-0.00954022, -0.00954013, -0.00953972, -0.00953911, -0.00953939, -0.00954002", \
            "-0.00183045, -0.00182954, -0.00182819, -0.00182745, -0.00182757, -0.00182791" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0423127, 0.0423154, 0.0423171, 0.0423206, 0.0423224, 0.0423234", \
            "0.0419553, 0.0419588, 0.0419594, 0.0419615, 0.0419623, 0.0419625", \
            "0.042422, 0.0424318, 0.042428, 0.0424302, 0.0424313, 0.0424318", \
            "0.0434732, 0.0434627, 0.0434665, 0.0434656, 0.0434657, 0.0434659", \
            "0.0477812, 0.0477928, 0.0477895, 0.0477903, 0.0477897, 0.0477896", \
            "0.0561542, 0.0561536, 0.0561538, 0.0561538, 0.0561542, 0.0561534" \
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
            "0.320703, 0.322963, 0.326358, 0.335635, 0.342752, 0.347468", \
            "0.319817, 0.322056, 0.325422, 0.334634, 0.341748, 0.346478", \
            "0.320238, 0.322405, 0.325649, 0.334465, 0.34137, 0.34609", \
            "0.328404, 0.330386, 0.33327, 0.34087, 0.347044, 0.351616", \
            "0.374832, 0.375934, 0.377446, 0.381006, 0.384026, 0.386903", \
            "0.450162, 0.450475, 0.450781, 0.450706, 0.450169, 0.450158" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.308326, 0.306267, 0.303546, 0.297038, 0.29256, 0.289476", \
            "0.304363, 0.302312, 0.299499, 0.292931, 0.288465, 0.285415", \
            "0.30178, 0.299677, 0.296843, 0.290245, 0.2858, 0.282771", \
            "0.300583, 0.298413, 0.295566, 0.288919, 0.284486, 0.281477", \
            "0.300653, 0.298459, 0.295487, 0.288712, 0.284261, 0.281257", \
            "0.301801, 0.299598, 0.296624, 0.289819, 0.285381, 0.282396" \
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
    cell_leakage_power : 118.653;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.84161;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 0.218038;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.020926;
      rise_capacitance : 0.021125;
      fall_capacitance : 0.020727;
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
            "0.683301, 0.751901, 0.852053, 1.16935, 1.57901, 2.0854", \
            "0.693625, 0.76209, 0.862079, 1.1791, 1.58865, 2.09499", \
            "0.709855, 0.777967, 0.877452, 1.19358, 1.60266, 2.10874", \
            "0.743509, 0.811189, 0.910058, 1.22478, 1.63281, 2.13837", \
            "0.85007, 0.916698, 1.01409, 1.32529, 1.7307, 2.2351", \
            "1.02451, 1.09046, 1.18708, 1.49647, 1.90022, 2.40356" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.12156, 1.14316, 1.17449, 1.26963, 1.37326, 1.48262", \
            "1.11266, 1.13426, 1.16559, 1.2607, 1.36432, 1.47363", \
            "1.10934, 1.13086, 1.16213, 1.25723, 1.36079, 1.47008", \
            "1.11124, 1.13272, 1.16393, 1.25892, 1.36243, 1.4717", \
            "1.11429, 1.13588, 1.16724, 1.26247, 1.36619, 1.47558", \
            "1.09879, 1.12031, 1.15157, 1.24684, 1.35068, 1.46021" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.497973, 0.563909, 0.667686, 1.0694, 1.66673, 2.47538", \
            "0.497296, 0.563208, 0.666913, 1.06874, 1.66628, 2.47519", \
            "0.495398, 0.561085, 0.664663, 1.06678, 1.66509, 2.47459", \
            "0.493375, 0.558804, 0.662304, 1.06493, 1.6642, 2.47415", \
            "0.49254, 0.55837, 0.66236, 1.06632, 1.66625, 2.47561", \
            "0.49765, 0.5638, 0.66798, 1.07121, 1.67019, 2.4781" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.23121, 0.24816, 0.27336, 0.3556, 0.45735, 0.57867", \
            "0.23101, 0.24801, 0.27323, 0.35568, 0.45745, 0.57875", \
            "0.23129, 0.24821, 0.27341, 0.3557, 0.45738, 0.57869", \
            "0.23129, 0.2482, 0.27339, 0.35571, 0.45744, 0.57875", \
            "0.23098, 0.248, 0.27326, 0.35577, 0.4576, 0.57892", \
            "0.23117, 0.24804, 0.27336, 0.3559, 0.45773, 0.57904" \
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
            "-0.0130052, -0.0130044, -0.0130034, -0.0130011, -0.0130005, -0.013003", \
            "-0.0134249, -0.013425, -0.0134248, -0.0134232, -0.0134227, -0.0134253", \
            "-0.013217, -0.0132161, -0.0132158, -0.0132177, -0.0132197, -0.0132236", \
            "-0.0124318, -0.01243, -0.0124282, -0.012427, -0.0124283, -0.0124321", \
            "-0.00860117, -0.00860213, -0.00860306, -0.0086034, -0.00860401, -0.00860737", \
            "-0.000737673, -0.000737531, -0.000737582, -0.000738141, -0.000739478, -0.000743245" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0395815, 0.0395826, 0.0395836, 0.0395853, 0.0395861, 0.0395865", \
            "0.0393774, 0.0393784, 0.0393792, 0.0393803, 0.0393809, 0.039381", \
            "0.0399159, 0.0399172, 0.0399186, 0.0399213, 0.0399226, 0.0399234", \
            "0.0411463, 0.0411467, 0.0411473, 0.0411485, 0.041149, 0.0411496", \
            "0.0457437, 0.0457437, 0.0457439, 0.0457439, 0.045744, 0.0457432", \
            "0.0543617, 0.0543617, 0.0543615, 0.0543614, 0.0543614, 0.0543617" \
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
            "0.49122, 0.496019, 0.501768, 0.514285, 0.523883, 0.53141", \
            "0.490543, 0.495324, 0.501059, 0.513518, 0.523055, 0.530546", \
            "0.488992, 0.4937, 0.499338, 0.511567, 0.520927, 0.528332", \
            "0.487012, 0.491641, 0.497164, 0.508954, 0.517835, 0.524984", \
            "0.491198, 0.495497, 0.500522, 0.510754, 0.51827, 0.524743", \
            "0.512662, 0.516636, 0.521244, 0.530392, 0.536929, 0.542732" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.471895, 0.471218, 0.470513, 0.469692, 0.469087, 0.467806", \
            "0.46494, 0.46426, 0.46355, 0.462715, 0.462042, 0.460703", \
            "0.45936, 0.458669, 0.457952, 0.457096, 0.456383, 0.455", \
            "0.455508, 0.454792, 0.45405, 0.453139, 0.452365, 0.45095", \
            "0.449982, 0.449298, 0.448603, 0.447768, 0.447008, 0.445601", \
            "0.439931, 0.439218, 0.438491, 0.437591, 0.436759, 0.435341" \
          );
        }
      }
    }
  }
  cell (frl_lsup_slc_iso) {
    area : 1800;
    is_level_shifter : true;
    level_shifter_type : LH;
    is_isolation_cell : true;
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
    cell_leakage_power : 236.45;
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDDL;
      value : 234.247;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDDH;
      value : 2.8853;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDDL;
      value : 112.948;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDDH;
      value : 0.338812;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDDL;
      value : 355.545;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDDH;
      value : 2.79145;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDDL;
      value : 234.247;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDDH;
      value : 2.79816;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
      capacitance : 0.0249074;
      rise_capacitance : 0.0250268;
      fall_capacitance : 0.0247881;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.0249005;
      rise_capacitance : 0.0251051;
      fall_capacitance : 0.0246958;
    }
    pin (Y) {
      direction : output;
      function : "A & EN";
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
            "0.822797, 0.893018, 0.999151, 1.34039, 1.76509, 2.28685", \
            "0.831666, 0.901888, 1.00802, 1.34927, 1.77399, 2.29575", \
            "0.846588, 0.916817, 1.02295, 1.36422, 1.78893, 2.31064", \
            "0.876753, 0.946991, 1.05314, 1.3944, 1.81895, 2.34044", \
            "0.972138, 1.04233, 1.14838, 1.48888, 1.9121, 2.43239", \
            "1.14329, 1.21307, 1.31861, 1.65791, 2.07952, 2.59854" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.35955, 1.38042, 1.41132, 1.5081, 1.61592, 1.73016", \
            "1.36804, 1.3889, 1.41978, 1.51655, 1.62436, 1.73859", \
            "1.38013, 1.40099, 1.43187, 1.52862, 1.63642, 1.75063", \
            "1.39633, 1.41718, 1.44807, 1.54477, 1.65258, 1.76679", \
            "1.39444, 1.41541, 1.44649, 1.54367, 1.65168, 1.76593", \
            "1.33697, 1.35791, 1.38893, 1.4859, 1.59366, 1.70773" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.600321, 0.675805, 0.791666, 1.21582, 1.81793, 2.61601", \
            "0.600301, 0.675793, 0.791636, 1.21578, 1.81796, 2.61617", \
            "0.600312, 0.675808, 0.79152, 1.21574, 1.8179, 2.61613", \
            "0.600183, 0.675723, 0.791485, 1.21563, 1.81798, 2.61635", \
            "0.60017, 0.67565, 0.79156, 1.21635, 1.81952, 2.61803", \
            "0.60265, 0.6786, 0.79515, 1.2213, 1.82481, 2.62232" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.2559, 0.27249, 0.2979, 0.38152, 0.48502, 0.60796", \
            "0.2559, 0.27248, 0.29789, 0.38152, 0.48502, 0.60797", \
            "0.25591, 0.27252, 0.29792, 0.38151, 0.48503, 0.60796", \
            "0.25584, 0.27266, 0.29786, 0.38135, 0.48503, 0.60805", \
            "0.25582, 0.27266, 0.2978, 0.38142, 0.48509, 0.60817", \
            "0.25583, 0.27267, 0.29782, 0.38148, 0.48532, 0.60847" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.845863, 0.916074, 1.02218, 1.36332, 1.78798, 2.30992", \
            "0.856911, 0.927121, 1.03322, 1.37438, 1.79905, 2.32103", \
            "0.874138, 0.944353, 1.05047, 1.39164, 1.81634, 2.33832", \
            "0.905188, 0.975406, 1.08153, 1.42271, 1.84734, 2.36923", \
            "0.99469, 1.06489, 1.17096, 1.51174, 1.93553, 2.45657", \
            "1.146, 1.21594, 1.3217, 1.66156, 2.08399, 2.6039" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.76597, 1.78692, 1.81791, 1.91489, 2.02323, 2.13818", \
            "1.77096, 1.79191, 1.82292, 1.91995, 2.0283, 2.14323", \
            "1.7783, 1.79925, 1.83026, 1.92734, 2.03568, 2.15059", \
            "1.78781, 1.80878, 1.8398, 1.93685, 2.0452, 2.16011", \
            "1.74061, 1.76177, 1.79312, 1.8911, 1.99994, 2.11502", \
            "1.6251, 1.64614, 1.67731, 1.77482, 1.88336, 1.99823" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.600448, 0.675984, 0.791761, 1.21608, 1.81827, 2.61625", \
            "0.600483, 0.675979, 0.791754, 1.21607, 1.81823, 2.61628", \
            "0.600365, 0.675936, 0.791768, 1.216, 1.81818, 2.61624", \
            "0.600392, 0.675875, 0.791756, 1.21597, 1.81819, 2.6163", \
            "0.60035, 0.67592, 0.79176, 1.21635, 1.81913, 2.61737", \
            "0.6021, 0.67798, 0.79429, 1.21986, 1.82302, 2.62065" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.2635, 0.2802, 0.30557, 0.38928, 0.49282, 0.61588", \
            "0.26338, 0.28023, 0.30547, 0.38932, 0.49274, 0.61588", \
            "0.26355, 0.28033, 0.30553, 0.38915, 0.49283, 0.61591", \
            "0.26347, 0.28014, 0.30558, 0.3893, 0.49282, 0.61588", \
            "0.26348, 0.2803, 0.30552, 0.38934, 0.49282, 0.61602", \
            "0.26342, 0.28019, 0.30545, 0.38939, 0.49301, 0.6163" \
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
            "-0.011868, -0.0118674, -0.0118667, -0.0118648, -0.0118637, -0.0118633", \
            "-0.0122725, -0.0122718, -0.0122708, -0.0122689, -0.0122679, -0.0122675", \
            "-0.0121911, -0.0121913, -0.0121914, -0.0121915, -0.0121915, -0.0121917", \
            "-0.0114596, -0.0114599, -0.0114603, -0.0114608, -0.0114612, -0.0114617", \
            "-0.00795115, -0.00795102, -0.00795087, -0.00795074, -0.00795085, -0.0079512", \
            "-0.0005913, -0.000591224, -0.000591119, -0.000590977, -0.000591055, -0.000591396" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.04764, 0.0476407, 0.0476413, 0.0476425, 0.0476432, 0.0476433", \
            "0.0474737, 0.047474, 0.0474741, 0.0474744, 0.0474744, 0.0474745", \
            "0.0481784, 0.0481787, 0.0481788, 0.0481794, 0.0481796, 0.0481798", \
            "0.049086, 0.049083, 0.0490837, 0.0490838, 0.0490837, 0.0490837", \
            "0.0533244, 0.0533245, 0.0533245, 0.0533246, 0.0533246, 0.0533246", \
            "0.0615246, 0.0615246, 0.0615245, 0.0615244, 0.0615242, 0.0615242" \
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
            "0.576724, 0.581177, 0.586829, 0.599274, 0.608652, 0.616298", \
            "0.57649, 0.580946, 0.586602, 0.599065, 0.608465, 0.616129", \
            "0.57659, 0.581047, 0.586706, 0.599173, 0.608558, 0.616194", \
            "0.576742, 0.581202, 0.586861, 0.599328, 0.60863, 0.616147", \
            "0.580568, 0.585011, 0.59063, 0.602734, 0.611345, 0.618181", \
            "0.600995, 0.605232, 0.610546, 0.621713, 0.629327, 0.635328" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.551783, 0.551236, 0.55075, 0.550588, 0.550728, 0.550138", \
            "0.551408, 0.55085, 0.550354, 0.550177, 0.550303, 0.549706", \
            "0.550998, 0.550444, 0.54995, 0.549767, 0.549889, 0.549281", \
            "0.550922, 0.550354, 0.549857, 0.549666, 0.549778, 0.549166", \
            "0.539244, 0.538733, 0.538308, 0.538286, 0.538398, 0.537703", \
            "0.509371, 0.508856, 0.50841, 0.508252, 0.508072, 0.507096" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDL;
        rise_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "-0.0121235, -0.0121221, -0.0121204, -0.0121172, -0.0121155, -0.0121149", \
            "-0.0124136, -0.0124133, -0.0124128, -0.0124112, -0.0124099, -0.0124093", \
            "-0.0121617, -0.0121612, -0.0121605, -0.0121589, -0.0121579, -0.0121575", \
            "-0.0112802, -0.0112787, -0.0112772, -0.0112749, -0.0112741, -0.011274", \
            "-0.00756958, -0.00756959, -0.00756968, -0.00757007, -0.00757044, -0.0075709", \
            "9.91528e-5, 9.91155e-5, 9.91021e-5, 9.90427e-5, 9.88446e-5, 9.84151e-5" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0425055, 0.0425067, 0.0425079, 0.04251, 0.0425109, 0.0425114", \
            "0.0424357, 0.0424364, 0.0424375, 0.042439, 0.0424399, 0.0424403", \
            "0.0430902, 0.0430909, 0.043092, 0.0430939, 0.0430953, 0.0430959", \
            "0.0442464, 0.0442464, 0.0442464, 0.0442465, 0.0442471, 0.0442473", \
            "0.0487339, 0.0487339, 0.0487338, 0.0487338, 0.0487339, 0.0487341", \
            "0.0571969, 0.0571969, 0.057197, 0.0571971, 0.0571971, 0.0571974" \
          );
        }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VDDH;
        rise_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.577984, 0.58243, 0.588067, 0.600455, 0.609808, 0.617558", \
            "0.577764, 0.582214, 0.587855, 0.60026, 0.609631, 0.617407", \
            "0.577609, 0.582059, 0.5877, 0.600109, 0.609487, 0.61726", \
            "0.577652, 0.582106, 0.587754, 0.600163, 0.609502, 0.61722", \
            "0.579499, 0.583942, 0.589561, 0.601776, 0.610675, 0.617926", \
            "0.591124, 0.595429, 0.600847, 0.612364, 0.620442, 0.626965" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.686448, 0.685811, 0.685199, 0.684785, 0.685192, 0.685282", \
            "0.684806, 0.684169, 0.683564, 0.683161, 0.683557, 0.683636", \
            "0.682992, 0.682366, 0.681772, 0.681394, 0.681804, 0.681876", \
            "0.681347, 0.680713, 0.680119, 0.679738, 0.680141, 0.680195", \
            "0.654725, 0.654178, 0.653717, 0.653677, 0.654206, 0.654203", \
            "0.60647, 0.605884, 0.605354, 0.605131, 0.605376, 0.605027" \
          );
        }
      }
    }
  }
}
