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
    cell_leakage_power : 103.22;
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
      value : 1.52738;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      capacitance : 0.0200527;
      rise_capacitance : 0.0201631;
      fall_capacitance : 0.0199423;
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
            "1.31709, 1.43128, 1.59706, 2.11634, 2.787, 3.61681", \
            "1.32839, 1.44234, 1.60779, 2.12658, 2.7971, 3.62682", \
            "1.34592, 1.4593, 1.624, 2.14165, 2.81173, 3.64119", \
            "1.38189, 1.49444, 1.65805, 2.174, 2.84333, 3.67225", \
            "1.49648, 1.6081, 1.77044, 2.28425, 2.95191, 3.77909", \
            "1.69766, 1.80846, 1.9696, 2.48019, 3.14445, 3.96871" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.98633, 2.01858, 2.06498, 2.20337, 2.35053, 2.50214", \
            "1.97877, 2.01105, 2.0575, 2.19597, 2.34315, 2.49477", \
            "1.97466, 2.00693, 2.05335, 2.19182, 2.33902, 2.49063", \
            "1.97591, 2.00811, 2.05447, 2.19287, 2.34003, 2.49164", \
            "1.99248, 2.02461, 2.07088, 2.20911, 2.35617, 2.50774", \
            "2.01314, 2.04527, 2.09157, 2.22981, 2.37685, 2.52841" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.87153, 0.97324, 1.13345, 1.76748, 2.71942, 4.01011", \
            "0.87025, 0.97179, 1.13198, 1.7661, 2.71845, 4.00959", \
            "0.86743, 0.96868, 1.12858, 1.76292, 2.71641, 4.0085", \
            "0.86327, 0.96406, 1.1237, 1.75826, 2.71337, 4.00696", \
            "0.85861, 0.95884, 1.11825, 1.75316, 2.71053, 4.00591", \
            "0.85586, 0.95611, 1.1157, 1.75216, 2.71144, 4.00728" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.36345, 0.38665, 0.42104, 0.5309, 0.66291, 0.81647", \
            "0.36334, 0.38667, 0.42098, 0.5309, 0.66299, 0.81657", \
            "0.36343, 0.38669, 0.42108, 0.53086, 0.66297, 0.81659", \
            "0.36339, 0.38672, 0.42109, 0.53081, 0.66302, 0.81665", \
            "0.36339, 0.38673, 0.42107, 0.53086, 0.66312, 0.81674", \
            "0.36335, 0.38669, 0.421, 0.53095, 0.66318, 0.81682" \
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
            "-0.0101937, -0.010193, -0.0101919, -0.0101894, -0.010189, -0.010191", \
            "-0.0107073, -0.0107067, -0.010706, -0.0107043, -0.0107042, -0.0107062", \
            "-0.0109017, -0.0109018, -0.010902, -0.010902, -0.0109029, -0.0109055", \
            "-0.0108289, -0.0108291, -0.0108294, -0.0108298, -0.010831, -0.0108339", \
            "-0.00983306, -0.00983308, -0.00983307, -0.00983319, -0.00983436, -0.00983721", \
            "-0.00751777, -0.00751778, -0.00751783, -0.00751797, -0.00751908, -0.00752187" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0317489, 0.0317496, 0.0317502, 0.0317513, 0.0317517, 0.031752", \
            "0.0314078, 0.0314082, 0.0314087, 0.0314097, 0.0314099, 0.0314102", \
            "0.0316544, 0.0316551, 0.0316559, 0.0316574, 0.0316581, 0.0316584", \
            "0.0317305, 0.0317309, 0.0317311, 0.031732, 0.0317326, 0.0317327", \
            "0.0329877, 0.0329877, 0.0329877, 0.0329883, 0.0329886, 0.0329886", \
            "0.0356517, 0.0356517, 0.0356517, 0.0356516, 0.0356518, 0.0356518" \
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
            "0.46564, 0.469828, 0.474735, 0.484895, 0.492776, 0.499636", \
            "0.464854, 0.469022, 0.473903, 0.484024, 0.491888, 0.498742", \
            "0.463366, 0.467478, 0.472299, 0.482311, 0.490116, 0.496934", \
            "0.461195, 0.465237, 0.469976, 0.47983, 0.487519, 0.494238", \
            "0.45899, 0.46295, 0.467593, 0.477206, 0.484539, 0.490832", \
            "0.461439, 0.465303, 0.469781, 0.478738, 0.485182, 0.490647" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.427254, 0.426977, 0.426749, 0.426845, 0.427053, 0.426584", \
            "0.423769, 0.423496, 0.423274, 0.423377, 0.423571, 0.423083", \
            "0.41978, 0.419503, 0.419285, 0.41939, 0.419569, 0.419057", \
            "0.416014, 0.415724, 0.415493, 0.415576, 0.415724, 0.415186", \
            "0.412384, 0.412081, 0.411827, 0.411866, 0.411969, 0.411394", \
            "0.410299, 0.409999, 0.409744, 0.409774, 0.40985, 0.409253" \
          );
        }
      }
    }
  }
}
