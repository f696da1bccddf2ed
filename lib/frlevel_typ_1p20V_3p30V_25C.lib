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
    cell_leakage_power : 103.685;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.76897;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.44345;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0294378;
      rise_capacitance : 0.0294107;
      fall_capacitance : 0.0294649;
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
            "0.287352, 0.312081, 0.353348, 0.517855, 0.762759, 1.0897", \
            "0.299139, 0.323832, 0.365091, 0.529618, 0.774538, 1.10151", \
            "0.318587, 0.343298, 0.384548, 0.548996, 0.793913, 1.12091", \
            "0.359093, 0.383794, 0.425008, 0.589184, 0.833919, 1.1609", \
            "0.490494, 0.515041, 0.555966, 0.718837, 0.962349, 1.28878", \
            "0.720955, 0.744893, 0.784826, 0.944632, 1.18547, 1.51004" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.442975, 0.455819, 0.474693, 0.535024, 0.607182, 0.690778", \
            "0.44807, 0.460843, 0.479729, 0.540061, 0.612232, 0.695845", \
            "0.459541, 0.472295, 0.491162, 0.55148, 0.623656, 0.707278", \
            "0.480678, 0.493387, 0.512231, 0.572518, 0.644696, 0.728324", \
            "0.522236, 0.534981, 0.553777, 0.614046, 0.68624, 0.769875", \
            "0.562839, 0.575688, 0.594685, 0.655487, 0.72802, 0.811823" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.210972, 0.258318, 0.338359, 0.67127, 1.17787, 1.85245", \
            "0.211092, 0.2582, 0.338422, 0.671302, 1.17787, 1.85247", \
            "0.21098, 0.258144, 0.338301, 0.67125, 1.17784, 1.85246", \
            "0.210697, 0.258155, 0.338251, 0.671249, 1.17782, 1.85243", \
            "0.210738, 0.25791, 0.338208, 0.67122, 1.17779, 1.85243", \
            "0.21267, 0.25974, 0.33953, 0.67147, 1.17773, 1.8524" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.125694, 0.138559, 0.158902, 0.23167, 0.331705, 0.462263", \
            "0.125974, 0.139071, 0.159251, 0.231698, 0.331622, 0.462224", \
            "0.126058, 0.139163, 0.159358, 0.231788, 0.331684, 0.462258", \
            "0.126218, 0.139256, 0.159388, 0.231729, 0.331676, 0.462247", \
            "0.126125, 0.1391, 0.159482, 0.23203, 0.33188, 0.46236", \
            "0.12837, 0.1415, 0.16186, 0.23411, 0.33359, 0.46373" \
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
            "-0.0104955, -0.0104945, -0.0104925, -0.0104873, -0.0104846, -0.0104833", \
            "-0.011083, -0.0110821, -0.0110811, -0.0110792, -0.0110773, -0.011076", \
            "-0.0114193, -0.0114176, -0.0114158, -0.0114148, -0.0114148, -0.0114144", \
            "-0.0114098, -0.0114103, -0.0114115, -0.011413, -0.0114127, -0.0114123", \
            "-0.0105401, -0.0105408, -0.0105414, -0.0105418, -0.0105416, -0.0105414", \
            "-0.00831296, -0.00831363, -0.00831435, -0.00831537, -0.0083157, -0.00831582" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.034446, 0.0344478, 0.0344496, 0.0344525, 0.0344538, 0.0344544", \
            "0.033843, 0.0338436, 0.0338442, 0.0338457, 0.0338463, 0.0338466", \
            "0.034034, 0.0340356, 0.0340368, 0.0340392, 0.0340403, 0.034041", \
            "0.0340374, 0.0340374, 0.0340377, 0.0340385, 0.034039, 0.0340393", \
            "0.035085, 0.0350852, 0.0350851, 0.0350851, 0.0350852, 0.0350853", \
            "0.0375762, 0.0375665, 0.0375646, 0.037568, 0.0375682, 0.0375683" \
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
            "0.296121, 0.297452, 0.299594, 0.305956, 0.311296, 0.315107", \
            "0.295551, 0.296878, 0.299013, 0.305375, 0.310741, 0.314569", \
            "0.294853, 0.296172, 0.298287, 0.30457, 0.309906, 0.313741", \
            "0.295836, 0.297148, 0.299237, 0.305332, 0.3105, 0.314299", \
            "0.311467, 0.312695, 0.314576, 0.319678, 0.323908, 0.327291", \
            "0.35443, 0.355202, 0.356357, 0.359198, 0.361419, 0.363455" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.24466, 0.24341, 0.241765, 0.237905, 0.235079, 0.233064", \
            "0.242264, 0.24099, 0.239313, 0.235419, 0.232606, 0.230616", \
            "0.239692, 0.238395, 0.236697, 0.232777, 0.22998, 0.228011", \
            "0.237946, 0.236625, 0.234895, 0.230942, 0.228159, 0.22621", \
            "0.23668, 0.235329, 0.23356, 0.229565, 0.226809, 0.224893", \
            "0.236946, 0.23551, 0.233674, 0.229562, 0.226783, 0.224868" \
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
