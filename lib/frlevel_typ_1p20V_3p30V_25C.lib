/* written by frlevel: frlevel liberty tt */
library (frlevel_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (frlevel_typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : frlevel_typ_1p20V_3p30V_25C;
  voltage_map (VDDL, 1.2);
  voltage_map (VDDH, 3.3);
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
    cell_leakage_power : 455.546;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 611.254;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 299.838;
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
      capacitance : 0.00991965;
      rise_capacitance : 0.00987933;
      fall_capacitance : 0.00995997;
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
            "0.504131, 0.54545, 0.609289, 0.837833, 1.15797, 1.57621", \
            "0.509813, 0.551185, 0.615103, 0.843881, 1.16406, 1.58223", \
            "0.518953, 0.560331, 0.624295, 0.853391, 1.17376, 1.59194", \
            "0.53617, 0.577378, 0.641158, 0.870507, 1.19146, 1.60996", \
            "0.581129, 0.621489, 0.684362, 0.913722, 1.2369, 1.65734", \
            "0.626807, 0.668882, 0.732744, 0.962953, 1.28803, 1.71077" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.590392, 0.620682, 0.663391, 0.792165, 0.945044, 1.13105", \
            "0.602098, 0.632457, 0.675273, 0.804287, 0.957298, 1.14335", \
            "0.62276, 0.65311, 0.695951, 0.825166, 0.978331, 1.16444", \
            "0.667865, 0.698132, 0.740899, 0.870162, 1.0235, 1.20968", \
            "0.816755, 0.846933, 0.889559, 1.01866, 1.17217, 1.35851", \
            "1.08075, 1.11088, 1.15343, 1.28243, 1.43606, 1.62262" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.236, 0.289875, 0.379846, 0.74543, 1.29992, 2.04213", \
            "0.235881, 0.289833, 0.379952, 0.745411, 1.29994, 2.04228", \
            "0.235978, 0.289765, 0.379941, 0.745386, 1.29994, 2.04228", \
            "0.236107, 0.290047, 0.380031, 0.745491, 1.29998, 2.0423", \
            "0.237077, 0.291107, 0.38132, 0.74612, 1.30016, 2.04234", \
            "0.25156, 0.3047, 0.39309, 0.75285, 1.30247, 2.04307" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.238657, 0.269802, 0.317528, 0.495729, 0.763429, 1.12911", \
            "0.238548, 0.269719, 0.317383, 0.495606, 0.763283, 1.12906", \
            "0.238522, 0.269741, 0.317383, 0.49545, 0.763106, 1.12894", \
            "0.238706, 0.269563, 0.317324, 0.495264, 0.76284, 1.12878", \
            "0.23878, 0.26964, 0.3174, 0.49522, 0.76256, 1.12848", \
            "0.23884, 0.26987, 0.31768, 0.49543, 0.76256, 1.12831" \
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
            "-0.00244421, -0.00203753, -0.00147265, -0.00023161, 0.00041771, 0.00073187", \
            "-0.00255282, -0.00214264, -0.00157071, -0.000307827, 0.000351573, 0.000663453", \
            "-0.00252056, -0.00210931, -0.00153354, -0.000245456, 0.000430864, 0.000747424", \
            "-0.00278451, -0.00238768, -0.00182987, -0.000539153, 0.000173767, 0.000510967", \
            "-0.00321092, -0.00288757, -0.00241807, -0.00118552, -0.000341564, 0.000124396", \
            "-0.00382437, -0.00356076, -0.00316542, -0.00202233, -0.00108885, -0.000480688" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0530738, 0.0532183, 0.0534263, 0.053863, 0.0540062, 0.0540028", \
            "0.0527592, 0.052908, 0.0531226, 0.053582, 0.0537386, 0.0537378", \
            "0.0524495, 0.0525966, 0.0528121, 0.0532905, 0.0534643, 0.0534677", \
            "0.0520294, 0.0521739, 0.052388, 0.0528859, 0.0530889, 0.0531038", \
            "0.051344, 0.0514844, 0.0516911, 0.0521927, 0.052443, 0.0524952", \
            "0.0509247, 0.0510603, 0.0512582, 0.0517461, 0.0520261, 0.0521249" \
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
            "9.48816e-16, 2.09531e-15, 3.59878e-16, 6.87212e-16, 1.02463e-15, 1.95665e-15", \
            "2.34975e-15, 2.34975e-15, 2.34975e-15, 2.34975e-15, 2.34975e-15, 2.34975e-15", \
            "2.5129e-15, 2.5129e-15, 2.5129e-15, 2.5129e-15, 2.5129e-15, 2.5129e-15", \
            "2.52435e-15, 2.52435e-15, 2.52435e-15, 2.52435e-15, 2.52435e-15, 2.52435e-15", \
            "2.45566e-15, 2.45566e-15, 2.45566e-15, 2.45566e-15, 2.45566e-15, 2.45566e-15", \
            "2.5587e-15, 2.5587e-15, 2.5587e-15, 2.5587e-15, 2.5587e-15, 2.5587e-15" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "2.44093e-15, 2.5659e-15, 2.57637e-15, 2.76904e-15, 2.69085e-15, 2.50864e-15", \
            "2.34975e-15, 2.34975e-15, 2.34975e-15, 2.34975e-15, 2.34975e-15, 2.34975e-15", \
            "2.5129e-15, 2.5129e-15, 2.5129e-15, 2.5129e-15, 2.5129e-15, 2.5129e-15", \
            "2.52435e-15, 2.52435e-15, 2.52435e-15, 2.52435e-15, 2.52435e-15, 2.52435e-15", \
            "2.45566e-15, 2.45566e-15, 2.45566e-15, 2.45566e-15, 2.45566e-15, 2.45566e-15", \
            "2.5587e-15, 2.5587e-15, 2.5587e-15, 2.5587e-15, 2.5587e-15, 2.5587e-15" \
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
    cell_leakage_power : 103.695;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.8807;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.35342;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0239427;
      rise_capacitance : 0.0239198;
      fall_capacitance : 0.0239655;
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
            "0.267343, 0.294169, 0.338741, 0.517804, 0.788459, 1.14691", \
            "0.27922, 0.305991, 0.350589, 0.529664, 0.800346, 1.15882", \
            "0.298666, 0.325452, 0.37001, 0.549039, 0.819713, 1.17821", \
            "0.339722, 0.366499, 0.41097, 0.589685, 0.86013, 1.21863", \
            "0.472977, 0.499486, 0.543532, 0.720547, 0.989527, 1.34748", \
            "0.701835, 0.727576, 0.770472, 0.944354, 1.21046, 1.56652" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.436779, 0.449807, 0.468832, 0.528522, 0.59901, 0.680615", \
            "0.439386, 0.452417, 0.471419, 0.531128, 0.601649, 0.683272", \
            "0.448373, 0.461333, 0.480317, 0.540004, 0.610529, 0.692161", \
            "0.464714, 0.477703, 0.496634, 0.556293, 0.626828, 0.708467", \
            "0.495835, 0.508783, 0.527698, 0.587303, 0.657838, 0.739487", \
            "0.523609, 0.536617, 0.555623, 0.615576, 0.686432, 0.768234" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.207884, 0.259958, 0.349974, 0.717725, 1.27152, 2.01104", \
            "0.2079, 0.260054, 0.349965, 0.717727, 1.27153, 2.01106", \
            "0.207693, 0.259851, 0.349886, 0.717698, 1.27154, 2.01109", \
            "0.207396, 0.259596, 0.349768, 0.717657, 1.27154, 2.01111", \
            "0.207012, 0.259555, 0.349693, 0.717666, 1.27155, 2.01111", \
            "0.2095, 0.2613, 0.35082, 0.71773, 1.27156, 2.0111" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.118453, 0.131336, 0.151413, 0.222593, 0.320651, 0.45009", \
            "0.119105, 0.131807, 0.151579, 0.222447, 0.320744, 0.450192", \
            "0.118987, 0.131559, 0.151412, 0.22272, 0.320804, 0.450199", \
            "0.119213, 0.13207, 0.151914, 0.222665, 0.320771, 0.450205", \
            "0.118858, 0.131997, 0.152054, 0.22296, 0.32078, 0.45014", \
            "0.12048, 0.13324, 0.15284, 0.224, 0.32191, 0.45112" \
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
            "-0.0103486, -0.0103459, -0.0103428, -0.0103383, -0.0103367, -0.0103359", \
            "-0.0108719, -0.0108693, -0.0108665, -0.0108623, -0.0108604, -0.0108593", \
            "-0.011012, -0.0110118, -0.0110117, -0.0110124, -0.0110122, -0.0110118", \
            "-0.0109132, -0.0109148, -0.0109159, -0.0109153, -0.0109142, -0.0109138", \
            "-0.0098637, -0.00986274, -0.00986163, -0.00986018, -0.00986001, -0.00986006", \
            "-0.00746594, -0.00746625, -0.00746629, -0.00746596, -0.00746594, -0.00746608" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.028801, 0.028803, 0.028804, 0.0288059, 0.0288068, 0.0288071", \
            "0.028477, 0.028477, 0.0284781, 0.0284794, 0.0284799, 0.0284802", \
            "0.028715, 0.0287151, 0.028716, 0.0287177, 0.0287186, 0.0287189", \
            "0.0287861, 0.0287873, 0.0287877, 0.0287886, 0.0287892, 0.0287895", \
            "0.0300689, 0.0300696, 0.0300695, 0.0300697, 0.0300699, 0.0300701", \
            "0.0327477, 0.0327507, 0.0327506, 0.032747, 0.0327474, 0.0327476" \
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
            "0.264628, 0.265737, 0.267303, 0.271828, 0.275883, 0.278824", \
            "0.263812, 0.264914, 0.266472, 0.270993, 0.275058, 0.278008", \
            "0.262644, 0.263714, 0.265231, 0.269666, 0.273712, 0.276679", \
            "0.264207, 0.265251, 0.266709, 0.270864, 0.274725, 0.277685", \
            "0.28325, 0.284117, 0.285239, 0.288159, 0.291053, 0.293667", \
            "0.32834, 0.32867, 0.329013, 0.329723, 0.330739, 0.332135" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.244297, 0.24303, 0.241418, 0.237902, 0.235488, 0.233804", \
            "0.240051, 0.238747, 0.237103, 0.23355, 0.23115, 0.229491", \
            "0.236477, 0.235148, 0.23347, 0.229884, 0.227498, 0.22586", \
            "0.234081, 0.232718, 0.231003, 0.227375, 0.225, 0.223381", \
            "0.232004, 0.230599, 0.228828, 0.225146, 0.222805, 0.221227", \
            "0.231253, 0.229811, 0.227998, 0.224274, 0.221969, 0.220428" \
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
    cell_leakage_power : 103.195;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 1.7553;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.47832;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0200543;
      rise_capacitance : 0.0201629;
      fall_capacitance : 0.0199458;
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
            "1.26791, 1.38364, 1.55127, 2.07362, 2.74457, 3.57208", \
            "1.27923, 1.39472, 1.56202, 2.08387, 2.7547, 3.58213", \
            "1.29682, 1.41172, 1.57825, 2.0989, 2.76925, 3.59644", \
            "1.3329, 1.44696, 1.61235, 2.13115, 2.80063, 3.62732", \
            "1.44799, 1.56105, 1.72508, 2.24101, 2.90815, 3.73331", \
            "1.65028, 1.76217, 1.9245, 2.43625, 3.10001, 3.92319" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.98101, 2.01556, 2.06528, 2.21424, 2.37499, 2.54393", \
            "1.97256, 2.00714, 2.0569, 2.20593, 2.36669, 2.53564", \
            "1.96788, 2.0024, 2.05214, 2.20118, 2.36194, 2.53088", \
            "1.96899, 2.00346, 2.05314, 2.2021, 2.36282, 2.53176", \
            "1.98583, 2.02023, 2.06983, 2.21862, 2.37924, 2.54813", \
            "2.00587, 2.04032, 2.08994, 2.23876, 2.39941, 2.5683" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.862992, 0.9651, 1.12513, 1.75829, 2.71069, 4.00228", \
            "0.861703, 0.96368, 1.12364, 1.7569, 2.70973, 4.00174", \
            "0.85888, 0.96051, 1.12023, 1.7537, 2.70763, 4.00063", \
            "0.85475, 0.95591, 1.11532, 1.7491, 2.70473, 3.99911", \
            "0.85011, 0.95076, 1.10999, 1.74462, 2.70263, 3.99841", \
            "0.84872, 0.9498, 1.1097, 1.74613, 2.70517, 4.00044" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.36791, 0.39407, 0.43286, 0.55876, 0.71489, 0.90122", \
            "0.3679, 0.39401, 0.43288, 0.55886, 0.71489, 0.90134", \
            "0.36777, 0.39407, 0.43278, 0.55887, 0.71497, 0.90137", \
            "0.36779, 0.39405, 0.4328, 0.5589, 0.715, 0.90146", \
            "0.36781, 0.39405, 0.43284, 0.55892, 0.71502, 0.90153", \
            "0.36791, 0.39398, 0.43289, 0.55889, 0.7151, 0.90157" \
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
            "-0.0101951, -0.010194, -0.0101926, -0.0101899, -0.0101894, -0.0101914", \
            "-0.0107082, -0.0107075, -0.0107066, -0.0107045, -0.0107042, -0.0107063", \
            "-0.0109023, -0.0109024, -0.0109024, -0.0109023, -0.0109031, -0.0109056", \
            "-0.0108288, -0.0108291, -0.0108293, -0.0108297, -0.0108309, -0.0108338", \
            "-0.00983307, -0.00983306, -0.00983303, -0.00983322, -0.00983442, -0.00983724", \
            "-0.00751772, -0.00751776, -0.00751779, -0.00751786, -0.00751897, -0.00752176" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0317487, 0.0317494, 0.0317499, 0.031751, 0.0317513, 0.0317516", \
            "0.0314074, 0.031408, 0.0314085, 0.0314093, 0.0314096, 0.0314098", \
            "0.0316541, 0.0316548, 0.0316556, 0.031657, 0.0316577, 0.0316581", \
            "0.0317303, 0.0317305, 0.0317309, 0.0317317, 0.0317322, 0.0317325", \
            "0.0329875, 0.0329875, 0.0329877, 0.032988, 0.0329882, 0.0329883", \
            "0.0356514, 0.0356513, 0.0356513, 0.0356513, 0.0356514, 0.0356516" \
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
            "0.458179, 0.462558, 0.467679, 0.478256, 0.48609, 0.492231", \
            "0.457387, 0.461739, 0.466841, 0.477381, 0.485209, 0.491344", \
            "0.455895, 0.460195, 0.465227, 0.475655, 0.48342, 0.489525", \
            "0.453737, 0.457964, 0.462911, 0.473147, 0.480764, 0.486783", \
            "0.451727, 0.455862, 0.46069, 0.470504, 0.477579, 0.483219", \
            "0.455159, 0.459106, 0.463637, 0.472497, 0.478665, 0.483724" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.407128, 0.406956, 0.40687, 0.407236, 0.40757, 0.407164", \
            "0.403412, 0.403243, 0.403164, 0.403537, 0.403854, 0.403425", \
            "0.399247, 0.399079, 0.399, 0.399376, 0.399676, 0.399221", \
            "0.395403, 0.395221, 0.395129, 0.395485, 0.395752, 0.395271", \
            "0.391766, 0.391568, 0.391459, 0.391773, 0.391994, 0.391476", \
            "0.389522, 0.389327, 0.389218, 0.389529, 0.389727, 0.389189" \
          );
        }
      }
    }
  }
}
