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
    cell_leakage_power : 881.663;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 205.472;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 218.101;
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
      capacitance : 0.0219694;
      rise_capacitance : 0.0219669;
      fall_capacitance : 0.0219719;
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
            "0.616537, 0.655361, 0.717654, 0.966071, 1.34752, 1.85929", \
            "0.628992, 0.667808, 0.730112, 0.978544, 1.36004, 1.87182", \
            "0.647822, 0.686587, 0.748868, 0.997372, 1.37897, 1.89082", \
            "0.686818, 0.72551, 0.787753, 1.03636, 1.41807, 1.93001", \
            "0.817926, 0.856517, 0.918721, 1.16729, 1.54881, 2.06061", \
            "1.05686, 1.09538, 1.15751, 1.40574, 1.78645, 2.29756" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.871297, 0.891827, 0.921762, 1.01561, 1.12598, 1.25361", \
            "0.872574, 0.893134, 0.923097, 1.01701, 1.12742, 1.25507", \
            "0.879318, 0.899858, 0.929816, 1.02374, 1.13418, 1.26186", \
            "0.897655, 0.918156, 0.94807, 1.04197, 1.15242, 1.28012", \
            "0.943667, 0.964084, 0.993913, 1.08772, 1.19817, 1.32588", \
            "0.993628, 1.01401, 1.04379, 1.13751, 1.24797, 1.37571" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.359435, 0.429549, 0.551388, 1.06253, 1.85462, 2.92505", \
            "0.359121, 0.429602, 0.551347, 1.06243, 1.85461, 2.92505", \
            "0.358579, 0.428871, 0.550792, 1.06215, 1.85452, 2.92506", \
            "0.357365, 0.427733, 0.549688, 1.0616, 1.85437, 2.92506", \
            "0.3557, 0.42633, 0.54859, 1.06098, 1.85425, 2.92506", \
            "0.35445, 0.42517, 0.54755, 1.0606, 1.85418, 2.92506" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.192572, 0.212644, 0.24381, 0.35576, 0.51145, 0.7171", \
            "0.192458, 0.21254, 0.244, 0.35588, 0.51156, 0.71715", \
            "0.19282, 0.21294, 0.24405, 0.35598, 0.51167, 0.71714", \
            "0.19272, 0.21291, 0.24426, 0.35616, 0.51175, 0.71723", \
            "0.19294, 0.21303, 0.24448, 0.35628, 0.5118, 0.71731", \
            "0.19334, 0.21346, 0.24467, 0.35647, 0.51194, 0.71735" \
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
            "-0.00800511, -0.00800349, -0.00800172, -0.00799893, -0.00799775, -0.00799719", \
            "-0.00836272, -0.00836191, -0.00836091, -0.00835899, -0.00835799, -0.00835749", \
            "-0.00859738, -0.00859713, -0.00859675, -0.0085958, -0.00859514, -0.00859473", \
            "-0.00870369, -0.00870369, -0.00870366, -0.00870353, -0.00870334, -0.00870318", \
            "-0.00843041, -0.00843039, -0.00843035, -0.00843032, -0.0084303, -0.00843029", \
            "-0.00756241, -0.00756241, -0.0075624, -0.00756239, -0.0075624, -0.00756241" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0231908, 0.0231921, 0.0231934, 0.0231952, 0.0231961, 0.0231965", \
            "0.0228104, 0.022811, 0.0228118, 0.0228131, 0.0228136, 0.0228138", \
            "0.0227357, 0.0227365, 0.0227372, 0.0227385, 0.0227392, 0.0227395", \
            "0.0227186, 0.022719, 0.0227195, 0.0227206, 0.0227212, 0.0227215", \
            "0.0230104, 0.0230105, 0.0230106, 0.023011, 0.0230112, 0.0230114", \
            "0.0239052, 0.0239052, 0.0239052, 0.0239053, 0.0239053, 0.0239054" \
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
            "0.260561, 0.260545, 0.260506, 0.260617, 0.261496, 0.26272", \
            "0.260193, 0.260176, 0.260137, 0.26026, 0.261151, 0.262384", \
            "0.25879, 0.258769, 0.25873, 0.258871, 0.259792, 0.261046", \
            "0.256849, 0.256825, 0.256786, 0.256945, 0.257893, 0.259174", \
            "0.258669, 0.258645, 0.258603, 0.25872, 0.259557, 0.260781", \
            "0.271348, 0.271323, 0.271269, 0.271221, 0.271734, 0.272691" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.204865, 0.203884, 0.202716, 0.200348, 0.198676, 0.197431", \
            "0.20287, 0.201887, 0.200713, 0.198336, 0.196666, 0.195431", \
            "0.200477, 0.199484, 0.198299, 0.1959, 0.194232, 0.193008", \
            "0.197834, 0.196822, 0.195614, 0.193179, 0.19151, 0.190297", \
            "0.195324, 0.194282, 0.193035, 0.190535, 0.188862, 0.187664", \
            "0.194103, 0.193039, 0.191759, 0.189196, 0.187525, 0.18635" \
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
    cell_leakage_power : 1205.83;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 205.472;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 534.309;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 1220.01;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 451.878;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0317682;
      rise_capacitance : 0.0318569;
      fall_capacitance : 0.0316796;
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
            "1.2646, 1.28893, 1.32686, 1.46606, 1.67161, 1.94752", \
            "1.27794, 1.30227, 1.3402, 1.4794, 1.68495, 1.96087", \
            "1.29879, 1.32311, 1.36104, 1.50024, 1.70579, 1.98171", \
            "1.33972, 1.36404, 1.40197, 1.54115, 1.74671, 2.02264", \
            "1.46329, 1.48762, 1.52553, 1.66472, 1.87032, 2.14634", \
            "1.67451, 1.69881, 1.73671, 1.87596, 2.08179, 2.35816" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.32738, 1.34445, 1.37032, 1.45388, 1.54941, 1.65121", \
            "1.33571, 1.35281, 1.37869, 1.4623, 1.55787, 1.65969", \
            "1.35017, 1.36733, 1.39319, 1.47685, 1.57243, 1.67429", \
            "1.3801, 1.3972, 1.42309, 1.50677, 1.6024, 1.70429", \
            "1.45285, 1.46999, 1.49588, 1.57956, 1.67521, 1.77713", \
            "1.5334, 1.55055, 1.57641, 1.66009, 1.7557, 1.85763" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.33339, 0.37251, 0.43904, 0.71485, 1.14317, 1.72709", \
            "0.33328, 0.37259, 0.43903, 0.71481, 1.14319, 1.72708", \
            "0.33325, 0.37259, 0.43903, 0.71479, 1.14317, 1.72707", \
            "0.33334, 0.37258, 0.43906, 0.71482, 1.14315, 1.72706", \
            "0.33315, 0.37227, 0.43878, 0.71469, 1.14303, 1.727", \
            "0.33234, 0.37151, 0.43805, 0.71408, 1.14253, 1.72665" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.25884, 0.27375, 0.29688, 0.37472, 0.47102, 0.5846", \
            "0.25906, 0.27399, 0.2971, 0.37493, 0.47124, 0.58479", \
            "0.25923, 0.27424, 0.29727, 0.37519, 0.47142, 0.58502", \
            "0.25973, 0.2746, 0.29777, 0.3756, 0.47184, 0.58533", \
            "0.25989, 0.27518, 0.29813, 0.37608, 0.47235, 0.58579", \
            "0.26021, 0.27534, 0.29827, 0.37622, 0.47249, 0.58597" \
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
            "-0.00774175, -0.00774085, -0.00773963, -0.00773699, -0.0077355, -0.00773472", \
            "-0.0080254, -0.00802501, -0.00802442, -0.00802293, -0.00802188, -0.00802124", \
            "-0.00828799, -0.0082879, -0.00828774, -0.00828721, -0.00828669, -0.00828628", \
            "-0.00852693, -0.00852687, -0.00852678, -0.00852663, -0.00852649, -0.00852636", \
            "-0.00851284, -0.00851283, -0.00851282, -0.0085128, -0.0085128, -0.00851281", \
            "-0.00791363, -0.00791362, -0.00791362, -0.00791361, -0.00791361, -0.00791363" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0398112, 0.0398124, 0.0398138, 0.0398162, 0.0398175, 0.0398181", \
            "0.0394964, 0.0394971, 0.0394981, 0.0394998, 0.0395008, 0.0395014", \
            "0.0393119, 0.0393124, 0.0393131, 0.0393144, 0.0393152, 0.0393157", \
            "0.0391955, 0.0391957, 0.0391955, 0.0391969, 0.0391976, 0.0391981", \
            "0.0393346, 0.0393347, 0.0393347, 0.039335, 0.0393352, 0.0393354", \
            "0.0400298, 0.0400298, 0.0400298, 0.0400298, 0.0400299, 0.04003" \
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
            "0.836889, 0.835815, 0.834273, 0.829596, 0.824427, 0.819114", \
            "0.837069, 0.835992, 0.83445, 0.82977, 0.824601, 0.819291", \
            "0.837021, 0.835944, 0.834399, 0.829713, 0.824544, 0.819234", \
            "0.836559, 0.835479, 0.833931, 0.829233, 0.824058, 0.818751", \
            "0.835176, 0.834096, 0.832548, 0.827859, 0.822708, 0.817455", \
            "0.83513, 0.834065, 0.832535, 0.827936, 0.822941, 0.817916" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.34868, 1.34624, 1.34267, 1.33207, 1.3209, 1.31007", \
            "1.34732, 1.34487, 1.34131, 1.3307, 1.31953, 1.30869", \
            "1.3454, 1.34296, 1.33939, 1.32877, 1.31757, 1.30672", \
            "1.34268, 1.34022, 1.33664, 1.32599, 1.31476, 1.30388", \
            "1.33904, 1.33656, 1.33295, 1.32221, 1.31092, 1.3", \
            "1.33677, 1.33428, 1.33066, 1.31989, 1.30854, 1.2976" \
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
    cell_leakage_power : 884.903;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 205.472;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 218.101;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 1220.01;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 126.223;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0300779;
      rise_capacitance : 0.0300846;
      fall_capacitance : 0.0300712;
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
            "0.638079, 0.678265, 0.742699, 0.995938, 1.37603, 1.88744", \
            "0.65043, 0.690614, 0.755036, 1.00829, 1.38841, 1.89985", \
            "0.669806, 0.709948, 0.774342, 1.02756, 1.40774, 1.91923", \
            "0.709239, 0.749283, 0.813603, 1.06674, 1.44696, 1.95852", \
            "0.838836, 0.87874, 0.942936, 1.19578, 1.57572, 2.08713", \
            "1.07472, 1.11451, 1.17856, 1.43084, 1.8099, 2.32058" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.833905, 0.854547, 0.884915, 0.981314, 1.0955, 1.22698", \
            "0.838846, 0.85949, 0.889871, 0.986321, 1.10052, 1.23203", \
            "0.84981, 0.870448, 0.900826, 0.997293, 1.11152, 1.24304", \
            "0.874999, 0.895616, 0.925976, 1.02243, 1.13668, 1.26822", \
            "0.935457, 0.95603, 0.98634, 1.08273, 1.197, 1.32856", \
            "1.00213, 1.02267, 1.05295, 1.14932, 1.2636, 1.39518" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.389392, 0.460522, 0.581667, 1.09037, 1.88169, 2.94938", \
            "0.389217, 0.460554, 0.581688, 1.09031, 1.88166, 2.94939", \
            "0.388836, 0.460036, 0.58125, 1.09007, 1.88154, 2.94933", \
            "0.387734, 0.458973, 0.580157, 1.08943, 1.88124, 2.94921", \
            "0.38597, 0.45729, 0.57872, 1.08854, 1.88083, 2.94904", \
            "0.38466, 0.45611, 0.57763, 1.08798, 1.88063, 2.94896" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.206827, 0.227496, 0.259911, 0.375312, 0.53394, 0.74062", \
            "0.206961, 0.227729, 0.259723, 0.37536, 0.53397, 0.74062", \
            "0.207067, 0.22785, 0.25985, 0.37548, 0.53403, 0.74066", \
            "0.20727, 0.228, 0.26024, 0.37561, 0.53415, 0.74071", \
            "0.20729, 0.22801, 0.26053, 0.3758, 0.5342, 0.74081", \
            "0.20753, 0.22837, 0.26047, 0.37593, 0.5343, 0.74082" \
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
            "-0.00808625, -0.00808438, -0.00808229, -0.0080788, -0.00807723, -0.00807645", \
            "-0.00851841, -0.00851745, -0.00851625, -0.00851378, -0.00851244, -0.00851171", \
            "-0.0088449, -0.00884459, -0.00884412, -0.00884287, -0.00884196, -0.00884139", \
            "-0.00905998, -0.00905993, -0.00905986, -0.00905959, -0.00905928, -0.00905901", \
            "-0.0089032, -0.00890318, -0.00890317, -0.00890316, -0.00890317, -0.00890317", \
            "-0.00813111, -0.00813111, -0.0081311, -0.00813111, -0.00813113, -0.00813115" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.027715, 0.0277166, 0.0277183, 0.0277208, 0.0277219, 0.0277225", \
            "0.0272894, 0.0272906, 0.0272917, 0.0272938, 0.0272947, 0.0272951", \
            "0.0270418, 0.0270425, 0.0270434, 0.0270451, 0.0270459, 0.0270463", \
            "0.0269733, 0.0269739, 0.0269745, 0.0269759, 0.0269767, 0.0269771", \
            "0.0271365, 0.0271365, 0.0271366, 0.027137, 0.0271373, 0.0271375", \
            "0.0279133, 0.0279133, 0.0279133, 0.0279133, 0.0279134, 0.0279135" \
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
            "0.275253, 0.275835, 0.276753, 0.279348, 0.281766, 0.283854", \
            "0.274837, 0.275418, 0.276336, 0.278934, 0.281364, 0.283461", \
            "0.273677, 0.274254, 0.275163, 0.277758, 0.280197, 0.282303", \
            "0.271658, 0.272226, 0.273123, 0.275685, 0.278106, 0.280218", \
            "0.272175, 0.272736, 0.273615, 0.276054, 0.278307, 0.280326", \
            "0.283089, 0.283641, 0.284487, 0.286695, 0.288564, 0.29028" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.203528, 0.202602, 0.201418, 0.198671, 0.196581, 0.195042", \
            "0.202405, 0.201474, 0.200283, 0.197526, 0.195442, 0.193914", \
            "0.200984, 0.200044, 0.198841, 0.196068, 0.193992, 0.192476", \
            "0.199233, 0.198278, 0.197057, 0.194262, 0.192193, 0.190692", \
            "0.197477, 0.196499, 0.195248, 0.192414, 0.190355, 0.188874", \
            "0.196781, 0.195785, 0.194511, 0.191637, 0.18959, 0.188133" \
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
    cell_leakage_power : 1696.68;
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDDL;
      value : 1425.48;
    }
    leakage_power () {
      when : "!A & EN";
      related_pg_pin : VDDH;
      value : 297.618;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDDL;
      value : 2440.02;
    }
    leakage_power () {
      when : "A & EN";
      related_pg_pin : VDDH;
      value : 323.223;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDDL;
      value : 410.944;
    }
    leakage_power () {
      when : "!A & !EN";
      related_pg_pin : VDDH;
      value : 221.206;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDDL;
      value : 1425.48;
    }
    leakage_power () {
      when : "A & !EN";
      related_pg_pin : VDDH;
      value : 242.732;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
      capacitance : 0.0231157;
      rise_capacitance : 0.0232651;
      fall_capacitance : 0.0229662;
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
      capacitance : 0.0230374;
      rise_capacitance : 0.0232273;
      fall_capacitance : 0.0228475;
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
            "3.64869, 3.85244, 4.1569, 5.11029, 6.25571, 7.6458", \
            "3.65755, 3.8613, 4.16576, 5.11913, 6.26458, 7.65467", \
            "3.6741, 3.87784, 4.18229, 5.13567, 6.28112, 7.67121", \
            "3.70887, 3.9126, 4.21706, 5.17043, 6.31592, 7.70605", \
            "3.81608, 4.01981, 4.32426, 5.27766, 6.42319, 7.81334", \
            "3.99748, 4.20122, 4.50567, 5.45907, 6.6046, 7.99461" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "4.40623, 4.46316, 4.54647, 4.80147, 5.0805, 5.37358", \
            "4.41615, 4.47308, 4.55639, 4.81138, 5.09044, 5.38353", \
            "4.43232, 4.48927, 4.57256, 4.82756, 5.1066, 5.39972", \
            "4.46328, 4.52022, 4.6035, 4.85849, 5.13751, 5.43062", \
            "4.53227, 4.5892, 4.67246, 4.92744, 5.20644, 5.49952", \
            "4.60515, 4.66208, 4.74535, 5.00031, 5.27931, 5.57238" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.86569, 2.05593, 2.34717, 3.41607, 4.93556, 6.94171", \
            "1.86569, 2.05593, 2.34718, 3.41615, 4.93573, 6.9417", \
            "1.86568, 2.0559, 2.34714, 3.41608, 4.9357, 6.94174", \
            "1.8656, 2.05582, 2.34708, 3.41598, 4.93558, 6.94171", \
            "1.86546, 2.05568, 2.34694, 3.41581, 4.93539, 6.94157", \
            "1.86536, 2.05558, 2.34682, 3.41568, 4.93527, 6.94159" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.69459, 0.7375, 0.80181, 1.01338, 1.27543, 1.58677", \
            "0.69461, 0.73748, 0.80179, 1.01336, 1.27544, 1.5868", \
            "0.69462, 0.7375, 0.80178, 1.01338, 1.27545, 1.58684", \
            "0.69462, 0.73745, 0.80174, 1.01336, 1.27543, 1.58686", \
            "0.69462, 0.73749, 0.80178, 1.01337, 1.27546, 1.58687", \
            "0.69461, 0.7375, 0.80178, 1.01339, 1.27546, 1.58687" \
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
            "3.73031, 3.93406, 4.23853, 5.19194, 6.33725, 7.72717", \
            "3.74399, 3.94774, 4.25221, 5.20557, 6.35084, 7.74078", \
            "3.76529, 3.96905, 4.27351, 5.22686, 6.37215, 7.76212", \
            "3.8075, 4.01126, 4.31572, 5.26908, 6.41438, 7.80438", \
            "3.93279, 4.13654, 4.441, 5.39435, 6.53971, 7.92974", \
            "4.12815, 4.33189, 4.63635, 5.5897, 6.73507, 8.12505" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "5.41768, 5.47517, 5.55922, 5.81618, 6.09717, 6.39234", \
            "5.42151, 5.47903, 5.56312, 5.82013, 6.10108, 6.39632", \
            "5.43039, 5.48797, 5.57208, 5.8292, 6.11019, 6.40542", \
            "5.44982, 5.50737, 5.59156, 5.84885, 6.12989, 6.42514", \
            "5.49195, 5.54952, 5.63366, 5.89089, 6.17195, 6.4672", \
            "5.53745, 5.59498, 5.67912, 5.93632, 6.21739, 6.51261" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.86613, 2.05635, 2.34755, 3.41661, 4.93631, 6.94241", \
            "1.86613, 2.05633, 2.34758, 3.41652, 4.93622, 6.9423", \
            "1.8661, 2.05631, 2.34754, 3.41649, 4.93619, 6.94228", \
            "1.86602, 2.05624, 2.34748, 3.41643, 4.93611, 6.94223", \
            "1.86592, 2.05614, 2.34737, 3.41631, 4.93598, 6.94208", \
            "1.86585, 2.05607, 2.34732, 3.41624, 4.9359, 6.94204" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.71347, 0.75649, 0.821, 1.0336, 1.2968, 1.60943", \
            "0.71349, 0.75652, 0.82107, 1.0336, 1.29675, 1.60944", \
            "0.7135, 0.75649, 0.82104, 1.03362, 1.29676, 1.60946", \
            "0.71346, 0.75649, 0.82101, 1.03359, 1.29678, 1.60945", \
            "0.71349, 0.75652, 0.82108, 1.03361, 1.29676, 1.60948", \
            "0.71343, 0.75651, 0.82106, 1.03359, 1.29679, 1.60947" \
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
            "-0.00736267, -0.00736216, -0.00736157, -0.00736055, -0.00736023, -0.00736018", \
            "-0.00757695, -0.00757674, -0.00757649, -0.00757601, -0.0075759, -0.00757595", \
            "-0.00774564, -0.00774556, -0.00774543, -0.00774516, -0.00774513, -0.0077452", \
            "-0.00785834, -0.00785831, -0.00785829, -0.00785825, -0.00785836, -0.00785853", \
            "-0.00766204, -0.00766203, -0.00766201, -0.00766203, -0.00766219, -0.00766241", \
            "-0.00691983, -0.00691982, -0.00691982, -0.00691984, -0.00692, -0.00692025" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0308347, 0.0308352, 0.0308357, 0.0308367, 0.0308371, 0.0308375", \
            "0.0306053, 0.0306055, 0.0306056, 0.0306061, 0.0306063, 0.0306064", \
            "0.0305114, 0.0305114, 0.0305115, 0.0305118, 0.0305119, 0.030512", \
            "0.0305146, 0.0305148, 0.030515, 0.0305152, 0.0305153, 0.0305154", \
            "0.0307302, 0.0307302, 0.0307304, 0.0307304, 0.0307305, 0.0307306", \
            "0.0314835, 0.0314835, 0.0314835, 0.0314835, 0.0314836, 0.0314836" \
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
            "0.502427, 0.505649, 0.509654, 0.517829, 0.52325, 0.527528", \
            "0.502445, 0.505664, 0.509666, 0.517844, 0.523265, 0.527537", \
            "0.502397, 0.505616, 0.509621, 0.517799, 0.523223, 0.527498", \
            "0.502292, 0.505508, 0.509513, 0.517697, 0.523124, 0.527408", \
            "0.502109, 0.505328, 0.509333, 0.51752, 0.522956, 0.527246", \
            "0.50204, 0.505259, 0.509264, 0.517454, 0.522893, 0.527168" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.412548, 0.412527, 0.412557, 0.412938, 0.413478, 0.413628", \
            "0.412593, 0.412572, 0.412596, 0.412977, 0.413517, 0.413664", \
            "0.412515, 0.412491, 0.412518, 0.412896, 0.413433, 0.41358", \
            "0.412269, 0.412245, 0.412269, 0.412644, 0.413181, 0.413325", \
            "0.411891, 0.411864, 0.411888, 0.412257, 0.412788, 0.412926", \
            "0.411603, 0.411579, 0.4116, 0.411969, 0.412497, 0.412629" \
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
            "-0.00744343, -0.00744255, -0.00744153, -0.00743966, -0.00743889, -0.00743859", \
            "-0.00768994, -0.00768946, -0.00768883, -0.00768741, -0.00768667, -0.00768634", \
            "-0.00783676, -0.00783652, -0.00783616, -0.00783525, -0.0078347, -0.00783441", \
            "-0.00789273, -0.00789279, -0.00789282, -0.00789276, -0.0078927, -0.00789267", \
            "-0.00760588, -0.00760588, -0.00760588, -0.00760591, -0.00760608, -0.00760627", \
            "-0.0067891, -0.0067891, -0.0067891, -0.00678915, -0.00678934, -0.00678958" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0273857, 0.0273862, 0.0273869, 0.0273881, 0.0273886, 0.0273889", \
            "0.0271083, 0.0271088, 0.0271094, 0.0271105, 0.0271112, 0.0271115", \
            "0.0270532, 0.0270538, 0.0270546, 0.027056, 0.0270567, 0.0270572", \
            "0.0271242, 0.0271245, 0.0271253, 0.0271267, 0.0271277, 0.0271281", \
            "0.0274123, 0.0274124, 0.0274127, 0.0274134, 0.0274139, 0.0274143", \
            "0.0282584, 0.0282584, 0.0282584, 0.0282586, 0.0282589, 0.0282592" \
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
            "0.503267, 0.506483, 0.510485, 0.518666, 0.524066, 0.528317", \
            "0.503288, 0.506504, 0.510506, 0.518675, 0.524072, 0.52832", \
            "0.503225, 0.506441, 0.510446, 0.518615, 0.524015, 0.528269", \
            "0.503156, 0.506372, 0.510374, 0.518546, 0.523946, 0.528206", \
            "0.503024, 0.50624, 0.510242, 0.518414, 0.523823, 0.528086", \
            "0.502958, 0.506174, 0.510179, 0.518351, 0.52376, 0.528023" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.496111, 0.496072, 0.496072, 0.496363, 0.496915, 0.497296", \
            "0.495511, 0.495472, 0.495472, 0.495769, 0.496315, 0.496699", \
            "0.494692, 0.494656, 0.494662, 0.494965, 0.495517, 0.495901", \
            "0.493453, 0.49342, 0.493432, 0.493756, 0.494311, 0.494695", \
            "0.49135, 0.491314, 0.491323, 0.491641, 0.492202, 0.492577", \
            "0.489541, 0.489505, 0.489511, 0.489826, 0.490384, 0.490753" \
          );
        }
      }
    }
  }
}
