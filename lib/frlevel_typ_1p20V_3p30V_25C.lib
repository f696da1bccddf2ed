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
    cell_leakage_power : 103.64;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.76908;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.35348;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0229391;
      rise_capacitance : 0.0229129;
      fall_capacitance : 0.0229652;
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
            "0.275735, 0.300115, 0.340619, 0.503043, 0.749397, 1.07661", \
            "0.287493, 0.311873, 0.352368, 0.514794, 0.761189, 1.08841", \
            "0.306753, 0.331127, 0.371606, 0.534016, 0.780406, 1.10765", \
            "0.347639, 0.371973, 0.412413, 0.57462, 0.820821, 1.14805", \
            "0.481148, 0.505336, 0.545499, 0.706488, 0.951485, 1.27815", \
            "0.713973, 0.737535, 0.77676, 0.935025, 1.17743, 1.50228" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.434762, 0.447746, 0.466597, 0.525989, 0.596254, 0.677674", \
            "0.438078, 0.450965, 0.469836, 0.529255, 0.599542, 0.680981", \
            "0.447462, 0.460291, 0.47914, 0.53853, 0.608819, 0.690264", \
            "0.464028, 0.476884, 0.495681, 0.555047, 0.62535, 0.706806", \
            "0.495391, 0.50824, 0.526997, 0.586296, 0.656602, 0.738066", \
            "0.52349, 0.536368, 0.555223, 0.614837, 0.685429, 0.767037" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.197213, 0.243992, 0.324641, 0.658206, 1.16356, 1.83883", \
            "0.197206, 0.243919, 0.324532, 0.658248, 1.16352, 1.83883", \
            "0.196907, 0.24371, 0.324409, 0.658156, 1.16353, 1.83887", \
            "0.196476, 0.243408, 0.324248, 0.658086, 1.16354, 1.83889", \
            "0.196, 0.243006, 0.324057, 0.658112, 1.16352, 1.83889", \
            "0.19705, 0.24389, 0.32483, 0.65811, 1.16352, 1.8389" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.118667, 0.13164, 0.151452, 0.2221, 0.319938, 0.449527", \
            "0.119089, 0.131543, 0.151152, 0.222176, 0.320236, 0.449658", \
            "0.118828, 0.131401, 0.151403, 0.222327, 0.320214, 0.44962", \
            "0.119302, 0.131966, 0.151619, 0.222143, 0.320298, 0.449716", \
            "0.11891, 0.131999, 0.151883, 0.222471, 0.32015, 0.44961", \
            "0.12042, 0.13304, 0.15252, 0.2234, 0.32133, 0.45054" \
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
            "-0.010343, -0.0103423, -0.0103409, -0.010337, -0.0103345, -0.0103333", \
            "-0.0108667, -0.0108652, -0.0108632, -0.0108601, -0.0108586, -0.0108577", \
            "-0.0110133, -0.0110133, -0.0110124, -0.0110101, -0.0110097, -0.0110096", \
            "-0.0109122, -0.0109109, -0.0109106, -0.0109122, -0.0109126, -0.0109125", \
            "-0.00985781, -0.00985821, -0.00985877, -0.00985942, -0.00985932, -0.00985917", \
            "-0.00746265, -0.00746349, -0.00746433, -0.00746535, -0.00746563, -0.00746572" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0288017, 0.0288034, 0.0288044, 0.0288062, 0.028807, 0.0288074", \
            "0.0284768, 0.0284771, 0.0284782, 0.0284795, 0.0284801, 0.0284804", \
            "0.0287151, 0.0287148, 0.0287158, 0.0287174, 0.0287181, 0.0287186", \
            "0.0287857, 0.0287869, 0.0287872, 0.028788, 0.0287886, 0.0287889", \
            "0.0300684, 0.030069, 0.0300689, 0.030069, 0.0300692, 0.0300693", \
            "0.0327468, 0.0327498, 0.0327498, 0.0327461, 0.0327467, 0.0327468" \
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
            "0.272995, 0.273857, 0.275098, 0.278857, 0.282529, 0.285377", \
            "0.272108, 0.272951, 0.274171, 0.277909, 0.281602, 0.284434", \
            "0.270766, 0.271589, 0.272781, 0.276431, 0.280087, 0.282949", \
            "0.271998, 0.272796, 0.273936, 0.277388, 0.280889, 0.283737", \
            "0.290141, 0.290836, 0.291763, 0.294254, 0.296865, 0.299323", \
            "0.335379, 0.335613, 0.335838, 0.33623, 0.33696, 0.338138" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.242066, 0.24072, 0.239028, 0.235416, 0.232944, 0.231198", \
            "0.238229, 0.236848, 0.235127, 0.231477, 0.229015, 0.227293", \
            "0.2349, 0.233495, 0.231741, 0.228056, 0.225604, 0.223901", \
            "0.232647, 0.23121, 0.22942, 0.225687, 0.223243, 0.221559", \
            "0.23073, 0.229254, 0.227408, 0.223608, 0.221192, 0.219547", \
            "0.230123, 0.228611, 0.22672, 0.222869, 0.220484, 0.218877" \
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
    cell_leakage_power : 106.028;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 4.8051;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 4.09382;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0331146;
      rise_capacitance : 0.0332054;
      fall_capacitance : 0.0330238;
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
            "0.53575, 0.550482, 0.573544, 0.660778, 0.792008, 0.969501", \
            "0.548119, 0.562841, 0.585898, 0.673135, 0.804359, 0.981853", \
            "0.567891, 0.582605, 0.605658, 0.692896, 0.824127, 1.00162", \
            "0.607588, 0.622301, 0.645338, 0.732591, 0.863877, 1.0414", \
            "0.733087, 0.747701, 0.77065, 0.858086, 0.989741, 1.16753", \
            "0.950308, 0.964712, 0.987534, 1.07571, 1.20851, 1.38726" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.676233, 0.685839, 0.700383, 0.747805, 0.802935, 0.863309", \
            "0.68424, 0.693854, 0.708426, 0.75586, 0.811005, 0.871391", \
            "0.698292, 0.707915, 0.722423, 0.769856, 0.825037, 0.885435", \
            "0.723799, 0.733415, 0.747986, 0.795377, 0.850586, 0.910985", \
            "0.775635, 0.785236, 0.79979, 0.847197, 0.90234, 0.962753", \
            "0.826514, 0.83607, 0.850596, 0.89776, 0.952797, 1.01311" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.209794, 0.234714, 0.277068, 0.452614, 0.725098, 1.09678", \
            "0.209931, 0.234546, 0.276983, 0.452663, 0.725065, 1.09679", \
            "0.209744, 0.234393, 0.276893, 0.452535, 0.724997, 1.09675", \
            "0.208849, 0.233809, 0.276241, 0.451999, 0.724712, 1.09659", \
            "0.20486, 0.22984, 0.27261, 0.44916, 0.72287, 1.09567", \
            "0.19613, 0.22131, 0.26473, 0.44313, 0.71882, 1.0937" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.136828, 0.145355, 0.158729, 0.206221, 0.267352, 0.339511", \
            "0.137086, 0.14562, 0.158966, 0.20645, 0.267563, 0.339641", \
            "0.137091, 0.1458, 0.15946, 0.206826, 0.267627, 0.339857", \
            "0.137152, 0.146227, 0.159839, 0.20706, 0.26784, 0.33992", \
            "0.13776, 0.14624, 0.1596, 0.20707, 0.26817, 0.34017", \
            "0.13709, 0.14569, 0.15919, 0.20654, 0.26751, 0.33939" \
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
            "-0.0099417, -0.00994129, -0.00994057, -0.00993803, -0.00993604, -0.00993486", \
            "-0.0103736, -0.0103732, -0.0103726, -0.0103708, -0.0103694, -0.0103684", \
            "-0.0106901, -0.0106899, -0.0106897, -0.0106893, -0.0106889, -0.0106885", \
            "-0.0108522, -0.0108522, -0.0108521, -0.0108519, -0.0108518, -0.0108518", \
            "-0.0102478, -0.0102478, -0.0102478, -0.0102478, -0.0102479, -0.010248", \
            "-0.00837849, -0.00837858, -0.00837862, -0.00837854, -0.00837847, -0.00837847" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0506144, 0.0506169, 0.0506181, 0.0506211, 0.0506225, 0.0506234", \
            "0.0500712, 0.0500716, 0.0500722, 0.050075, 0.0500757, 0.050076", \
            "0.05009, 0.0500915, 0.0500924, 0.0500944, 0.0500955, 0.0500962", \
            "0.050185, 0.0501861, 0.0501856, 0.0501862, 0.0501867, 0.0501869", \
            "0.0511178, 0.0511169, 0.0511173, 0.0511173, 0.0511175, 0.0511176", \
            "0.0534537, 0.0534531, 0.0534532, 0.0534531, 0.0534527, 0.0534527" \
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
            "0.951723, 0.950199, 0.947965, 0.941054, 0.933982, 0.92825", \
            "0.951997, 0.950476, 0.948245, 0.941328, 0.934246, 0.928501", \
            "0.952113, 0.950588, 0.948354, 0.941431, 0.934345, 0.9286", \
            "0.951911, 0.950403, 0.948189, 0.941315, 0.934279, 0.928561", \
            "0.956574, 0.955172, 0.953109, 0.946707, 0.940127, 0.934702", \
            "0.971474, 0.970352, 0.968722, 0.963745, 0.958686, 0.954423" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.63526, 1.632, 1.62717, 1.61224, 1.59675, 1.58264", \
            "1.632, 1.62873, 1.62388, 1.60892, 1.59338, 1.57923", \
            "1.62773, 1.62444, 1.61958, 1.60456, 1.58897, 1.57479", \
            "1.62377, 1.62047, 1.61556, 1.60045, 1.58479, 1.57057", \
            "1.62044, 1.61711, 1.61218, 1.59697, 1.5812, 1.56694", \
            "1.608, 1.60463, 1.59964, 1.58432, 1.56856, 1.55437" \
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
    cell_leakage_power : 103.658;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.76891;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.39089;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0312615;
      rise_capacitance : 0.0312343;
      fall_capacitance : 0.0312887;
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
            "0.288267, 0.313018, 0.354245, 0.518307, 0.763099, 1.09006", \
            "0.299971, 0.324683, 0.365901, 0.529981, 0.774794, 1.10178", \
            "0.319269, 0.343992, 0.385191, 0.549172, 0.793992, 1.121", \
            "0.359537, 0.384253, 0.425398, 0.589076, 0.833725, 1.16073", \
            "0.490875, 0.515409, 0.556241, 0.718572, 0.962, 1.28845", \
            "0.721028, 0.744941, 0.78477, 0.944049, 1.18481, 1.50938" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.449512, 0.462565, 0.481825, 0.543101, 0.615966, 0.699977", \
            "0.454334, 0.467416, 0.486667, 0.547912, 0.620778, 0.704804", \
            "0.465627, 0.478684, 0.497913, 0.559142, 0.632018, 0.716051", \
            "0.486566, 0.49963, 0.518803, 0.580035, 0.652903, 0.736943", \
            "0.528037, 0.540977, 0.560151, 0.621344, 0.694237, 0.778286", \
            "0.56743, 0.580571, 0.599904, 0.661554, 0.734736, 0.818934" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.212511, 0.259602, 0.33931, 0.671762, 1.17789, 1.8524", \
            "0.212576, 0.259477, 0.339375, 0.671786, 1.17788, 1.85242", \
            "0.212377, 0.259314, 0.339134, 0.671706, 1.17783, 1.85239", \
            "0.211925, 0.259191, 0.339006, 0.671634, 1.17779, 1.85238", \
            "0.211771, 0.258708, 0.338798, 0.671573, 1.17774, 1.85237", \
            "0.21338, 0.26029, 0.33992, 0.67176, 1.17767, 1.85235" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.12944, 0.142557, 0.162855, 0.235425, 0.33516, 0.465259", \
            "0.129675, 0.142494, 0.162751, 0.23554, 0.335232, 0.465307", \
            "0.129759, 0.142585, 0.16286, 0.235624, 0.335275, 0.465333", \
            "0.129647, 0.142554, 0.162872, 0.23559, 0.335279, 0.465323", \
            "0.129943, 0.14298, 0.163252, 0.23582, 0.3354, 0.46536", \
            "0.13147, 0.14483, 0.16523, 0.23772, 0.33697, 0.46663" \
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
            "-0.0105002, -0.0104992, -0.0104972, -0.0104921, -0.0104894, -0.0104882", \
            "-0.0110867, -0.0110856, -0.0110845, -0.0110824, -0.0110804, -0.011079", \
            "-0.011423, -0.0114213, -0.0114197, -0.0114186, -0.0114186, -0.0114182", \
            "-0.0114145, -0.0114148, -0.0114157, -0.0114171, -0.0114167, -0.0114163", \
            "-0.0105445, -0.0105451, -0.0105457, -0.0105461, -0.0105458, -0.0105457", \
            "-0.00831732, -0.00831792, -0.00831859, -0.00831957, -0.0083199, -0.00832002" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0344492, 0.0344502, 0.0344522, 0.0344552, 0.0344565, 0.0344572", \
            "0.0338459, 0.0338471, 0.0338477, 0.0338492, 0.0338499, 0.0338502", \
            "0.034038, 0.0340389, 0.0340403, 0.0340427, 0.0340439, 0.0340445", \
            "0.0340408, 0.0340415, 0.0340416, 0.0340423, 0.0340429, 0.0340434", \
            "0.0350875, 0.035088, 0.0350879, 0.0350879, 0.035088, 0.0350881", \
            "0.0375785, 0.0375676, 0.0375693, 0.0375719, 0.0375722, 0.0375723" \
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
            "0.287741, 0.289261, 0.291575, 0.298063, 0.303366, 0.307121", \
            "0.286884, 0.288397, 0.2907, 0.297181, 0.302508, 0.306273", \
            "0.285586, 0.287077, 0.289341, 0.29571, 0.300986, 0.304748", \
            "0.285648, 0.287113, 0.289318, 0.295419, 0.300495, 0.304214", \
            "0.300542, 0.301884, 0.303834, 0.308847, 0.312942, 0.316232", \
            "0.342589, 0.343441, 0.344626, 0.347312, 0.349364, 0.351282" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.2499, 0.24857, 0.246821, 0.242722, 0.239749, 0.237632", \
            "0.247488, 0.246136, 0.244356, 0.240218, 0.237258, 0.235164", \
            "0.244923, 0.243546, 0.241742, 0.237579, 0.234633, 0.232561", \
            "0.243155, 0.241756, 0.239921, 0.235724, 0.23279, 0.230736", \
            "0.241882, 0.24045, 0.238576, 0.234334, 0.231425, 0.229405", \
            "0.241976, 0.240475, 0.238543, 0.2342, 0.231282, 0.229271" \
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
    cell_leakage_power : 204.927;
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDDL;
      value : 203.156;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDDH;
      value : 2.20101;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDDL;
      value : 245.604;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDDH;
      value : 2.9197;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDDL;
      value : 160.71;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDDH;
      value : 0.860455;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDDL;
      value : 203.156;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDDH;
      value : 1.10045;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
      capacitance : 0.0238886;
      rise_capacitance : 0.0240296;
      fall_capacitance : 0.0237476;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.0238451;
      rise_capacitance : 0.0240275;
      fall_capacitance : 0.0236627;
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
            "1.62571, 1.74674, 1.92798, 2.49884, 3.19735, 4.05289", \
            "1.63532, 1.75635, 1.93759, 2.50846, 3.20699, 4.06253", \
            "1.6521, 1.77313, 1.95438, 2.52527, 3.22383, 4.07939", \
            "1.68604, 1.80708, 1.98835, 2.55928, 3.25786, 4.11338", \
            "1.78946, 1.9105, 2.09178, 2.66273, 3.36113, 4.21623", \
            "1.96872, 2.08977, 2.27102, 2.84162, 3.53902, 4.39275" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "2.46708, 2.50052, 2.54966, 2.7012, 2.86827, 3.04467", \
            "2.47674, 2.51018, 2.55931, 2.71086, 2.87793, 3.05433", \
            "2.49199, 2.52545, 2.57458, 2.72613, 2.89319, 3.06959", \
            "2.51717, 2.55063, 2.59976, 2.75129, 2.91835, 3.09475", \
            "2.56414, 2.59761, 2.64674, 2.79828, 2.96535, 3.14175", \
            "2.56488, 2.5984, 2.64767, 2.7998, 2.96728, 3.14385" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.05074, 1.17205, 1.35631, 2.02964, 2.98686, 4.25663", \
            "1.05074, 1.17202, 1.35629, 2.02965, 2.98686, 4.25664", \
            "1.05076, 1.17203, 1.35627, 2.02956, 2.98684, 4.25669", \
            "1.0507, 1.17197, 1.35619, 2.02943, 2.98672, 4.25663", \
            "1.05063, 1.17184, 1.35603, 2.02925, 2.98671, 4.2569", \
            "1.05049, 1.17174, 1.35598, 2.02951, 2.98772, 4.25837" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.40606, 0.43194, 0.47057, 0.5983, 0.75668, 0.94507", \
            "0.4061, 0.43197, 0.47054, 0.59828, 0.7567, 0.94506", \
            "0.40615, 0.43188, 0.4707, 0.59836, 0.75668, 0.94506", \
            "0.40612, 0.43185, 0.47067, 0.59837, 0.75666, 0.94507", \
            "0.40612, 0.43185, 0.47069, 0.59838, 0.75668, 0.94507", \
            "0.40614, 0.43186, 0.47071, 0.59839, 0.75676, 0.94519" \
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
            "1.66647, 1.78749, 1.96871, 2.53946, 3.2378, 4.09337", \
            "1.67915, 1.80016, 1.98139, 2.55215, 3.25052, 4.1061", \
            "1.69951, 1.82052, 2.00175, 2.57253, 3.27093, 4.12655", \
            "1.73892, 1.85995, 2.04118, 2.61198, 3.31041, 4.16605", \
            "1.84757, 1.96859, 2.14983, 2.72066, 3.41904, 4.27447", \
            "2.02264, 2.14366, 2.3249, 2.8956, 3.59345, 4.44803" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "3.11996, 3.15366, 3.20313, 3.35554, 3.52355, 3.70111", \
            "3.12434, 3.15806, 3.20756, 3.36002, 3.52806, 3.70561", \
            "3.13304, 3.16681, 3.21632, 3.36885, 3.53691, 3.71445", \
            "3.14685, 3.18061, 3.23015, 3.38273, 3.55082, 3.72835", \
            "3.1736, 3.20736, 3.2569, 3.4095, 3.57761, 3.75512", \
            "3.11748, 3.15131, 3.20106, 3.35449, 3.5233, 3.7012" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.05092, 1.17222, 1.35653, 2.02999, 2.98733, 4.25699", \
            "1.05097, 1.17225, 1.35651, 2.02998, 2.98734, 4.25707", \
            "1.05096, 1.17223, 1.35649, 2.02994, 2.98731, 4.25698", \
            "1.0509, 1.17219, 1.35648, 2.0299, 2.98721, 4.25696", \
            "1.05089, 1.17216, 1.35644, 2.02983, 2.9872, 4.25706", \
            "1.0509, 1.17216, 1.3564, 2.02989, 2.9877, 4.25789" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.41784, 0.44373, 0.48252, 0.61061, 0.76941, 0.95819", \
            "0.41796, 0.44369, 0.48261, 0.6107, 0.76932, 0.95824", \
            "0.41795, 0.44377, 0.48254, 0.61065, 0.76939, 0.95821", \
            "0.41797, 0.44374, 0.48259, 0.61068, 0.76936, 0.95825", \
            "0.41797, 0.44376, 0.48257, 0.61067, 0.76939, 0.95826", \
            "0.41797, 0.44372, 0.4826, 0.61071, 0.76941, 0.95839" \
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
            "-0.00944662, -0.00944615, -0.00944551, -0.00944422, -0.00944363, -0.00944364", \
            "-0.00975983, -0.00975953, -0.00975913, -0.00975822, -0.00975775, -0.00975779", \
            "-0.00994782, -0.00994781, -0.00994777, -0.00994758, -0.00994747, -0.00994769", \
            "-0.0098917, -0.00989163, -0.00989159, -0.00989146, -0.00989148, -0.00989177", \
            "-0.0090418, -0.0090418, -0.00904179, -0.0090418, -0.00904191, -0.00904227", \
            "-0.00692542, -0.00692542, -0.00692541, -0.00692542, -0.00692553, -0.0069259" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0386247, 0.0386253, 0.0386258, 0.0386268, 0.0386271, 0.0386274", \
            "0.0382275, 0.0382275, 0.0382276, 0.0382278, 0.0382278, 0.0382278", \
            "0.0384685, 0.0384689, 0.0384694, 0.0384704, 0.0384707, 0.038471", \
            "0.0385906, 0.0385906, 0.0385907, 0.0385908, 0.038591, 0.0385911", \
            "0.0396046, 0.0396046, 0.0396046, 0.0396046, 0.0396046, 0.0396046", \
            "0.0420036, 0.0420038, 0.0420039, 0.0420038, 0.0420038, 0.0420038" \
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
            "0.538392, 0.542553, 0.547744, 0.558624, 0.566257, 0.572448", \
            "0.538329, 0.542494, 0.547681, 0.558565, 0.566201, 0.572401", \
            "0.538273, 0.542437, 0.547628, 0.558515, 0.566164, 0.572368", \
            "0.538197, 0.542365, 0.547556, 0.558459, 0.566115, 0.572312", \
            "0.538253, 0.542421, 0.547618, 0.558528, 0.566135, 0.572217", \
            "0.540401, 0.544569, 0.549763, 0.560587, 0.567927, 0.573626" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.489901, 0.489868, 0.489901, 0.490423, 0.491103, 0.491218", \
            "0.489964, 0.489928, 0.489958, 0.490472, 0.491149, 0.491261", \
            "0.489568, 0.489532, 0.489565, 0.490083, 0.490763, 0.490875", \
            "0.489449, 0.48941, 0.489439, 0.489958, 0.490634, 0.490743", \
            "0.489241, 0.489205, 0.489235, 0.48975, 0.490426, 0.490532", \
            "0.479671, 0.479648, 0.479711, 0.480341, 0.481067, 0.481147" \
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
            "-0.00955815, -0.00955741, -0.00955632, -0.00955368, -0.00955222, -0.0095517", \
            "-0.00990246, -0.00990248, -0.0099023, -0.00990133, -0.00990054, -0.00990029", \
            "-0.010025, -0.0100251, -0.0100252, -0.0100252, -0.0100251, -0.0100251", \
            "-0.0098693, -0.00986958, -0.00986988, -0.00987039, -0.00987069, -0.0098711", \
            "-0.00890034, -0.00890028, -0.00890024, -0.00890018, -0.00890027, -0.00890062", \
            "-0.00664852, -0.00664852, -0.00664852, -0.00664857, -0.00664871, -0.00664909" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0342486, 0.0342492, 0.0342499, 0.0342511, 0.0342517, 0.034252", \
            "0.0339468, 0.0339472, 0.0339478, 0.033949, 0.0339496, 0.03395", \
            "0.034319, 0.0343205, 0.0343219, 0.0343243, 0.0343256, 0.0343263", \
            "0.0344235, 0.0344237, 0.034424, 0.0344255, 0.0344264, 0.034427", \
            "0.0356149, 0.0356149, 0.0356149, 0.0356153, 0.0356158, 0.0356161", \
            "0.0381795, 0.0381795, 0.0381795, 0.0381795, 0.0381796, 0.0381797" \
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
            "0.539345, 0.543503, 0.548684, 0.559528, 0.567115, 0.573316", \
            "0.539355, 0.543513, 0.548694, 0.559538, 0.567128, 0.573339", \
            "0.539372, 0.54353, 0.548707, 0.559555, 0.567154, 0.573372", \
            "0.539273, 0.543431, 0.548615, 0.559469, 0.567075, 0.573299", \
            "0.539243, 0.543404, 0.548589, 0.559449, 0.567042, 0.57321", \
            "0.540058, 0.544216, 0.5494, 0.560228, 0.567679, 0.573606" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.600465, 0.600402, 0.600392, 0.600798, 0.60157, 0.602105", \
            "0.59929, 0.599227, 0.599221, 0.599636, 0.600409, 0.60094", \
            "0.597627, 0.597574, 0.59758, 0.598016, 0.598798, 0.599326", \
            "0.595835, 0.595782, 0.595789, 0.596237, 0.597023, 0.597544", \
            "0.593013, 0.592957, 0.592964, 0.593416, 0.594198, 0.594706", \
            "0.574414, 0.574378, 0.574428, 0.575045, 0.575946, 0.576464" \
          );
        }
      }
    }
  }
}
