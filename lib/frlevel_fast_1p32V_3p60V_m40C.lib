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
    cell_leakage_power : 119.611;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 177.772;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.92238;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 56.4742;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 2.05407;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0308554;
      rise_capacitance : 0.0308603;
      fall_capacitance : 0.0308505;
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
            "0.167739, 0.184789, 0.213226, 0.326237, 0.494214, 0.717853", \
            "0.178235, 0.195222, 0.22365, 0.336621, 0.504609, 0.728278", \
            "0.196028, 0.213048, 0.241425, 0.354209, 0.522095, 0.745779", \
            "0.234063, 0.250903, 0.279053, 0.391034, 0.558428, 0.782031", \
            "0.351095, 0.367267, 0.394434, 0.503403, 0.668429, 0.890722", \
            "0.522896, 0.538643, 0.565014, 0.671321, 0.833683, 1.05365" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.272985, 0.281926, 0.295132, 0.337417, 0.388229, 0.44736", \
            "0.278044, 0.286975, 0.300075, 0.34231, 0.393151, 0.452295", \
            "0.287708, 0.296549, 0.309663, 0.351857, 0.402694, 0.461844", \
            "0.301432, 0.310327, 0.323376, 0.365564, 0.416406, 0.475556", \
            "0.324976, 0.333873, 0.347139, 0.389433, 0.44034, 0.499529", \
            "0.341883, 0.350945, 0.364258, 0.407178, 0.458682, 0.518381" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.136779, 0.169254, 0.224879, 0.453073, 0.797362, 1.25559", \
            "0.136816, 0.169327, 0.224896, 0.453062, 0.797361, 1.25559", \
            "0.136562, 0.169453, 0.224798, 0.453066, 0.797362, 1.25561", \
            "0.136619, 0.169475, 0.224852, 0.453061, 0.797359, 1.25559", \
            "0.139128, 0.171415, 0.226096, 0.453193, 0.797324, 1.25562", \
            "0.14765, 0.17868, 0.23189, 0.45522, 0.79785, 1.25583" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.088641, 0.097383, 0.111501, 0.161874, 0.231747, 0.323246", \
            "0.088157, 0.09757, 0.111388, 0.161621, 0.231557, 0.323259", \
            "0.088435, 0.097287, 0.111118, 0.161709, 0.2316, 0.32322", \
            "0.088281, 0.097624, 0.11142, 0.161702, 0.231605, 0.323262", \
            "0.090188, 0.099005, 0.112737, 0.162925, 0.232482, 0.323718", \
            "0.09072, 0.10049, 0.11434, 0.16483, 0.23465, 0.32614" \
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
            "-0.0134239, -0.0134178, -0.013411, -0.0134008, -0.0133965, -0.0133945", \
            "-0.0140749, -0.0140675, -0.0140594, -0.0140473, -0.0140423, -0.0140396", \
            "-0.0139884, -0.0139897, -0.0139908, -0.0139924, -0.0139933, -0.0139937", \
            "-0.0132556, -0.0132554, -0.013256, -0.0132578, -0.013259, -0.0132597", \
            "-0.00953379, -0.00953357, -0.00953313, -0.00953281, -0.00953355, -0.00953433", \
            "-0.00182559, -0.00182438, -0.0018229, -0.00182221, -0.00182258, -0.00182311" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0423034, 0.0423164, 0.0423142, 0.0423196, 0.0423208, 0.0423217", \
            "0.0419613, 0.0419541, 0.0419588, 0.0419598, 0.0419605, 0.0419609", \
            "0.042419, 0.0424283, 0.0424257, 0.0424285, 0.0424295, 0.0424299", \
            "0.0434593, 0.0434569, 0.0434566, 0.043456, 0.0434561, 0.0434563", \
            "0.0477823, 0.0477889, 0.0477887, 0.04779, 0.0477895, 0.0477893", \
            "0.0561571, 0.0561504, 0.0561533, 0.0561527, 0.0561529, 0.0561523" \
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
            "0.332286, 0.334321, 0.3375, 0.346561, 0.353678, 0.358445", \
            "0.331719, 0.333745, 0.33691, 0.345942, 0.353074, 0.357862", \
            "0.332976, 0.334962, 0.338047, 0.346774, 0.353732, 0.35852", \
            "0.342252, 0.344099, 0.346889, 0.354546, 0.360828, 0.365483", \
            "0.390762, 0.391788, 0.393286, 0.397015, 0.400194, 0.403186", \
            "0.469836, 0.470128, 0.470473, 0.470603, 0.470214, 0.470297" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.301565, 0.299649, 0.297051, 0.290908, 0.286655, 0.283725", \
            "0.297605, 0.295631, 0.292978, 0.28677, 0.282535, 0.279635", \
            "0.295019, 0.293048, 0.290348, 0.284119, 0.279903, 0.277032", \
            "0.293845, 0.291773, 0.289068, 0.282788, 0.278589, 0.275734", \
            "0.29406, 0.291978, 0.289143, 0.282718, 0.278487, 0.27563", \
            "0.295677, 0.293531, 0.290668, 0.284127, 0.279856, 0.276982" \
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
}
