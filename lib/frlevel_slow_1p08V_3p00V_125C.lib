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
      capacitance : 0.00972853;
      rise_capacitance : 0.00971467;
      fall_capacitance : 0.0097424;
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
            "0.773069, 0.837973, 0.937737, 1.29548, 1.80124, 2.46524", \
            "0.77945, 0.844438, 0.94431, 1.3023, 1.808, 2.47188", \
            "0.790079, 0.855155, 0.955262, 1.31364, 1.81935, 2.48311", \
            "0.810392, 0.875473, 0.975676, 1.33475, 1.84082, 2.50458", \
            "0.865971, 0.930369, 1.03011, 1.39067, 1.89895, 2.56397", \
            "0.945382, 1.00902, 1.10819, 1.47046, 1.98261, 2.65062" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.944297, 0.995126, 1.06735, 1.28984, 1.56359, 1.90527", \
            "0.953622, 1.00459, 1.07691, 1.29966, 1.57359, 1.91528", \
            "0.975892, 1.02687, 1.09933, 1.32245, 1.59656, 1.93833", \
            "1.019, 1.06994, 1.1424, 1.36583, 1.64024, 1.98214", \
            "1.1612, 1.21198, 1.28427, 1.50772, 1.78254, 2.12471", \
            "1.41629, 1.46698, 1.53915, 1.76242, 2.03752, 2.38003" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.964953, 0.46069, 0.60365, 1.18415, 2.06458, 3.24333", \
            "0.374891, 0.46063, 0.603572, 1.18412, 2.06463, 3.24335", \
            "0.374959, 0.460663, 0.603566, 1.18412, 2.06464, 3.24338", \
            "0.375108, 0.460725, 0.60362, 1.18411, 2.06462, 3.24335", \
            "0.37593, 0.46137, 0.60437, 1.18439, 2.06463, 3.24338", \
            "0.38039, 0.46525, 0.60762, 1.18599, 2.06519, 3.24352" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.15633, 0.473026, 0.5576, 0.88577, 1.38985, 2.08053", \
            "0.419029, 0.47287, 0.55725, 0.88553, 1.38983, 2.08061", \
            "0.41922, 0.47301, 0.55753, 0.88539, 1.38958, 2.08045", \
            "0.41924, 0.47299, 0.55746, 0.88507, 1.38926, 2.08028", \
            "0.41887, 0.47288, 0.55734, 0.88478, 1.38873, 2.07979", \
            "0.41916, 0.4731, 0.55763, 0.88488, 1.3885, 2.07955" \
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
            "-0.00124215, -0.000935013, -0.000519775, 0.000270677, 0.000653321, 0.000814889", \
            "-0.00166974, -0.00134681, -0.000927982, -0.000110746, 0.000266498, 0.000434654", \
            "-0.00172178, -0.00139628, -0.000969125, -0.000134739, 0.000245529, 0.000410769", \
            "-0.00174744, -0.00142321, -0.000993967, -0.000135637, 0.000258887, 0.000425639", \
            "-0.00203268, -0.00174035, -0.00134124, -0.000456932, 1.01677e-5, 0.000220768", \
            "-0.00245434, -0.00221061, -0.00186038, -0.000968268, -0.000383772, -7.42441e-5" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0416975, 0.0418026, 0.0419531, 0.0422588, 0.0423577, 0.0423422", \
            "0.0418763, 0.0419806, 0.0421313, 0.0424429, 0.0425348, 0.0425187", \
            "0.0416234, 0.0417295, 0.0418842, 0.0422144, 0.0423175, 0.0423036", \
            "0.0413915, 0.041496, 0.0416511, 0.0419984, 0.0421183, 0.0421091", \
            "0.0409047, 0.0410066, 0.041159, 0.0415237, 0.0416812, 0.0416915", \
            "0.0405261, 0.0406254, 0.0407726, 0.0411347, 0.041322, 0.041363" \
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
            "1.5549e-13, 1.55268e-13, 1.57014e-13, 1.56013e-13, 1.56204e-13, 1.56069e-13", \
            "1.573e-13, 1.57361e-13, 1.57213e-13, 1.57325e-13, 1.5759e-13, 1.57269e-13", \
            "1.57672e-13, 1.57672e-13, 1.57672e-13, 1.57672e-13, 1.57672e-13, 1.57672e-13", \
            "1.58803e-13, 1.58803e-13, 1.58803e-13, 1.58803e-13, 1.58803e-13, 1.58803e-13", \
            "1.61734e-13, 1.61734e-13, 1.61734e-13, 1.61734e-13, 1.61734e-13, 1.61734e-13", \
            "1.66687e-13, 1.66687e-13, 1.66687e-13, 1.66687e-13, 1.66687e-13, 1.66687e-13" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.56275e-13, 1.54865e-13, 1.55911e-13, 1.55379e-13, 1.56839e-13, 1.56582e-13", \
            "1.57274e-13, 1.56936e-13, 1.56876e-13, 1.57141e-13, 1.57153e-13, 1.57141e-13", \
            "1.57672e-13, 1.57672e-13, 1.57672e-13, 1.57672e-13, 1.57672e-13, 1.57672e-13", \
            "1.58803e-13, 1.58803e-13, 1.58803e-13, 1.58803e-13, 1.58803e-13, 1.58803e-13", \
            "1.61734e-13, 1.61734e-13, 1.61734e-13, 1.61734e-13, 1.61734e-13, 1.61734e-13", \
            "1.66687e-13, 1.66687e-13, 1.66687e-13, 1.66687e-13, 1.66687e-13, 1.66687e-13" \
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
    cell_leakage_power : 874.458;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 205.472;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 205.801;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 1220.01;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 117.633;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0209316;
      rise_capacitance : 0.0209292;
      fall_capacitance : 0.020934;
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
            "0.655747, 0.694728, 0.75672, 1.00363, 1.38378, 1.89467", \
            "0.667256, 0.706241, 0.768253, 1.01515, 1.39533, 1.90626", \
            "0.686989, 0.725941, 0.787928, 1.03488, 1.41515, 1.92614", \
            "0.725859, 0.764729, 0.826684, 1.07374, 1.45415, 1.96525", \
            "0.856141, 0.894905, 0.956812, 1.20392, 1.58423, 2.09523", \
            "1.09382, 1.13248, 1.19432, 1.44129, 1.82098, 2.33133" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.882082, 0.903148, 0.933909, 1.02997, 1.14247, 1.27176", \
            "0.883294, 0.904365, 0.935053, 1.03122, 1.14377, 1.27308", \
            "0.891534, 0.912645, 0.943253, 1.03946, 1.15204, 1.28137", \
            "0.911004, 0.932076, 0.962737, 1.05893, 1.1715, 1.30086", \
            "0.957233, 0.978219, 1.00883, 1.10491, 1.21747, 1.34685", \
            "1.00734, 1.02828, 1.0589, 1.1549, 1.26744, 1.39683" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.366617, 0.436798, 0.557607, 1.06597, 1.85559, 2.92538", \
            "0.366897, 0.436104, 0.557111, 1.06576, 1.85549, 2.92542", \
            "0.36602, 0.436151, 0.557177, 1.06564, 1.85551, 2.92538", \
            "0.364909, 0.434717, 0.55606, 1.06493, 1.85532, 2.92542", \
            "0.36283, 0.43338, 0.5548, 1.06432, 1.85517, 2.92541", \
            "0.36194, 0.43204, 0.55352, 1.06391, 1.85509, 2.92539" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.201237, 0.22086, 0.25275, 0.36546, 0.52162, 0.72657", \
            "0.20139, 0.2203, 0.253, 0.3653, 0.5216, 0.72655", \
            "0.20116, 0.22112, 0.25295, 0.36531, 0.52146, 0.72673", \
            "0.20059, 0.22173, 0.25262, 0.36562, 0.52128, 0.72684", \
            "0.20035, 0.22203, 0.25283, 0.36593, 0.52146, 0.72689", \
            "0.2007, 0.22231, 0.25324, 0.36625, 0.52182, 0.72692" \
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
            "-0.00795742, -0.00795562, -0.00795332, -0.00794924, -0.00794751, -0.00794668", \
            "-0.00840464, -0.0084042, -0.00840326, -0.00840073, -0.00839938, -0.00839871", \
            "-0.00865448, -0.00865435, -0.008654, -0.00865257, -0.00865151, -0.00865094", \
            "-0.0086749, -0.00867505, -0.00867525, -0.00867553, -0.00867547, -0.0086753", \
            "-0.00842949, -0.00842932, -0.00842918, -0.00842907, -0.00842897, -0.00842884", \
            "-0.00756181, -0.00756176, -0.00756164, -0.00756152, -0.00756155, -0.00756153" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0228183, 0.0228212, 0.0228215, 0.0228228, 0.0228234, 0.0228237", \
            "0.0227916, 0.0227912, 0.0227922, 0.0227935, 0.0227942, 0.0227944", \
            "0.0226177, 0.0226179, 0.022619, 0.02262, 0.0226206, 0.0226209", \
            "0.022765, 0.0227631, 0.022764, 0.022765, 0.0227655, 0.0227658", \
            "0.0230144, 0.0230149, 0.0230149, 0.023015, 0.0230153, 0.0230154", \
            "0.0239112, 0.0239125, 0.0239121, 0.0239124, 0.0239125, 0.0239125" \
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
            "0.257429, 0.25723, 0.25693, 0.25633, 0.25666, 0.257557", \
            "0.257004, 0.256801, 0.256501, 0.25591, 0.256252, 0.257158", \
            "0.256081, 0.255874, 0.255571, 0.254998, 0.255361, 0.256288", \
            "0.254107, 0.253896, 0.253594, 0.253051, 0.253453, 0.25441", \
            "0.255302, 0.255094, 0.2548, 0.254248, 0.254575, 0.255487", \
            "0.266312, 0.266109, 0.265812, 0.265161, 0.265233, 0.265905" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.203259, 0.202172, 0.200861, 0.198188, 0.196354, 0.195016", \
            "0.201275, 0.200191, 0.198877, 0.196193, 0.194362, 0.193033", \
            "0.199213, 0.198107, 0.196786, 0.194084, 0.192255, 0.190934", \
            "0.196754, 0.195644, 0.194301, 0.191571, 0.189743, 0.188435", \
            "0.194381, 0.193233, 0.191856, 0.189062, 0.187231, 0.185936", \
            "0.193206, 0.192052, 0.190637, 0.187782, 0.185951, 0.184678" \
          );
        }
      }
    }
  }
}
