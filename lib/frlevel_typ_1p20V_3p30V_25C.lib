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
      capacitance : 0.00992255;
      rise_capacitance : 0.00990855;
      fall_capacitance : 0.00993655;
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
            "0.504037, 0.545402, 0.609227, 0.837718, 1.15779, 1.57601", \
            "0.509591, 0.550966, 0.614886, 0.843627, 1.16376, 1.58193", \
            "0.518691, 0.560081, 0.624028, 0.853044, 1.17338, 1.59155", \
            "0.536085, 0.577281, 0.641072, 0.870357, 1.19128, 1.60976", \
            "0.581175, 0.621515, 0.684392, 0.913724, 1.23688, 1.65731", \
            "0.626865, 0.668917, 0.732785, 0.962999, 1.28805, 1.71077" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.59041, 0.620777, 0.663512, 0.792339, 0.94522, 1.13122", \
            "0.597643, 0.628025, 0.670853, 0.799897, 0.952925, 1.13894", \
            "0.621472, 0.651905, 0.694758, 0.824014, 0.977183, 1.16328", \
            "0.666665, 0.697027, 0.739794, 0.869112, 1.02246, 1.20863", \
            "0.816248, 0.846502, 0.889148, 1.01831, 1.17183, 1.35816", \
            "1.08046, 1.1106, 1.15321, 1.28227, 1.43588, 1.62246" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.236183, 0.29048, 0.380399, 0.745439, 1.30005, 2.04227", \
            "0.236332, 0.290471, 0.380425, 0.745487, 1.30006, 2.04228", \
            "0.236806, 0.290445, 0.38002, 0.745629, 1.30001, 2.04236", \
            "0.237042, 0.290275, 0.380551, 0.745684, 1.29999, 2.04236", \
            "0.238038, 0.291692, 0.38183, 0.74628, 1.30023, 2.04242", \
            "0.25208, 0.30529, 0.39361, 0.75291, 1.3026, 2.04315" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.239723, 0.270255, 0.318367, 0.496313, 0.763803, 1.1293", \
            "0.239028, 0.270527, 0.317702, 0.495996, 0.763524, 1.12929", \
            "0.239725, 0.270229, 0.318302, 0.496036, 0.763509, 1.12916", \
            "0.239351, 0.27048, 0.318166, 0.495834, 0.76323, 1.12895", \
            "0.23896, 0.27061, 0.31807, 0.49571, 0.76287, 1.12864", \
            "0.24, 0.27059, 0.31855, 0.49591, 0.76294, 1.12854" \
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
            "-0.00195301, -0.00156155, -0.00100141, 0.00024071, 0.00088787, 0.00120827", \
            "-0.00250558, -0.00209538, -0.00152079, -0.000257787, 0.000398733, 0.000710253", \
            "-0.00260432, -0.00219643, -0.0016233, -0.000340016, 0.000333064, 0.000646624", \
            "-0.00261815, -0.00222635, -0.00167087, -0.000382553, 0.000329887, 0.000666967", \
            "-0.00321423, -0.00289222, -0.00242352, -0.00119176, -0.000348284, 0.000117196", \
            "-0.00382472, -0.0035612, -0.0031662, -0.00202509, -0.00109149, -0.000483088" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.0526747, 0.0527813, 0.0530212, 0.0534843, 0.0535678, 0.0536093", \
            "0.0527936, 0.0529389, 0.0531515, 0.0536042, 0.0537549, 0.0537549", \
            "0.0523711, 0.0525184, 0.0527358, 0.0532157, 0.0533881, 0.0533923", \
            "0.0520246, 0.0521646, 0.0523772, 0.0528716, 0.0530703, 0.0530842", \
            "0.0513266, 0.051466, 0.0516726, 0.0521741, 0.0524219, 0.0524735", \
            "0.0509172, 0.0510549, 0.0512516, 0.0517397, 0.0520178, 0.0521162" \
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
            "2.35117e-15, 1.51673e-16, 1.73218e-15, 1.67262e-15, 1.86483e-15, 1.93917e-15", \
            "-9.78483e-16, 1.38737e-15, 1.57199e-15, 1.48431e-15, 1.00567e-15, 3.9042e-16", \
            "2.46253e-15, 2.46253e-15, 2.46253e-15, 2.46253e-15, 2.46253e-15, 2.46253e-15", \
            "2.44535e-15, 2.44535e-15, 2.44535e-15, 2.44535e-15, 2.44535e-15, 2.44535e-15", \
            "2.49401e-15, 2.49401e-15, 2.49401e-15, 2.49401e-15, 2.49401e-15, 2.49401e-15", \
            "2.61709e-15, 2.61709e-15, 2.61709e-15, 2.61709e-15, 2.61709e-15, 2.61709e-15" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "1.22165e-15, 2.08521e-15, 4.47889e-17, 5.41299e-16, 1.64412e-15, 1.98383e-16", \
            "2.35218e-15, 2.38866e-15, 2.68784e-15, 2.3924e-15, 2.59484e-15, 2.55837e-15", \
            "2.46253e-15, 2.46253e-15, 2.46253e-15, 2.46253e-15, 2.46253e-15, 2.46253e-15", \
            "2.44535e-15, 2.44535e-15, 2.44535e-15, 2.44535e-15, 2.44535e-15, 2.44535e-15", \
            "2.49401e-15, 2.49401e-15, 2.49401e-15, 2.49401e-15, 2.49401e-15, 2.49401e-15", \
            "2.61709e-15, 2.61709e-15, 2.61709e-15, 2.61709e-15, 2.61709e-15, 2.61709e-15" \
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
      capacitance : 0.0218701;
      rise_capacitance : 0.0219039;
      fall_capacitance : 0.0218364;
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
            "0.290199, 0.31431, 0.354468, 0.516087, 0.762039, 1.08908", \
            "0.301363, 0.325616, 0.365764, 0.527364, 0.773277, 1.10031", \
            "0.321255, 0.345379, 0.385501, 0.547077, 0.792989, 1.12008", \
            "0.362059, 0.386184, 0.426281, 0.587717, 0.83347, 1.16053", \
            "0.495097, 0.519095, 0.559027, 0.719549, 0.96423, 1.29073", \
            "0.72863, 0.752122, 0.791279, 0.949405, 1.19166, 1.51635" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.441057, 0.454527, 0.47389, 0.534635, 0.60617, 0.688606", \
            "0.443891, 0.457047, 0.476398, 0.537244, 0.608853, 0.691305", \
            "0.454632, 0.467722, 0.487053, 0.547886, 0.61951, 0.701968", \
            "0.472043, 0.485134, 0.504457, 0.565259, 0.636917, 0.719365", \
            "0.503367, 0.516306, 0.535575, 0.596338, 0.667989, 0.750463", \
            "0.531516, 0.544954, 0.564237, 0.625204, 0.697025, 0.779618" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.201119, 0.246871, 0.327212, 0.658952, 1.16374, 1.83898", \
            "0.20113, 0.246727, 0.326902, 0.659051, 1.16383, 1.83904", \
            "0.199838, 0.246947, 0.326711, 0.658665, 1.1638, 1.83906", \
            "0.199079, 0.246682, 0.326351, 0.65869, 1.16381, 1.8391", \
            "0.199806, 0.245862, 0.326539, 0.658636, 1.16376, 1.83908", \
            "0.19973, 0.24593, 0.32692, 0.6586, 1.16382, 1.83913" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.124492, 0.137266, 0.158353, 0.228633, 0.326651, 0.455404", \
            "0.125422, 0.137655, 0.158219, 0.228651, 0.326793, 0.455779", \
            "0.125599, 0.137904, 0.158179, 0.228667, 0.326808, 0.455822", \
            "0.126224, 0.138969, 0.157101, 0.228775, 0.326549, 0.455779", \
            "0.126023, 0.138509, 0.158039, 0.228679, 0.32679, 0.45588", \
            "0.12551, 0.1381, 0.15879, 0.22952, 0.32787, 0.45635" \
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
            "-0.0104866, -0.0104844, -0.0104823, -0.0104793, -0.010478, -0.0104773", \
            "-0.0108561, -0.010854, -0.0108516, -0.0108471, -0.0108451, -0.0108442", \
            "-0.011012, -0.0110084, -0.0110046, -0.0109988, -0.0109966, -0.0109955", \
            "-0.010832, -0.0108374, -0.0108425, -0.0108478, -0.0108477, -0.0108468", \
            "-0.0098244, -0.00983008, -0.00983409, -0.00983525, -0.00983368, -0.00983277", \
            "-0.00746922, -0.00746839, -0.00746742, -0.00746571, -0.00746494, -0.00746458" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.028965, 0.0290302, 0.0290079, 0.029016, 0.0290289, 0.0290272", \
            "0.0287148, 0.0287482, 0.0287514, 0.0287535, 0.0287549, 0.0287555", \
            "0.028442, 0.0284094, 0.028428, 0.0284267, 0.028428, 0.0284285", \
            "0.0288537, 0.0288699, 0.0288844, 0.0288826, 0.0288839, 0.0288846", \
            "0.0301397, 0.0301485, 0.0301271, 0.0301319, 0.0301314, 0.0301313", \
            "0.0328023, 0.032811, 0.0327573, 0.0327542, 0.0327575, 0.032758" \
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
            "0.268573, 0.269171, 0.270055, 0.273042, 0.276335, 0.279055", \
            "0.268335, 0.268947, 0.269844, 0.272798, 0.276061, 0.278767", \
            "0.267369, 0.26797, 0.268851, 0.271801, 0.275081, 0.277807", \
            "0.267723, 0.268299, 0.269145, 0.27193, 0.275075, 0.277781", \
            "0.283718, 0.284245, 0.284962, 0.287011, 0.289334, 0.291637", \
            "0.325136, 0.325284, 0.3254, 0.325548, 0.326103, 0.327162" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.002, 0.005, 0.01, 0.03, 0.06, 0.1");
          values ( \
            "0.239942, 0.238597, 0.236593, 0.232549, 0.229912, 0.228036", \
            "0.236256, 0.234814, 0.232846, 0.228762, 0.22608, 0.224226", \
            "0.233856, 0.232291, 0.230415, 0.226291, 0.223606, 0.221767", \
            "0.231455, 0.229958, 0.227967, 0.223804, 0.221141, 0.219323", \
            "0.229896, 0.228241, 0.226181, 0.221992, 0.219349, 0.217559", \
            "0.229437, 0.227723, 0.225597, 0.221375, 0.218753, 0.216997" \
          );
        }
      }
    }
  }
}
