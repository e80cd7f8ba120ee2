library (delayline_ss_125C_1v60) {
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
  nom_temperature : 125;
  operating_conditions (ss_125C_1v60) {
    process : 1;
    voltage : 1.6;
    temperature : 125;
  }
  default_operating_conditions : ss_125C_1v60;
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
    cell_leakage_power : 6.68821;
    leakage_power () {
      when : "!A & !S0 & !S1 & !S2";
      value : 6.85633;
    }
    leakage_power () {
      when : "!A & !S0 & !S1 & S2";
      value : 6.68884;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & !S2";
      value : 6.75796;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & S2";
      value : 6.59048;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & !S2";
      value : 6.78592;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & S2";
      value : 6.61843;
    }
    leakage_power () {
      when : "!A & S0 & S1 & !S2";
      value : 6.68755;
    }
    leakage_power () {
      when : "!A & S0 & S1 & S2";
      value : 6.52006;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & !S2";
      value : 6.85635;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & S2";
      value : 6.68886;
    }
    leakage_power () {
      when : "A & !S0 & S1 & !S2";
      value : 6.75798;
    }
    leakage_power () {
      when : "A & !S0 & S1 & S2";
      value : 6.5905;
    }
    leakage_power () {
      when : "A & S0 & !S1 & !S2";
      value : 6.78593;
    }
    leakage_power () {
      when : "A & S0 & !S1 & S2";
      value : 6.61845;
    }
    leakage_power () {
      when : "A & S0 & S1 & !S2";
      value : 6.68757;
    }
    leakage_power () {
      when : "A & S0 & S1 & S2";
      value : 6.52008;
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
      capacitance : 0.00385232;
      rise_capacitance : 0.00385198;
      fall_capacitance : 0.00385267;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00286414;
      rise_capacitance : 0.00286496;
      fall_capacitance : 0.00286332;
      internal_power () {
        rise_power (scalar) { values ("-0.004727"); }
        fall_power (scalar) { values ("0.004724"); }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00466732;
      rise_capacitance : 0.00466929;
      fall_capacitance : 0.00466534;
      internal_power () {
        rise_power (scalar) { values ("-0.007289"); }
        fall_power (scalar) { values ("0.007280"); }
      }
    }
    pin (S2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00851462;
      rise_capacitance : 0.00851775;
      fall_capacitance : 0.0085115;
      internal_power () {
        rise_power (scalar) { values ("-0.012842"); }
        fall_power (scalar) { values ("0.012827"); }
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
            "0.706713, 0.723241, 0.750874, 0.810277, 0.960137", \
            "0.718668, 0.735193, 0.76282, 0.822227, 0.972086", \
            "0.742244, 0.758772, 0.786408, 0.845812, 0.995671", \
            "0.801255, 0.817782, 0.845413, 0.904815, 1.05468", \
            "0.935854, 0.952383, 0.98002, 1.03943, 1.18928" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0405988, 0.055671, 0.0884408, 0.171408, 0.392296", \
            "0.0404281, 0.0555618, 0.0884195, 0.171425, 0.392298", \
            "0.0405801, 0.0556426, 0.0884466, 0.171414, 0.392292", \
            "0.0405983, 0.055684, 0.0884291, 0.171403, 0.392298", \
            "0.0405693, 0.0556276, 0.0884496, 0.171417, 0.39229" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.710644, 0.728128, 0.758162, 0.822063, 0.981173", \
            "0.723521, 0.74102, 0.771048, 0.83495, 0.994062", \
            "0.750031, 0.767522, 0.797554, 0.861453, 1.02056", \
            "0.819749, 0.837242, 0.867274, 0.931172, 1.09028", \
            "0.989397, 1.0069, 1.03693, 1.10083, 1.25994" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0355205, 0.0518671, 0.0845651, 0.163678, 0.372907", \
            "0.0353368, 0.0518352, 0.0845463, 0.163686, 0.372901", \
            "0.0354843, 0.0518657, 0.0845399, 0.163685, 0.372904", \
            "0.0354603, 0.0518607, 0.0845262, 0.163688, 0.372902", \
            "0.035448, 0.051811, 0.0845798, 0.16368, 0.372908" );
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
            "0.757277, 0.773882, 0.801565, 0.860984, 1.01085", \
            "0.769279, 0.785874, 0.813542, 0.872968, 1.02284", \
            "0.792893, 0.809499, 0.837179, 0.8966, 1.04647", \
            "0.851905, 0.86851, 0.896193, 0.955611, 1.10548", \
            "0.987259, 1.00386, 1.03153, 1.09095, 1.24082" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0409199, 0.0559104, 0.0886145, 0.171481, 0.392313", \
            "0.0407822, 0.0558885, 0.0885753, 0.171491, 0.392324", \
            "0.0408727, 0.0558576, 0.088608, 0.171485, 0.392316", \
            "0.0409355, 0.0559332, 0.088613, 0.171478, 0.392316", \
            "0.0407773, 0.0558619, 0.0885779, 0.171493, 0.392323" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.751281, 0.768933, 0.799143, 0.863198, 1.02245", \
            "0.764473, 0.782136, 0.812344, 0.876395, 1.03564", \
            "0.791335, 0.808987, 0.839197, 0.903251, 1.0625", \
            "0.861315, 0.878967, 0.909177, 0.973232, 1.13248", \
            "1.03105, 1.04871, 1.07892, 1.14298, 1.30222" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.036126, 0.0524184, 0.0850658, 0.163994, 0.373113", \
            "0.0360341, 0.0524286, 0.0850122, 0.164019, 0.373109", \
            "0.0361248, 0.0524152, 0.0850654, 0.163993, 0.373113", \
            "0.036126, 0.052417, 0.085066, 0.163994, 0.373113", \
            "0.03603, 0.0524346, 0.0850129, 0.164024, 0.37311" );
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
            "0.804284, 0.82094, 0.848646, 0.908084, 1.05795", \
            "0.816286, 0.832952, 0.86067, 0.9201, 1.06997", \
            "0.839966, 0.856625, 0.884329, 0.943767, 1.09364", \
            "0.899008, 0.915667, 0.943374, 1.00281, 1.15268", \
            "1.03486, 1.05153, 1.07925, 1.13868, 1.28855" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.041081, 0.05611, 0.0887055, 0.171543, 0.392342", \
            "0.0412091, 0.056172, 0.0887372, 0.171523, 0.392337", \
            "0.0411203, 0.0561537, 0.0886963, 0.171538, 0.392342", \
            "0.0410724, 0.0560865, 0.088706, 0.171544, 0.392341", \
            "0.0412183, 0.0561712, 0.0887462, 0.171528, 0.392336" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.788155, 0.805979, 0.836342, 0.900527, 1.0599", \
            "0.8016, 0.819408, 0.849776, 0.913963, 1.07334", \
            "0.828728, 0.84655, 0.876915, 0.941099, 1.10047", \
            "0.89896, 0.916781, 0.947147, 1.01133, 1.1707", \
            "1.06879, 1.08661, 1.11698, 1.18116, 1.34054" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0365437, 0.0529832, 0.0854573, 0.164324, 0.373302", \
            "0.0366616, 0.0529148, 0.085505, 0.164308, 0.373307", \
            "0.0365873, 0.0529839, 0.0854382, 0.164322, 0.373306", \
            "0.0366001, 0.0529806, 0.0854443, 0.164321, 0.373308", \
            "0.0366431, 0.0529436, 0.0855005, 0.16432, 0.373305" );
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
            "0.854436, 0.871176, 0.898933, 0.958389, 1.10827", \
            "0.86646, 0.88321, 0.910982, 0.97043, 1.12031", \
            "0.890179, 0.906923, 0.934684, 0.994132, 1.14402", \
            "0.949281, 0.96602, 0.993778, 1.05323, 1.20311", \
            "1.08567, 1.10243, 1.1302, 1.18965, 1.33953" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0414727, 0.0564124, 0.0888764, 0.171611, 0.392366", \
            "0.0415662, 0.0564544, 0.0889226, 0.171598, 0.392358", \
            "0.0414973, 0.0564515, 0.0888732, 0.171603, 0.392365", \
            "0.0414703, 0.0564012, 0.088878, 0.171612, 0.392366", \
            "0.0415525, 0.0564132, 0.0889307, 0.171606, 0.392355" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.82802, 0.845997, 0.87652, 0.940831, 1.10032", \
            "0.841653, 0.859616, 0.890143, 0.954457, 1.11395", \
            "0.869029, 0.887004, 0.91753, 0.981842, 1.14133", \
            "0.939513, 0.957484, 0.988011, 1.05232, 1.21181", \
            "1.10944, 1.12742, 1.15794, 1.22225, 1.38175" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0371229, 0.0535373, 0.0858965, 0.164622, 0.373507", \
            "0.0372088, 0.0534675, 0.0859471, 0.164615, 0.373504", \
            "0.037201, 0.0535262, 0.0859107, 0.164612, 0.373511", \
            "0.0372061, 0.0535046, 0.0859311, 0.164604, 0.373512", \
            "0.037144, 0.0535367, 0.0859129, 0.164624, 0.373506" );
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
            "0.901104, 0.91792, 0.945732, 1.00519, 1.15508", \
            "0.913161, 0.92998, 0.957788, 1.01725, 1.16714", \
            "0.936899, 0.953718, 0.981532, 1.04099, 1.19088", \
            "0.996055, 1.01287, 1.04068, 1.10014, 1.25003", \
            "1.13288, 1.14969, 1.17749, 1.23696, 1.38685" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0418432, 0.0566932, 0.0890605, 0.171651, 0.392378", \
            "0.0417659, 0.0566325, 0.0890521, 0.171668, 0.39238", \
            "0.0418478, 0.0566662, 0.0890726, 0.17166, 0.392372", \
            "0.0418419, 0.0566941, 0.0890594, 0.171651, 0.392378", \
            "0.0417914, 0.0566586, 0.0890161, 0.171667, 0.392385" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.864289, 0.882403, 0.913077, 0.977503, 1.13709", \
            "0.878062, 0.896181, 0.926851, 0.991275, 1.15087", \
            "0.905669, 0.923768, 0.954441, 1.01887, 1.17846", \
            "0.976377, 0.994478, 1.02515, 1.08958, 1.24917", \
            "1.1464, 1.16451, 1.19518, 1.25961, 1.4192" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0377486, 0.0540142, 0.0863447, 0.164869, 0.373698", \
            "0.0376768, 0.0540436, 0.0863204, 0.164889, 0.373696", \
            "0.037716, 0.0539515, 0.0863657, 0.164875, 0.373693", \
            "0.0377164, 0.0539626, 0.0863585, 0.164887, 0.373688", \
            "0.0377477, 0.0539906, 0.0863598, 0.16486, 0.373698" );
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
            "0.951001, 0.967907, 0.995778, 1.05526, 1.20515", \
            "0.96307, 0.979981, 1.00785, 1.06733, 1.21723", \
            "0.986838, 1.00375, 1.03162, 1.0911, 1.241", \
            "1.04606, 1.06297, 1.09084, 1.15032, 1.30022", \
            "1.18332, 1.20022, 1.22808, 1.28756, 1.43746" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0422085, 0.0569975, 0.0892515, 0.171728, 0.392402", \
            "0.0421484, 0.056955, 0.0892425, 0.171743, 0.392405", \
            "0.0422191, 0.0569713, 0.0892636, 0.171736, 0.392397", \
            "0.0422113, 0.0569971, 0.0892533, 0.171729, 0.392402", \
            "0.0421914, 0.0569869, 0.0892108, 0.171734, 0.392408" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.903594, 0.921855, 0.952675, 1.01721, 1.1769", \
            "0.9175, 0.93576, 0.966576, 1.03111, 1.1908", \
            "0.945281, 0.963527, 0.99435, 1.05889, 1.21857", \
            "1.01622, 1.03446, 1.06528, 1.12982, 1.2895", \
            "1.18634, 1.2046, 1.23542, 1.29996, 1.45965" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0382777, 0.0545517, 0.0867682, 0.165147, 0.373884", \
            "0.0381785, 0.0545528, 0.0867452, 0.165161, 0.373882", \
            "0.038267, 0.0544499, 0.0867871, 0.165147, 0.373878", \
            "0.0382309, 0.0544787, 0.0867775, 0.16516, 0.373873", \
            "0.038301, 0.0544997, 0.0867852, 0.165136, 0.373882" );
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
            "0.997483, 1.01447, 1.04238, 1.10188, 1.25178", \
            "1.00958, 1.02655, 1.05445, 1.11395, 1.26386", \
            "1.03336, 1.05035, 1.07825, 1.13775, 1.28766", \
            "1.09264, 1.10963, 1.13754, 1.19704, 1.34694", \
            "1.23021, 1.24719, 1.27511, 1.33461, 1.48451" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0424925, 0.0571894, 0.089411, 0.1718, 0.392422", \
            "0.0425118, 0.0572084, 0.089342, 0.171797, 0.392428", \
            "0.0424431, 0.0572226, 0.0893805, 0.171804, 0.392427", \
            "0.0424828, 0.057199, 0.0894075, 0.171802, 0.392423", \
            "0.0425206, 0.057217, 0.0894207, 0.171798, 0.392418" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.939405, 0.957793, 0.988751, 1.05339, 1.21316", \
            "0.953411, 0.971803, 1.00276, 1.0674, 1.22716", \
            "0.981353, 0.99973, 1.03069, 1.09533, 1.25509", \
            "1.05247, 1.07086, 1.10181, 1.16645, 1.32622", \
            "1.22273, 1.24111, 1.27206, 1.33671, 1.49647" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0388024, 0.0549787, 0.0871708, 0.165384, 0.37405", \
            "0.038769, 0.0550242, 0.0871678, 0.16539, 0.374053", \
            "0.0386967, 0.0549741, 0.0871547, 0.16541, 0.374048", \
            "0.0386635, 0.0550267, 0.0871527, 0.165405, 0.374053", \
            "0.0387039, 0.0549537, 0.0871654, 0.165411, 0.374046" );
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
            "1.0472, 1.06428, 1.09226, 1.15178, 1.30169", \
            "1.0593, 1.07637, 1.10434, 1.16386, 1.31377", \
            "1.08311, 1.10019, 1.12816, 1.18768, 1.33759", \
            "1.14245, 1.15954, 1.18751, 1.24703, 1.39695", \
            "1.28037, 1.29745, 1.32543, 1.38495, 1.53486" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0428901, 0.0575131, 0.0896172, 0.171879, 0.392448", \
            "0.0429225, 0.0575498, 0.0895407, 0.171878, 0.392454", \
            "0.0428292, 0.0575587, 0.0895902, 0.171884, 0.392453", \
            "0.0428788, 0.0575309, 0.0896124, 0.171881, 0.392449", \
            "0.0429004, 0.0575244, 0.089622, 0.171879, 0.392447" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.978283, 0.99681, 1.02791, 1.09265, 1.25249", \
            "0.992387, 1.01091, 1.04201, 1.10675, 1.26659", \
            "1.02046, 1.03898, 1.07007, 1.13482, 1.29466", \
            "1.09178, 1.1103, 1.14139, 1.20613, 1.36597", \
            "1.26214, 1.28065, 1.31175, 1.3765, 1.53634" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0392787, 0.0555096, 0.0875809, 0.165636, 0.37422", \
            "0.0391752, 0.0555129, 0.08757, 0.165654, 0.374221", \
            "0.0392724, 0.0554005, 0.0875706, 0.16566, 0.374212", \
            "0.0391706, 0.0554939, 0.0875491, 0.165661, 0.37422", \
            "0.0392753, 0.0554036, 0.0875726, 0.165662, 0.374213" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0315762, 0.0316308, 0.031714, 0.0318168, 0.0319047", \
            "0.0314626, 0.0315181, 0.0316008, 0.0317032, 0.0317914", \
            "0.0312969, 0.0313526, 0.0314355, 0.0315378, 0.0316257", \
            "0.0309233, 0.0309781, 0.0310607, 0.0311632, 0.031251", \
            "0.0303082, 0.0303624, 0.0304462, 0.0305485, 0.030636" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0398754, 0.0399921, 0.0401378, 0.0402876, 0.0404136", \
            "0.0397269, 0.0398369, 0.0399812, 0.0401327, 0.040259", \
            "0.0394856, 0.0395972, 0.0397432, 0.0398961, 0.0400224", \
            "0.0391245, 0.0392409, 0.0393871, 0.0395375, 0.0396632", \
            "0.0386734, 0.0387882, 0.0389351, 0.0390867, 0.0392119" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0335814, 0.033635, 0.033716, 0.0338175, 0.0339052", \
            "0.0334733, 0.0335255, 0.0336063, 0.0337081, 0.0337958", \
            "0.0333098, 0.0333621, 0.0334428, 0.0335445, 0.0336322", \
            "0.0329356, 0.032988, 0.0330692, 0.033171, 0.0332585", \
            "0.032319, 0.0323725, 0.0324532, 0.032555, 0.0326425" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0417551, 0.0418635, 0.0420088, 0.0421644, 0.0422948", \
            "0.041625, 0.0417316, 0.0418785, 0.0420343, 0.0421629", \
            "0.0414055, 0.0415176, 0.0416575, 0.0418123, 0.0419439", \
            "0.041066, 0.0411744, 0.0413198, 0.0414753, 0.0416057", \
            "0.0406347, 0.0407434, 0.0408857, 0.0410422, 0.0411725" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0354319, 0.0354835, 0.0355625, 0.0356633, 0.0357513", \
            "0.0353257, 0.0353765, 0.0354558, 0.0355569, 0.035645", \
            "0.0351646, 0.0352152, 0.0352944, 0.0353954, 0.0354833", \
            "0.0347918, 0.0348432, 0.0349227, 0.0350237, 0.0351116", \
            "0.0341782, 0.0342289, 0.034308, 0.0344088, 0.0344967" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.043497, 0.0436067, 0.0437496, 0.0439044, 0.0440384", \
            "0.0433782, 0.0434908, 0.0436275, 0.043784, 0.0439199", \
            "0.043179, 0.043286, 0.0434307, 0.0435876, 0.0437212", \
            "0.0428587, 0.0429685, 0.0431108, 0.0432654, 0.0433998", \
            "0.042442, 0.0425514, 0.0426949, 0.0428503, 0.0429836" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0374218, 0.0374704, 0.0375476, 0.0376477, 0.0377368", \
            "0.0373151, 0.037365, 0.0374424, 0.0375424, 0.0376304", \
            "0.0371568, 0.0372066, 0.037284, 0.0373841, 0.0374728", \
            "0.0367892, 0.0368387, 0.0369158, 0.0370158, 0.0371041", \
            "0.0361786, 0.0362276, 0.0363051, 0.0364052, 0.0364932" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.045393, 0.0454955, 0.045638, 0.0457974, 0.0459347", \
            "0.0452824, 0.0453909, 0.0455323, 0.0456894, 0.0458271", \
            "0.0451024, 0.045208, 0.0453457, 0.0455056, 0.0456435", \
            "0.044798, 0.0449014, 0.0450447, 0.0452034, 0.0453403", \
            "0.0443982, 0.0445007, 0.0446429, 0.0448025, 0.0449394" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0392599, 0.0393072, 0.039383, 0.0394823, 0.0395718", \
            "0.0391548, 0.0392029, 0.0392786, 0.0393777, 0.0394664", \
            "0.0389983, 0.0390465, 0.0391223, 0.0392215, 0.0393108", \
            "0.0386349, 0.0386823, 0.0387578, 0.0388569, 0.0389461", \
            "0.0380277, 0.0380758, 0.0381515, 0.038251, 0.0383402" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0471481, 0.0472516, 0.0473917, 0.0475503, 0.04769", \
            "0.0470515, 0.0471529, 0.0472914, 0.0474514, 0.0475914", \
            "0.0468783, 0.046979, 0.0471209, 0.0472808, 0.0474204", \
            "0.0465921, 0.0466958, 0.0468345, 0.0469929, 0.0471336", \
            "0.0462032, 0.0463069, 0.0464467, 0.0466052, 0.046745" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0412399, 0.0412864, 0.0413603, 0.0414587, 0.0415482", \
            "0.0411379, 0.0411829, 0.0412566, 0.0413549, 0.0414449", \
            "0.0409836, 0.0410288, 0.0411024, 0.0412007, 0.0412902", \
            "0.0406234, 0.0406688, 0.0407426, 0.040841, 0.0409305", \
            "0.0400237, 0.0400695, 0.040143, 0.0402413, 0.0403307" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0490558, 0.0491532, 0.0492913, 0.0494537, 0.0495963", \
            "0.0489651, 0.0490626, 0.0492021, 0.0493641, 0.0495054", \
            "0.0488042, 0.0489049, 0.0490401, 0.0492021, 0.0493453", \
            "0.0485324, 0.0486297, 0.0487699, 0.048931, 0.0490733", \
            "0.0481579, 0.0482548, 0.048394, 0.0485559, 0.0486983" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0430716, 0.0431164, 0.0431886, 0.0432862, 0.0433763", \
            "0.0429702, 0.0430138, 0.043086, 0.0431835, 0.043274", \
            "0.0428177, 0.0428613, 0.0429334, 0.0430309, 0.0431214", \
            "0.042461, 0.0425053, 0.0425777, 0.0426752, 0.0427657", \
            "0.0418685, 0.0419121, 0.0419843, 0.0420816, 0.0421719" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0508197, 0.0509169, 0.0510546, 0.0512159, 0.0513604", \
            "0.0507345, 0.0508336, 0.0509691, 0.0511299, 0.0512755", \
            "0.0505861, 0.0506806, 0.050819, 0.0509813, 0.051126", \
            "0.0503255, 0.0504243, 0.0505605, 0.050721, 0.0508663", \
            "0.0499621, 0.0500605, 0.0501972, 0.0503581, 0.0505028" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.04505, 0.0450919, 0.0451623, 0.0452587, 0.0453498", \
            "0.0449466, 0.0449894, 0.0450599, 0.0451566, 0.0452474", \
            "0.0447957, 0.0448384, 0.0449088, 0.0450055, 0.0450968", \
            "0.0444446, 0.0444876, 0.044558, 0.0446545, 0.0447452", \
            "0.0438588, 0.043901, 0.0439715, 0.044068, 0.0441594" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0527368, 0.052831, 0.0529639, 0.0531281, 0.0532755", \
            "0.052657, 0.0527525, 0.0528883, 0.0530493, 0.0531965", \
            "0.0525144, 0.0526103, 0.0527437, 0.052906, 0.0530539", \
            "0.0522704, 0.0523622, 0.0524985, 0.0526615, 0.0528085", \
            "0.0519175, 0.0520099, 0.0521451, 0.0523085, 0.0524557" );
        }
      }
    }
  }
}
