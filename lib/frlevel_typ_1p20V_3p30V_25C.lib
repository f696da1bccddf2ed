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
    cell_leakage_power : 103.531;
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDL;
      value : 80.3548;
    }
    leakage_power () {
      when : "!A";
      related_pg_pin : VDDH;
      value : 2.56285;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDL;
      value : 122.802;
    }
    leakage_power () {
      when : "A";
      related_pg_pin : VDDH;
      value : 1.34168;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0219353;
      rise_capacitance : 0.0219108;
      fall_capacitance : 0.0219599;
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
            "0.290599, 0.314789, 0.354969, 0.516568, 0.762485, 1.08953", \
            "0.302298, 0.32646, 0.366639, 0.528274, 0.774213, 1.10128", \
            "0.32143, 0.345593, 0.385755, 0.547372, 0.793332, 1.12041", \
            "0.362032, 0.386197, 0.426333, 0.58781, 0.833604, 1.16065", \
            "0.494968, 0.519038, 0.55899, 0.71954, 0.964245, 1.29074", \
            "0.728544, 0.752105, 0.791254, 0.949381, 1.19166, 1.51638" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.441934, 0.455203, 0.474529, 0.535263, 0.606799, 0.689202", \
            "0.445612, 0.458815, 0.478146, 0.538873, 0.610424, 0.692845", \
            "0.45506, 0.468302, 0.487606, 0.5483, 0.619852, 0.702281", \
            "0.471748, 0.484888, 0.504157, 0.564846, 0.636415, 0.718852", \
            "0.503106, 0.516284, 0.535494, 0.596138, 0.667711, 0.750156", \
            "0.531444, 0.544608, 0.563929, 0.624876, 0.696692, 0.779268" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.199722, 0.246034, 0.326383, 0.658767, 1.16371, 1.83897", \
            "0.199307, 0.246039, 0.326281, 0.658726, 1.16373, 1.839", \
            "0.199235, 0.245724, 0.326123, 0.65867, 1.1637, 1.83901", \
            "0.198963, 0.245413, 0.325872, 0.658589, 1.16369, 1.83903", \
            "0.198208, 0.245008, 0.325625, 0.658542, 1.16369, 1.83904", \
            "0.19848, 0.2452, 0.32592, 0.65861, 1.16369, 1.83907" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.123268, 0.13603, 0.156004, 0.2275, 0.325753, 0.455019", \
            "0.12311, 0.136079, 0.156018, 0.227385, 0.325779, 0.455053", \
            "0.122979, 0.13601, 0.156113, 0.22749, 0.325814, 0.45505", \
            "0.123431, 0.136377, 0.156379, 0.227651, 0.325829, 0.455078", \
            "0.123473, 0.136373, 0.156428, 0.227831, 0.32596, 0.45514", \
            "0.12444, 0.13757, 0.15742, 0.22886, 0.3268, 0.45587" \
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
            "-0.0103434, -0.0103413, -0.0103386, -0.0103342, -0.0103325, -0.0103317", \
            "-0.0108646, -0.0108642, -0.0108631, -0.0108589, -0.0108567, -0.0108559", \
            "-0.0110087, -0.0110093, -0.0110101, -0.0110103, -0.0110094, -0.0110088", \
            "-0.0109111, -0.0109118, -0.0109119, -0.0109112, -0.010911, -0.010911", \
            "-0.00985958, -0.00985953, -0.00985919, -0.00985841, -0.00985836, -0.0098585", \
            "-0.00746583, -0.00746598, -0.00746601, -0.0074659, -0.00746581, -0.00746572" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0288022, 0.0288039, 0.0288051, 0.0288069, 0.0288077, 0.0288081", \
            "0.0284777, 0.0284778, 0.0284787, 0.0284799, 0.0284805, 0.0284807", \
            "0.0287136, 0.0287151, 0.0287157, 0.0287171, 0.028718, 0.0287183", \
            "0.0287867, 0.0287863, 0.0287869, 0.0287879, 0.0287884, 0.0287887", \
            "0.0300677, 0.0300681, 0.0300683, 0.0300684, 0.0300686, 0.0300687", \
            "0.0327484, 0.0327504, 0.0327471, 0.0327459, 0.0327464, 0.0327465" \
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
            "0.269372, 0.269994, 0.2709, 0.27387, 0.277141, 0.279853", \
            "0.268434, 0.269048, 0.269947, 0.27292, 0.276193, 0.278916", \
            "0.267089, 0.267684, 0.268564, 0.271498, 0.274768, 0.277497", \
            "0.267872, 0.268456, 0.269306, 0.272072, 0.275194, 0.277893", \
            "0.283761, 0.284278, 0.284971, 0.286968, 0.289281, 0.291588", \
            "0.325288, 0.325426, 0.325532, 0.325667, 0.326218, 0.327281" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.240358, 0.238868, 0.236991, 0.232968, 0.230286, 0.228417", \
            "0.236829, 0.23532, 0.233415, 0.229358, 0.226687, 0.224839", \
            "0.233692, 0.232159, 0.230226, 0.226136, 0.223475, 0.221646", \
            "0.231548, 0.229978, 0.228009, 0.223876, 0.221222, 0.219409", \
            "0.229743, 0.228132, 0.226111, 0.22191, 0.219281, 0.217506", \
            "0.22925, 0.227607, 0.225535, 0.221282, 0.218679, 0.216939" \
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
