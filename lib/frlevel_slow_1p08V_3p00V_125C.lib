/* written by frlevel: frlevel liberty ss */
library (frlevel_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (frlevel_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : frlevel_slow_1p08V_3p00V_125C;
  voltage_map (VDDL, 1.08);
  voltage_map (VDDH, 3);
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
    cell_leakage_power : 2002.94;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 204.918;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 0;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 3800.97;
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
      capacitance : 0.00972882;
      rise_capacitance : 0.00970417;
      fall_capacitance : 0.00975347;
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
            "0.773086, 0.837999, 0.937779, 1.29564, 1.80142, 2.46541", \
            "0.779737, 0.844729, 0.944652, 1.30269, 1.8084, 2.47228", \
            "0.790371, 0.855449, 0.955541, 1.31398, 1.81972, 2.48346", \
            "0.810478, 0.87558, 0.97581, 1.33495, 1.84103, 2.50479", \
            "0.865951, 0.930367, 1.03013, 1.39072, 1.89903, 2.56405", \
            "0.945323, 1.00898, 1.10816, 1.47045, 1.98264, 2.65066" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.944693, 0.995523, 1.06771, 1.29017, 1.56396, 1.90565", \
            "0.95699, 1.00791, 1.08024, 1.303, 1.57693, 1.91867", \
            "0.977095, 1.02808, 1.1005, 1.3236, 1.59773, 1.93954", \
            "1.0201, 1.07104, 1.14347, 1.36687, 1.64129, 1.98321", \
            "1.1616, 1.21238, 1.28464, 1.50806, 1.78292, 2.12508", \
            "1.4165, 1.46721, 1.53934, 1.76258, 2.0377, 2.38021" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.964995, 0.460157, 0.603274, 1.18402, 2.06442, 3.24314", \
            "0.374716, 0.460207, 0.603295, 1.18404, 2.06461, 3.24335", \
            "0.374708, 0.460184, 0.603247, 1.18399, 2.06459, 3.24335", \
            "0.374718, 0.460249, 0.60329, 1.18398, 2.06457, 3.24334", \
            "0.37541, 0.46098, 0.60408, 1.18434, 2.06464, 3.24336", \
            "0.37977, 0.46502, 0.60746, 1.18585, 2.06511, 3.24348" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.15646, 0.472456, 0.55714, 0.88549, 1.38976, 2.08058", \
            "0.418618, 0.47249, 0.55708, 0.8853, 1.38961, 2.08048", \
            "0.4186, 0.47245, 0.55702, 0.88507, 1.3894, 2.08035", \
            "0.4186, 0.47245, 0.55696, 0.88477, 1.38908, 2.08016", \
            "0.41858, 0.4725, 0.55694, 0.88446, 1.38855, 2.07977", \
            "0.41855, 0.47252, 0.55713, 0.88456, 1.38829, 2.07944" \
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
            "-0.00166386, -0.00134554, -0.000932875, -0.000126547, 0.000249293, 0.000420689", \
            "-0.00169086, -0.00136837, -0.000948404, -0.000129322, 0.000248138, 0.000416294", \
            "-0.00169284, -0.00136566, -0.000937719, -9.97468e-5, 0.000282033, 0.000447489", \
            "-0.00182766, -0.00150259, -0.00107298, -0.000213289, 0.000181451, 0.000347879", \
            "-0.00202535, -0.00173304, -0.00133417, -0.000449588, 1.75117e-5, 0.000228328", \
            "-0.00245568, -0.00221181, -0.00186149, -0.000969132, -0.000384636, -7.42441e-5" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0420175, 0.0421197, 0.0422655, 0.0425675, 0.0426533, 0.0426362", \
            "0.0418379, 0.041943, 0.0420946, 0.0424102, 0.0425031, 0.0424876", \
            "0.0416534, 0.0417591, 0.0419135, 0.0422438, 0.0423466, 0.0423328", \
            "0.0413954, 0.041501, 0.0416574, 0.0420073, 0.0421282, 0.0421195", \
            "0.0409104, 0.0410126, 0.0411652, 0.0415309, 0.0416886, 0.041699", \
            "0.0405295, 0.0406287, 0.0407757, 0.0411386, 0.0413259, 0.0413671" \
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
            "3.14091e-13, 3.14217e-13, 3.14517e-13, 3.14868e-13, 3.15105e-13, 3.14661e-13", \
            "3.15489e-13, 3.15489e-13, 3.15489e-13, 3.15489e-13, 3.15489e-13, 3.15489e-13", \
            "3.16611e-13, 3.16611e-13, 3.16611e-13, 3.16611e-13, 3.16611e-13, 3.16611e-13", \
            "3.18504e-13, 3.18504e-13, 3.18504e-13, 3.18504e-13, 3.18504e-13, 3.18504e-13", \
            "3.24408e-13, 3.24408e-13, 3.24408e-13, 3.24408e-13, 3.24408e-13, 3.24408e-13", \
            "3.34284e-13, 3.34284e-13, 3.34284e-13, 3.34284e-13, 3.34284e-13, 3.34284e-13" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "3.14865e-13, 3.15462e-13, 3.15405e-13, 3.14325e-13, 3.14271e-13, 3.14991e-13", \
            "3.15489e-13, 3.15489e-13, 3.15489e-13, 3.15489e-13, 3.15489e-13, 3.15489e-13", \
            "3.16611e-13, 3.16611e-13, 3.16611e-13, 3.16611e-13, 3.16611e-13, 3.16611e-13", \
            "3.18504e-13, 3.18504e-13, 3.18504e-13, 3.18504e-13, 3.18504e-13, 3.18504e-13", \
            "3.24408e-13, 3.24408e-13, 3.24408e-13, 3.24408e-13, 3.24408e-13, 3.24408e-13", \
            "3.34284e-13, 3.34284e-13, 3.34284e-13, 3.34284e-13, 3.34284e-13, 3.34284e-13" \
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
    cell_leakage_power : 884.549;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 205.472;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 223.874;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 1220.01;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 119.743;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0229055;
      rise_capacitance : 0.0229036;
      fall_capacitance : 0.0229073;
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
            "0.57474, 0.616412, 0.684812, 0.960182, 1.3819, 1.94512", \
            "0.587303, 0.628979, 0.69737, 0.972771, 1.39453, 1.95778", \
            "0.606591, 0.648235, 0.716625, 0.992098, 1.41394, 1.97724", \
            "0.646397, 0.687997, 0.756377, 1.03192, 1.45382, 2.01719", \
            "0.778356, 0.819911, 0.888249, 1.16362, 1.58511, 2.14828", \
            "1.01724, 1.05871, 1.12695, 1.4016, 1.8219, 2.38421" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.877616, 0.898357, 0.928538, 1.02287, 1.13362, 1.26156", \
            "0.87764, 0.89841, 0.928623, 1.02303, 1.13382, 1.26179", \
            "0.883204, 0.903976, 0.93419, 1.02863, 1.13945, 1.26744", \
            "0.90066, 0.921363, 0.951527, 1.04592, 1.15677, 1.28478", \
            "0.945948, 0.966585, 0.996662, 1.09095, 1.20181, 1.32984", \
            "0.99542, 1.01602, 1.04605, 1.14031, 1.25117, 1.37921" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.367705, 0.446806, 0.583823, 1.1537, 2.02976, 3.20611", \
            "0.367544, 0.446813, 0.583726, 1.15369, 2.02975, 3.20611", \
            "0.367044, 0.446312, 0.583337, 1.15348, 2.02971, 3.20613", \
            "0.366125, 0.445441, 0.582679, 1.15318, 2.02967, 3.20617", \
            "0.36492, 0.44437, 0.58174, 1.15286, 2.02961, 3.20619", \
            "0.36388, 0.44345, 0.58111, 1.15266, 2.02962, 3.2062" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.192681, 0.212977, 0.24426, 0.35662, 0.51255, 0.71803", \
            "0.192884, 0.21314, 0.24444, 0.35672, 0.51258, 0.71811", \
            "0.19286, 0.21302, 0.24464, 0.35691, 0.51267, 0.71818", \
            "0.19315, 0.21343, 0.24475, 0.35698, 0.51278, 0.71819", \
            "0.19325, 0.21354, 0.24496, 0.35725, 0.51291, 0.71823", \
            "0.19349, 0.21371, 0.24527, 0.35741, 0.51295, 0.71837" \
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
            "-0.00800705, -0.00800536, -0.00800349, -0.00800055, -0.00799932, -0.00799874", \
            "-0.00836473, -0.00836388, -0.00836283, -0.00836081, -0.00835977, -0.00835925", \
            "-0.00859926, -0.00859899, -0.00859857, -0.00859757, -0.00859687, -0.00859644", \
            "-0.00870523, -0.00870522, -0.00870521, -0.00870504, -0.00870485, -0.00870468", \
            "-0.00843161, -0.0084316, -0.00843157, -0.00843152, -0.00843151, -0.00843149", \
            "-0.0075634, -0.00756337, -0.00756334, -0.00756334, -0.00756335, -0.00756337" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0231908, 0.0231921, 0.0231933, 0.0231952, 0.023196, 0.0231964", \
            "0.0228101, 0.0228108, 0.0228116, 0.0228128, 0.0228133, 0.0228135", \
            "0.0227355, 0.0227363, 0.0227371, 0.0227384, 0.0227391, 0.0227394", \
            "0.0227187, 0.0227192, 0.0227197, 0.0227208, 0.0227215, 0.0227217", \
            "0.0230109, 0.023011, 0.0230111, 0.0230114, 0.0230117, 0.0230119", \
            "0.0239057, 0.0239057, 0.0239057, 0.0239058, 0.023906, 0.0239061" \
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
            "0.24768, 0.247937, 0.248275, 0.249466, 0.251206, 0.252922", \
            "0.247346, 0.247601, 0.247939, 0.249139, 0.250891, 0.252616", \
            "0.246085, 0.246335, 0.24667, 0.247882, 0.249652, 0.251395", \
            "0.244423, 0.244666, 0.244996, 0.246202, 0.247978, 0.249736", \
            "0.246841, 0.247079, 0.247395, 0.24849, 0.250101, 0.25179", \
            "0.260516, 0.260739, 0.261015, 0.261825, 0.263007, 0.264396" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.207209, 0.206296, 0.205199, 0.202909, 0.201261, 0.200047", \
            "0.204913, 0.203998, 0.202894, 0.200592, 0.198949, 0.197746", \
            "0.202247, 0.201321, 0.200203, 0.197878, 0.196238, 0.195048", \
            "0.19938, 0.198432, 0.19729, 0.194931, 0.193292, 0.192114", \
            "0.196695, 0.195716, 0.194534, 0.192113, 0.190475, 0.189313", \
            "0.195367, 0.194363, 0.193146, 0.190669, 0.189038, 0.187901" \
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
    cell_leakage_power : 965.041;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 205.472;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 273.371;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 1220.01;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 231.229;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0193649;
      rise_capacitance : 0.0195066;
      fall_capacitance : 0.0192233;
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
            "2.35664, 2.54658, 2.82272, 3.68064, 4.77107, 6.10966", \
            "2.36923, 2.55904, 2.83502, 3.69269, 4.7831, 6.12166", \
            "2.38791, 2.57718, 2.85245, 3.70904, 4.79911, 6.13748", \
            "2.42504, 2.61324, 2.8871, 3.74146, 4.83077, 6.1687", \
            "2.54357, 2.73029, 3.00218, 3.85328, 4.94112, 6.27799", \
            "2.74859, 2.93429, 3.20481, 4.05339, 5.13925, 6.47425" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "3.43956, 3.49816, 3.58216, 3.83235, 4.10075, 4.38137", \
            "3.43614, 3.49477, 3.57885, 3.82915, 4.09759, 4.37821", \
            "3.43431, 3.49298, 3.57711, 3.8275, 4.09596, 4.37659", \
            "3.43804, 3.4967, 3.58082, 3.83124, 4.09971, 4.38033", \
            "3.45873, 3.51729, 3.60128, 3.85155, 4.11996, 4.40053", \
            "3.49506, 3.55355, 3.63749, 3.88759, 4.15588, 4.43641" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.45825, 1.62374, 1.88088, 2.8961, 4.41516, 6.45986", \
            "1.45751, 1.6229, 1.87999, 2.89536, 4.41459, 6.45953", \
            "1.45465, 1.61976, 1.87666, 2.89221, 4.41244, 6.45833", \
            "1.44905, 1.61354, 1.87006, 2.88591, 4.40814, 6.45599", \
            "1.44139, 1.60503, 1.86095, 2.8772, 4.40238, 6.453", \
            "1.43624, 1.5993, 1.85485, 2.87156, 4.39917, 6.45177" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.62854, 0.67226, 0.73699, 0.94666, 1.20598, 1.51504", \
            "0.62853, 0.67224, 0.73698, 0.94669, 1.20602, 1.51509", \
            "0.62844, 0.67233, 0.73694, 0.94671, 1.20606, 1.51513", \
            "0.62849, 0.6723, 0.73692, 0.94671, 1.20611, 1.51521", \
            "0.62854, 0.67227, 0.737, 0.94671, 1.20618, 1.51532", \
            "0.62845, 0.67233, 0.73696, 0.94678, 1.20622, 1.5154" \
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
            "-0.00792435, -0.00792338, -0.0079223, -0.00792067, -0.00792102, -0.00792283", \
            "-0.00825882, -0.00825829, -0.00825762, -0.00825643, -0.00825682, -0.0082586", \
            "-0.00848878, -0.00848864, -0.00848843, -0.008488, -0.00848868, -0.00849057", \
            "-0.00861732, -0.00861734, -0.00861735, -0.00861752, -0.00861856, -0.00862064", \
            "-0.00837312, -0.00837311, -0.00837311, -0.00837332, -0.00837449, -0.00837667", \
            "-0.00754111, -0.00754111, -0.00754111, -0.00754133, -0.00754251, -0.0075447" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0254012, 0.025402, 0.0254026, 0.0254038, 0.0254044, 0.0254047", \
            "0.0250427, 0.0250432, 0.0250436, 0.0250452, 0.0250457, 0.0250458", \
            "0.0249573, 0.0249569, 0.0249575, 0.0249586, 0.024959, 0.0249594", \
            "0.0249484, 0.0249488, 0.0249493, 0.0249504, 0.0249509, 0.0249512", \
            "0.0252285, 0.0252285, 0.0252286, 0.0252292, 0.0252294, 0.0252296", \
            "0.0261134, 0.0261134, 0.0261134, 0.0261135, 0.0261136, 0.0261138" \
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
            "0.391213, 0.394576, 0.398494, 0.406426, 0.412282, 0.417007", \
            "0.391027, 0.394384, 0.398299, 0.406228, 0.412081, 0.416812", \
            "0.390226, 0.393565, 0.397459, 0.405361, 0.411202, 0.41593", \
            "0.38875, 0.392053, 0.395902, 0.403732, 0.40954, 0.41425", \
            "0.386713, 0.389962, 0.393745, 0.401452, 0.407149, 0.411769", \
            "0.385606, 0.388816, 0.392551, 0.400126, 0.405613, 0.410005" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.334029, 0.333903, 0.333837, 0.334098, 0.334359, 0.33405", \
            "0.332835, 0.332715, 0.332655, 0.332919, 0.333177, 0.332859", \
            "0.331014, 0.330897, 0.33084, 0.331113, 0.331365, 0.331035", \
            "0.328443, 0.328326, 0.328269, 0.328542, 0.328782, 0.328437", \
            "0.324963, 0.324834, 0.324765, 0.325017, 0.32523, 0.324855", \
            "0.32313, 0.322995, 0.322917, 0.323148, 0.323334, 0.322941" \
          );
        }
      }
    }
  }
}
