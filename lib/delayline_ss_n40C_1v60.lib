library (delayline_ss_n40C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.6;
  nom_temperature : -40;
  operating_conditions (ss_n40C_1v60) {
    process : 1;
    voltage : 1.6;
    temperature : -40;
  }
  default_operating_conditions : ss_n40C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.6;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
  }
  cell (scarp__delay3_1) {
    area : 38.3616;
    cell_leakage_power : 0.0319612;
    leakage_power () {
      when : "!A & !S0 & !S1 & !S2";
      value : 0.0531522;
    }
    leakage_power () {
      when : "!A & !S0 & !S1 & S2";
      value : 0.0319962;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & !S2";
      value : 0.0425816;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & S2";
      value : 0.0214256;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & !S2";
      value : 0.042497;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & S2";
      value : 0.021341;
    }
    leakage_power () {
      when : "!A & S0 & S1 & !S2";
      value : 0.0319263;
    }
    leakage_power () {
      when : "!A & S0 & S1 & S2";
      value : 0.0107708;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & !S2";
      value : 0.0531513;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & S2";
      value : 0.0319953;
    }
    leakage_power () {
      when : "A & !S0 & S1 & !S2";
      value : 0.0425811;
    }
    leakage_power () {
      when : "A & !S0 & S1 & S2";
      value : 0.0214253;
    }
    leakage_power () {
      when : "A & S0 & !S1 & !S2";
      value : 0.0424965;
    }
    leakage_power () {
      when : "A & S0 & !S1 & S2";
      value : 0.0213411;
    }
    leakage_power () {
      when : "A & S0 & S1 & !S2";
      value : 0.0319266;
    }
    leakage_power () {
      when : "A & S0 & S1 & S2";
      value : 0.0107707;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00357353;
      rise_capacitance : 0.00357355;
      fall_capacitance : 0.00357351;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00256111;
      rise_capacitance : 0.00256182;
      fall_capacitance : 0.00256039;
      internal_power () {
        rise_power (scalar) { values ("-0.004491"); }
        fall_power (scalar) { values ("0.004487"); }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00406827;
      rise_capacitance : 0.00407004;
      fall_capacitance : 0.00406649;
      internal_power () {
        rise_power (scalar) { values ("-0.006830"); }
        fall_power (scalar) { values ("0.006821"); }
      }
    }
    pin (S2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00734559;
      rise_capacitance : 0.00734806;
      fall_capacitance : 0.00734312;
      internal_power () {
        rise_power (scalar) { values ("-0.011997"); }
        fall_power (scalar) { values ("0.011983"); }
      }
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & !S1 & !S0";
        sdf_cond : "~S2 && ~S1 && ~S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.783228, 0.801969, 0.836969, 0.917108, 1.1214", \
            "0.797512, 0.816252, 0.851252, 0.931391, 1.13568", \
            "0.825064, 0.843792, 0.878794, 0.958936, 1.16323", \
            "0.892086, 0.910824, 0.945823, 1.02596, 1.23025", \
            "1.04368, 1.0624, 1.0974, 1.17755, 1.38184" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0396548, 0.0613846, 0.107752, 0.219622, 0.509179", \
            "0.0397504, 0.0613644, 0.107756, 0.219614, 0.509178", \
            "0.0398063, 0.0614311, 0.107728, 0.21963, 0.509175", \
            "0.039791, 0.0613585, 0.107755, 0.219614, 0.509177", \
            "0.0398218, 0.0614301, 0.10772, 0.219629, 0.509173" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.836977, 0.851308, 0.875676, 0.92714, 1.05537", \
            "0.851656, 0.865986, 0.890353, 0.941816, 1.07005", \
            "0.883067, 0.897401, 0.921773, 0.973236, 1.10147", \
            "0.968701, 0.983035, 1.00741, 1.05887, 1.1871", \
            "1.17913, 1.19347, 1.21784, 1.2693, 1.39753" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0285735, 0.0418712, 0.0678273, 0.130056, 0.295281", \
            "0.0285889, 0.0418632, 0.0678332, 0.130062, 0.295279", \
            "0.0287053, 0.0418824, 0.0678222, 0.130049, 0.295286", \
            "0.0287299, 0.0418918, 0.0678441, 0.130063, 0.295287", \
            "0.0286476, 0.0418711, 0.0678145, 0.130045, 0.295284" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & !S1 & S0";
        sdf_cond : "~S2 && ~S1 && S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.829783, 0.848517, 0.883517, 0.963655, 1.16795", \
            "0.844152, 0.862894, 0.897894, 0.97803, 1.18232", \
            "0.871752, 0.89049, 0.925488, 1.00563, 1.20991", \
            "0.938638, 0.957382, 0.992381, 1.07252, 1.27681", \
            "1.09085, 1.1096, 1.14459, 1.22473, 1.42902" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.039812, 0.0614459, 0.107743, 0.219632, 0.509178", \
            "0.0397437, 0.0614314, 0.107754, 0.219631, 0.50918", \
            "0.0398407, 0.0613977, 0.107759, 0.219621, 0.509177", \
            "0.0396662, 0.0614088, 0.107759, 0.219628, 0.50918", \
            "0.0397768, 0.0613823, 0.107764, 0.219617, 0.509179" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.879176, 0.893602, 0.91808, 0.969636, 1.09792", \
            "0.894329, 0.908755, 0.933232, 0.984789, 1.11308", \
            "0.926157, 0.940574, 0.965046, 1.0166, 1.14489", \
            "1.0118, 1.02622, 1.0507, 1.10225, 1.23054", \
            "1.22198, 1.2364, 1.26087, 1.31243, 1.44072" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0290543, 0.0421858, 0.0681084, 0.130238, 0.295351", \
            "0.0290484, 0.0421823, 0.0681081, 0.130239, 0.29535", \
            "0.0289169, 0.0421591, 0.0680847, 0.13023, 0.295343", \
            "0.0288932, 0.0421833, 0.0680745, 0.130218, 0.295348", \
            "0.028976, 0.0421456, 0.0680927, 0.13024, 0.295344" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & S1 & !S0";
        sdf_cond : "~S2 && S1 && ~S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.871422, 0.890159, 0.925157, 1.00529, 1.20958", \
            "0.885875, 0.904607, 0.939605, 1.01974, 1.22403", \
            "0.913524, 0.932269, 0.967267, 1.0474, 1.25169", \
            "0.980361, 0.99909, 1.03409, 1.11423, 1.31852", \
            "1.13301, 1.15175, 1.18674, 1.26688, 1.47117" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0398727, 0.0614267, 0.107758, 0.219626, 0.509177", \
            "0.0398797, 0.0614478, 0.107743, 0.219631, 0.509174", \
            "0.03968, 0.0614146, 0.107764, 0.219629, 0.509181", \
            "0.0398668, 0.0614575, 0.107732, 0.219633, 0.509176", \
            "0.0398198, 0.0614553, 0.10775, 0.219634, 0.50918" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.916366, 0.930877, 0.955446, 1.00709, 1.13543", \
            "0.931878, 0.946391, 0.970962, 1.02261, 1.15095", \
            "0.964032, 0.978548, 1.00312, 1.05477, 1.18311", \
            "1.04976, 1.06428, 1.08885, 1.14049, 1.26883", \
            "1.25972, 1.27424, 1.29882, 1.35046, 1.4788" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0292098, 0.0424789, 0.0683232, 0.130388, 0.29542", \
            "0.0292212, 0.0424893, 0.0683118, 0.130375, 0.295422", \
            "0.0293729, 0.0424749, 0.0683579, 0.130405, 0.295422", \
            "0.0293391, 0.042455, 0.0683507, 0.130406, 0.295418", \
            "0.0293566, 0.0424742, 0.0683429, 0.130393, 0.295425" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & S1 & S0";
        sdf_cond : "~S2 && S1 && S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.917416, 0.936162, 0.971158, 1.05129, 1.25557", \
            "0.931938, 0.950682, 0.985678, 1.06581, 1.2701", \
            "0.959662, 0.978402, 1.0134, 1.09353, 1.29782", \
            "1.02651, 1.04525, 1.08024, 1.16037, 1.36466", \
            "1.17965, 1.19838, 1.23338, 1.31351, 1.5178" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0398292, 0.0614042, 0.107776, 0.219619, 0.509181", \
            "0.0398702, 0.0614113, 0.107773, 0.219623, 0.50918", \
            "0.0398422, 0.06147, 0.107757, 0.219636, 0.509181", \
            "0.0398935, 0.0614374, 0.107766, 0.219628, 0.509178", \
            "0.0398996, 0.0614467, 0.107762, 0.21963, 0.509177" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.957851, 0.972459, 0.997134, 1.04887, 1.17727", \
            "0.973671, 0.988279, 1.01296, 1.06469, 1.19309", \
            "1.00617, 1.02077, 1.04544, 1.09717, 1.22557", \
            "1.09201, 1.10661, 1.13129, 1.18303, 1.31142", \
            "1.3018, 1.3164, 1.34108, 1.39281, 1.52121" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0296733, 0.0427786, 0.0686032, 0.130569, 0.295505", \
            "0.0297032, 0.0427775, 0.0686181, 0.130579, 0.295503", \
            "0.029524, 0.0427897, 0.0685766, 0.13056, 0.295501", \
            "0.0295795, 0.0428034, 0.0685645, 0.130552, 0.295505", \
            "0.0296377, 0.0427368, 0.0685964, 0.130577, 0.295493" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & !S1 & !S0";
        sdf_cond : "S2 && ~S1 && ~S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.958623, 0.977373, 1.01237, 1.0925, 1.29678", \
            "0.973201, 0.991951, 1.02695, 1.10707, 1.31136", \
            "1.001, 1.01974, 1.05474, 1.13487, 1.33915", \
            "1.06788, 1.08663, 1.12163, 1.20175, 1.40604", \
            "1.22138, 1.24013, 1.27513, 1.35525, 1.55954" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0397199, 0.0614431, 0.107775, 0.219633, 0.509183", \
            "0.0397425, 0.0614383, 0.107776, 0.21963, 0.509183", \
            "0.0399187, 0.0614681, 0.107759, 0.219633, 0.509177", \
            "0.0397892, 0.0614319, 0.107779, 0.219626, 0.509183", \
            "0.0397659, 0.0614359, 0.107777, 0.219628, 0.509183" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.994445, 1.00914, 1.03391, 1.08573, 1.21418", \
            "1.01053, 1.02521, 1.04998, 1.1018, 1.23025", \
            "1.04327, 1.05797, 1.08274, 1.13456, 1.26301", \
            "1.12927, 1.14396, 1.16873, 1.22055, 1.34901", \
            "1.33892, 1.35362, 1.37838, 1.43021, 1.55865" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0299957, 0.0430472, 0.0688605, 0.130749, 0.295579", \
            "0.0299116, 0.0430602, 0.0688251, 0.130737, 0.295583", \
            "0.0300078, 0.043063, 0.068866, 0.130747, 0.295587", \
            "0.0300028, 0.0430516, 0.0688633, 0.13075, 0.295581", \
            "0.0299318, 0.0430982, 0.0688377, 0.130732, 0.295589" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & !S1 & S0";
        sdf_cond : "S2 && ~S1 && S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.0043, 1.02305, 1.05805, 1.13817, 1.34246", \
            "1.01893, 1.03768, 1.07267, 1.1528, 1.35708", \
            "1.0468, 1.06554, 1.10054, 1.18067, 1.38495", \
            "1.11375, 1.1325, 1.1675, 1.24762, 1.45191", \
            "1.26766, 1.28641, 1.3214, 1.40153, 1.60582" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0398403, 0.0614848, 0.107774, 0.219639, 0.509184", \
            "0.0397897, 0.0614713, 0.107779, 0.219637, 0.509184", \
            "0.0399158, 0.0614433, 0.107782, 0.219628, 0.509182", \
            "0.039763, 0.0614633, 0.10778, 0.219636, 0.509185", \
            "0.0398432, 0.0614855, 0.107774, 0.219639, 0.509184" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.03541, 1.05018, 1.07505, 1.12695, 1.25546", \
            "1.05169, 1.06647, 1.09133, 1.14324, 1.27174", \
            "1.0847, 1.09948, 1.12435, 1.17625, 1.30476", \
            "1.17087, 1.18564, 1.2105, 1.26241, 1.39092", \
            "1.38039, 1.39518, 1.42004, 1.47195, 1.60046" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0302471, 0.0433697, 0.0690774, 0.130908, 0.295674", \
            "0.0301792, 0.0434135, 0.0690768, 0.130903, 0.295679", \
            "0.0303018, 0.043331, 0.0691063, 0.130919, 0.295669", \
            "0.0301989, 0.0433956, 0.06907, 0.130898, 0.295676", \
            "0.0303356, 0.043356, 0.069126, 0.130925, 0.295672" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & S1 & !S0";
        sdf_cond : "S2 && S1 && ~S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.04527, 1.06401, 1.09901, 1.17914, 1.38342", \
            "1.05994, 1.07868, 1.11367, 1.1938, 1.39809", \
            "1.08787, 1.10662, 1.14161, 1.22174, 1.42602", \
            "1.15492, 1.17366, 1.20866, 1.28878, 1.49307", \
            "1.30914, 1.32788, 1.36287, 1.443, 1.64728" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0399362, 0.0615043, 0.107755, 0.21964, 0.509181", \
            "0.039915, 0.0615043, 0.107765, 0.219641, 0.509183", \
            "0.0398264, 0.0614544, 0.107789, 0.21963, 0.509185", \
            "0.0399137, 0.0615042, 0.107765, 0.219641, 0.509183", \
            "0.0399526, 0.061496, 0.107763, 0.219638, 0.509177" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.07155, 1.08641, 1.11136, 1.16335, 1.29191", \
            "1.088, 1.10286, 1.12782, 1.17981, 1.30837", \
            "1.12125, 1.13611, 1.16106, 1.21305, 1.34161", \
            "1.20757, 1.22243, 1.24739, 1.29937, 1.42793", \
            "1.41703, 1.43189, 1.45685, 1.50883, 1.63739" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0304863, 0.0437069, 0.069325, 0.131072, 0.295768", \
            "0.0306253, 0.0436569, 0.0693708, 0.13109, 0.295764", \
            "0.0304641, 0.0437039, 0.0693069, 0.131068, 0.295768", \
            "0.0305973, 0.0436817, 0.0693636, 0.131086, 0.295766", \
            "0.0305578, 0.0436675, 0.0693168, 0.13107, 0.295765" );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & S1 & S0";
        sdf_cond : "S2 && S1 && S0";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.09076, 1.10951, 1.1445, 1.22463, 1.42891", \
            "1.10545, 1.12419, 1.15919, 1.23931, 1.4436", \
            "1.13344, 1.1522, 1.18719, 1.26731, 1.4716", \
            "1.20061, 1.21934, 1.25434, 1.33447, 1.53875", \
            "1.35517, 1.37392, 1.40891, 1.48903, 1.69332" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0399722, 0.0615095, 0.107767, 0.21964, 0.509178", \
            "0.039964, 0.0615153, 0.107756, 0.219642, 0.509181", \
            "0.0397727, 0.061476, 0.107791, 0.219637, 0.509187", \
            "0.0399689, 0.0615129, 0.107762, 0.219641, 0.509179", \
            "0.0399472, 0.061462, 0.107792, 0.219631, 0.509184" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.11207, 1.12702, 1.15206, 1.20413, 1.33274", \
            "1.12868, 1.14363, 1.16868, 1.22074, 1.34936", \
            "1.16213, 1.17708, 1.20213, 1.2542, 1.38281", \
            "1.24862, 1.26358, 1.28862, 1.34069, 1.4693", \
            "1.45804, 1.47299, 1.49803, 1.5501, 1.67871" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0308671, 0.0440008, 0.0696088, 0.131254, 0.29586", \
            "0.0309539, 0.0439233, 0.0696217, 0.13126, 0.29585", \
            "0.0308746, 0.0439984, 0.0696106, 0.131254, 0.29586", \
            "0.0309536, 0.0439236, 0.0696222, 0.13126, 0.29585", \
            "0.0308203, 0.0440091, 0.0695786, 0.131245, 0.295862" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0312919, 0.0313553, 0.0314338, 0.0315324, 0.0316227", \
            "0.0312642, 0.0313275, 0.031406, 0.0315045, 0.0315947", \
            "0.0311952, 0.0312588, 0.0313373, 0.0314358, 0.0315267", \
            "0.0309502, 0.0310134, 0.0310919, 0.0311904, 0.0312807", \
            "0.0304606, 0.0305235, 0.030602, 0.0307005, 0.0307906" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.039217, 0.0393316, 0.039444, 0.0395286, 0.0395788", \
            "0.039048, 0.0391656, 0.0392772, 0.0393615, 0.0394115", \
            "0.0388021, 0.0389178, 0.0390301, 0.0391146, 0.0391648", \
            "0.0385116, 0.0386272, 0.038739, 0.0388232, 0.0388732", \
            "0.0382226, 0.0383377, 0.03845, 0.0385346, 0.0385847" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0327486, 0.0328115, 0.0328897, 0.0329878, 0.0330787", \
            "0.032724, 0.0327873, 0.0328655, 0.0329636, 0.0330537", \
            "0.0326574, 0.0327207, 0.0327989, 0.032897, 0.0329877", \
            "0.0324053, 0.0324686, 0.0325468, 0.0326449, 0.0327357", \
            "0.0319102, 0.0319726, 0.0320508, 0.0321489, 0.0322397" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.040564, 0.0406755, 0.0407906, 0.0408797, 0.0409332", \
            "0.0404129, 0.0405284, 0.0406424, 0.0407314, 0.0407851", \
            "0.0401844, 0.0402974, 0.0404123, 0.0405013, 0.0405548", \
            "0.0398934, 0.0400096, 0.0401233, 0.0402123, 0.0402658", \
            "0.0396067, 0.0397189, 0.0398339, 0.039923, 0.0399765" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0340519, 0.0341152, 0.0341933, 0.0342911, 0.0343817", \
            "0.0340313, 0.034094, 0.0341719, 0.0342698, 0.0343597", \
            "0.0339673, 0.0340305, 0.0341085, 0.0342063, 0.0342967", \
            "0.0337131, 0.0337757, 0.0338537, 0.0339515, 0.0340417", \
            "0.0332137, 0.0332765, 0.0333545, 0.0334523, 0.0335427" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0417719, 0.0418873, 0.0420028, 0.0420957, 0.0421521", \
            "0.0416411, 0.0417536, 0.0418694, 0.0419621, 0.0420187", \
            "0.0414241, 0.0415376, 0.0416532, 0.0417458, 0.0418024", \
            "0.0411406, 0.041252, 0.0413682, 0.0414611, 0.0415177", \
            "0.0408477, 0.0409621, 0.0410776, 0.0411702, 0.0412267" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0354879, 0.0355509, 0.0356288, 0.0357262, 0.0358168", \
            "0.0354699, 0.0355326, 0.0356104, 0.0357078, 0.0357978", \
            "0.0354091, 0.0354723, 0.03555, 0.0356475, 0.0357378", \
            "0.0351553, 0.0352179, 0.0352956, 0.035393, 0.0354828", \
            "0.0346553, 0.0347175, 0.0347952, 0.0348927, 0.0349828" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0431281, 0.0432412, 0.0433583, 0.0434549, 0.0435144", \
            "0.0430096, 0.0431197, 0.0432372, 0.0433337, 0.0433931", \
            "0.0428025, 0.0429171, 0.0430337, 0.0431304, 0.0431898", \
            "0.0425273, 0.0426375, 0.042755, 0.0428513, 0.0429108", \
            "0.042231, 0.0423455, 0.0424622, 0.0425589, 0.0426183" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0367756, 0.0368386, 0.0369162, 0.0370134, 0.0371038", \
            "0.0367606, 0.0368226, 0.0369002, 0.0369974, 0.0370878", \
            "0.0367028, 0.0367652, 0.0368427, 0.0369399, 0.0370298", \
            "0.0364503, 0.0365124, 0.03659, 0.0366871, 0.0367768", \
            "0.0359497, 0.0360124, 0.03609, 0.0361872, 0.0362778" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0443482, 0.0444596, 0.0445775, 0.044677, 0.0447391", \
            "0.0442335, 0.0443473, 0.0444652, 0.0445649, 0.0446268", \
            "0.0440452, 0.0441546, 0.044273, 0.0443726, 0.0444346", \
            "0.0437692, 0.0438826, 0.0440006, 0.0441001, 0.0441622", \
            "0.0434786, 0.0435882, 0.0437065, 0.043806, 0.043868" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0381996, 0.0382625, 0.0383398, 0.0384368, 0.0385269", \
            "0.0381866, 0.0382485, 0.0383259, 0.0384228, 0.0385129", \
            "0.0381316, 0.038194, 0.0382714, 0.0383683, 0.0384579", \
            "0.0378827, 0.0379446, 0.038022, 0.0381188, 0.0382089", \
            "0.037384, 0.0374464, 0.0375238, 0.0376207, 0.0377109" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0457082, 0.045821, 0.0459395, 0.0460422, 0.0461068", \
            "0.0456055, 0.0457162, 0.0458354, 0.0459377, 0.0460024", \
            "0.0454246, 0.0455346, 0.0456537, 0.045756, 0.0458207", \
            "0.0451594, 0.0452693, 0.0453884, 0.0454909, 0.0455556", \
            "0.0448637, 0.0449745, 0.0450935, 0.0451958, 0.0452605" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0394782, 0.0395403, 0.0396175, 0.0397143, 0.0398039", \
            "0.0394662, 0.0395284, 0.0396056, 0.0397023, 0.0397929", \
            "0.0394146, 0.0394764, 0.0395536, 0.0396503, 0.0397399", \
            "0.039169, 0.0392313, 0.0393083, 0.0394051, 0.0394949", \
            "0.0386727, 0.0387355, 0.0388128, 0.0389095, 0.0389999" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0469347, 0.0470429, 0.0471628, 0.0472676, 0.0473346", \
            "0.0468353, 0.046946, 0.0470653, 0.0471703, 0.0472373", \
            "0.0466631, 0.0467727, 0.0468925, 0.0469974, 0.0470645", \
            "0.0464042, 0.0465151, 0.0466344, 0.0467395, 0.0468064", \
            "0.0461102, 0.0462188, 0.0463389, 0.0464437, 0.0465107" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0408948, 0.0409568, 0.0410338, 0.0411304, 0.0412199", \
            "0.0408842, 0.0409462, 0.0410232, 0.0411197, 0.0412099", \
            "0.0408351, 0.0408967, 0.0409737, 0.0410701, 0.0411599", \
            "0.0405941, 0.040656, 0.0407328, 0.0408292, 0.0409189", \
            "0.0401003, 0.0401629, 0.04024, 0.0403364, 0.0404269" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0482988, 0.0484091, 0.0485291, 0.0486366, 0.048706", \
            "0.0482067, 0.0483173, 0.0484371, 0.0485447, 0.0486141", \
            "0.0480458, 0.0481531, 0.0482734, 0.0483809, 0.0484503", \
            "0.0477918, 0.0479024, 0.0480223, 0.0481298, 0.0481992", \
            "0.0474988, 0.0476064, 0.0477267, 0.047834, 0.0479034" );
        }
      }
    }
  }
}
