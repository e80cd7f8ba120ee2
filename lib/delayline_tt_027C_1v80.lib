library (delayline_tt_027C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 27;
  operating_conditions (tt_027C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 27;
  }
  default_operating_conditions : tt_027C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.455433;
    leakage_power () {
      when : "!A & !S0 & !S1 & !S2";
      value : 0.484479;
    }
    leakage_power () {
      when : "!A & !S0 & !S1 & S2";
      value : 0.455379;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & !S2";
      value : 0.469937;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & S2";
      value : 0.440837;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & !S2";
      value : 0.470028;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & S2";
      value : 0.440927;
    }
    leakage_power () {
      when : "!A & S0 & S1 & !S2";
      value : 0.455486;
    }
    leakage_power () {
      when : "!A & S0 & S1 & S2";
      value : 0.426385;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & !S2";
      value : 0.48448;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & S2";
      value : 0.45538;
    }
    leakage_power () {
      when : "A & !S0 & S1 & !S2";
      value : 0.469938;
    }
    leakage_power () {
      when : "A & !S0 & S1 & S2";
      value : 0.440837;
    }
    leakage_power () {
      when : "A & S0 & !S1 & !S2";
      value : 0.470029;
    }
    leakage_power () {
      when : "A & S0 & !S1 & S2";
      value : 0.440928;
    }
    leakage_power () {
      when : "A & S0 & S1 & !S2";
      value : 0.455486;
    }
    leakage_power () {
      when : "A & S0 & S1 & S2";
      value : 0.426386;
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
      capacitance : 0.00384579;
      rise_capacitance : 0.00384557;
      fall_capacitance : 0.00384601;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00271937;
      rise_capacitance : 0.00272013;
      fall_capacitance : 0.00271862;
      internal_power () {
        rise_power (scalar) { values ("-0.005603"); }
        fall_power (scalar) { values ("0.005598"); }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00439358;
      rise_capacitance : 0.00439543;
      fall_capacitance : 0.00439172;
      internal_power () {
        rise_power (scalar) { values ("-0.008516"); }
        fall_power (scalar) { values ("0.008504"); }
      }
    }
    pin (S2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00801419;
      rise_capacitance : 0.00801683;
      fall_capacitance : 0.00801156;
      internal_power () {
        rise_power (scalar) { values ("-0.014986"); }
        fall_power (scalar) { values ("0.014968"); }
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
            "0.457411, 0.469302, 0.490135, 0.536791, 0.655436", \
            "0.46894, 0.480831, 0.50168, 0.548338, 0.666978", \
            "0.491509, 0.503399, 0.524215, 0.570886, 0.689524", \
            "0.546789, 0.558681, 0.579519, 0.626182, 0.74482", \
            "0.651454, 0.663363, 0.684206, 0.730854, 0.849497" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0279466, 0.0397886, 0.066664, 0.133628, 0.309342", \
            "0.0279701, 0.0399687, 0.0666669, 0.133653, 0.309347", \
            "0.0278687, 0.0398957, 0.0666522, 0.13364, 0.309334", \
            "0.0279967, 0.0399299, 0.0666745, 0.133633, 0.309335", \
            "0.0279639, 0.0400144, 0.0666434, 0.133646, 0.309345" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.48811, 0.498969, 0.517143, 0.554952, 0.648348", \
            "0.500674, 0.511516, 0.529679, 0.567493, 0.660883", \
            "0.527946, 0.538803, 0.556977, 0.594786, 0.688181", \
            "0.601869, 0.612715, 0.630887, 0.6687, 0.762091", \
            "0.781219, 0.792087, 0.810254, 0.848068, 0.941457" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0216726, 0.0311258, 0.0498129, 0.0949326, 0.215388", \
            "0.0214943, 0.0310299, 0.0497608, 0.0949501, 0.215365", \
            "0.0216661, 0.0311317, 0.0498056, 0.0949376, 0.215387", \
            "0.0215771, 0.0311313, 0.0497286, 0.0949579, 0.215382", \
            "0.0216284, 0.0310148, 0.0498271, 0.0949224, 0.215383" );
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
            "0.492054, 0.503988, 0.524838, 0.571483, 0.690132", \
            "0.50362, 0.515557, 0.536414, 0.583066, 0.701714", \
            "0.526159, 0.538097, 0.558942, 0.605603, 0.724244", \
            "0.581475, 0.593412, 0.614257, 0.66092, 0.77956", \
            "0.68897, 0.700908, 0.721757, 0.768407, 0.887052" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.028147, 0.0399908, 0.0667395, 0.133652, 0.309349", \
            "0.0282413, 0.0401175, 0.0667157, 0.133677, 0.309357", \
            "0.0281893, 0.039995, 0.0667567, 0.13367, 0.309348", \
            "0.0282419, 0.0400692, 0.066761, 0.133664, 0.309344", \
            "0.0281977, 0.0399614, 0.0667535, 0.133679, 0.309353" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.517658, 0.528632, 0.546936, 0.584857, 0.678332", \
            "0.530614, 0.541579, 0.55987, 0.597796, 0.691267", \
            "0.558137, 0.569116, 0.587419, 0.625338, 0.718815", \
            "0.632029, 0.642997, 0.661299, 0.699222, 0.792695", \
            "0.811497, 0.822489, 0.840778, 0.878704, 0.972173" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022063, 0.0315321, 0.0501396, 0.0951631, 0.215506", \
            "0.021959, 0.0314593, 0.0500826, 0.0951825, 0.21549", \
            "0.0220846, 0.0315144, 0.050156, 0.0951456, 0.215505", \
            "0.0220379, 0.0315321, 0.0501012, 0.0951789, 0.215505", \
            "0.0220113, 0.031434, 0.0501396, 0.0951716, 0.215492" );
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
            "0.524251, 0.536228, 0.557097, 0.603732, 0.722385", \
            "0.535884, 0.547852, 0.568695, 0.615351, 0.733995", \
            "0.558448, 0.570428, 0.591293, 0.637929, 0.756577", \
            "0.613755, 0.625732, 0.646596, 0.69323, 0.811879", \
            "0.723419, 0.735387, 0.756248, 0.802884, 0.921536" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0283733, 0.0402815, 0.0667731, 0.133701, 0.309366", \
            "0.0283053, 0.0401795, 0.0668224, 0.133694, 0.309358", \
            "0.0283217, 0.0402878, 0.066769, 0.133695, 0.309362", \
            "0.0283246, 0.0402814, 0.0667827, 0.133699, 0.309363", \
            "0.028285, 0.0401699, 0.0667958, 0.133702, 0.309362" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.54438, 0.555483, 0.573893, 0.611917, 0.705464", \
            "0.557632, 0.56872, 0.587141, 0.625163, 0.718713", \
            "0.585423, 0.596509, 0.614917, 0.652943, 0.746489", \
            "0.659297, 0.670399, 0.68881, 0.726834, 0.820382", \
            "0.838773, 0.849858, 0.86828, 0.906305, 0.999852" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0224309, 0.0317959, 0.050456, 0.0953765, 0.215609", \
            "0.0224473, 0.0318964, 0.0504616, 0.0953645, 0.215625", \
            "0.0223668, 0.0318588, 0.0503929, 0.0953963, 0.215613", \
            "0.0224375, 0.0317863, 0.0504597, 0.0953741, 0.215611", \
            "0.0224785, 0.0319067, 0.050442, 0.0953849, 0.215627" );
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
            "0.558538, 0.570559, 0.591432, 0.638085, 0.756738", \
            "0.570177, 0.582194, 0.603075, 0.649711, 0.768365", \
            "0.592781, 0.604812, 0.625696, 0.672333, 0.790982", \
            "0.648149, 0.660181, 0.681064, 0.727697, 0.846348", \
            "0.760029, 0.772051, 0.792932, 0.839581, 0.958227" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0286823, 0.0403244, 0.0668682, 0.133725, 0.309373", \
            "0.0284284, 0.0403668, 0.0668918, 0.133729, 0.309372", \
            "0.0286179, 0.0404737, 0.0668878, 0.133714, 0.309371", \
            "0.0285625, 0.0404788, 0.0668698, 0.133721, 0.309372", \
            "0.0286954, 0.040413, 0.066919, 0.133706, 0.309364" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.573364, 0.584575, 0.603111, 0.641231, 0.734852", \
            "0.586882, 0.59808, 0.616616, 0.654737, 0.748359", \
            "0.614876, 0.626089, 0.644612, 0.682735, 0.776354", \
            "0.688807, 0.700021, 0.718554, 0.756675, 0.850295", \
            "0.868244, 0.87944, 0.897977, 0.9361, 1.02972" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0228617, 0.0322315, 0.0507924, 0.0955635, 0.215739", \
            "0.0229201, 0.0322685, 0.0507545, 0.0955897, 0.215748", \
            "0.0227793, 0.0322532, 0.0507339, 0.0956053, 0.215734", \
            "0.0228536, 0.0321977, 0.050785, 0.09558, 0.215734", \
            "0.0229302, 0.0322661, 0.0507383, 0.0956006, 0.215749" );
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
            "0.590495, 0.602534, 0.623428, 0.670067, 0.788719", \
            "0.602156, 0.614212, 0.635111, 0.681749, 0.800398", \
            "0.624804, 0.636854, 0.657744, 0.70437, 0.823029", \
            "0.68022, 0.69227, 0.713159, 0.759791, 0.878446", \
            "0.793814, 0.805866, 0.826755, 0.873392, 0.992044" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0286648, 0.0404775, 0.0669664, 0.133746, 0.309377", \
            "0.0288562, 0.0405737, 0.0669735, 0.13372, 0.309374", \
            "0.0286631, 0.0405149, 0.0669617, 0.133751, 0.30938", \
            "0.0287454, 0.0404596, 0.0669588, 0.133748, 0.309379", \
            "0.0287953, 0.0404302, 0.0669712, 0.133746, 0.309378" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.599649, 0.610973, 0.629605, 0.667819, 0.761501", \
            "0.613356, 0.624678, 0.643321, 0.681532, 0.775216", \
            "0.64157, 0.652871, 0.671516, 0.709726, 0.803411", \
            "0.715587, 0.726884, 0.745524, 0.783735, 0.877419", \
            "0.894924, 0.906246, 0.924891, 0.963103, 1.05679" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0231683, 0.0326274, 0.0510331, 0.0958027, 0.215853", \
            "0.0232254, 0.0325744, 0.051087, 0.0957706, 0.215851", \
            "0.0233292, 0.0326096, 0.0510447, 0.095786, 0.215865", \
            "0.0232507, 0.0326396, 0.0510022, 0.0958043, 0.215862", \
            "0.0232308, 0.0325862, 0.0510928, 0.0957695, 0.215854" );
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
            "0.624575, 0.636679, 0.65759, 0.70421, 0.822874", \
            "0.636239, 0.648349, 0.669254, 0.715901, 0.834552", \
            "0.658916, 0.671029, 0.691942, 0.738563, 0.857224", \
            "0.714424, 0.72653, 0.747442, 0.794061, 0.912725", \
            "0.829786, 0.841898, 0.862809, 0.909452, 1.0281" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0289251, 0.040735, 0.0670679, 0.133783, 0.309392", \
            "0.029138, 0.0406898, 0.0670842, 0.133763, 0.30938", \
            "0.0289698, 0.0407897, 0.0670642, 0.133782, 0.309392", \
            "0.0289442, 0.040754, 0.0670702, 0.133783, 0.309392", \
            "0.029156, 0.0407222, 0.067088, 0.13376, 0.309381" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.62823, 0.639663, 0.658415, 0.696717, 0.79046", \
            "0.642137, 0.653556, 0.672313, 0.710611, 0.804358", \
            "0.670532, 0.681938, 0.70069, 0.73899, 0.832734", \
            "0.744603, 0.756039, 0.77478, 0.813083, 0.906826", \
            "0.923921, 0.935344, 0.954101, 0.9924, 1.08615" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0236038, 0.0329333, 0.0513891, 0.0959743, 0.215964", \
            "0.0237308, 0.0329722, 0.0513842, 0.0959503, 0.215977", \
            "0.0236599, 0.0330233, 0.0513273, 0.0959982, 0.215981", \
            "0.0235476, 0.0330169, 0.0513257, 0.0960018, 0.215974", \
            "0.0237287, 0.0329745, 0.0513909, 0.0959538, 0.215977" );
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
            "0.656333, 0.668485, 0.689407, 0.736049, 0.854702", \
            "0.66803, 0.680195, 0.701125, 0.747747, 0.866405", \
            "0.690738, 0.702886, 0.723806, 0.770444, 0.889097", \
            "0.74631, 0.75846, 0.779382, 0.826023, 0.944676", \
            "0.863075, 0.875221, 0.896147, 0.942767, 1.06143" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0293464, 0.0408475, 0.0671578, 0.133782, 0.309387", \
            "0.0292629, 0.0409547, 0.0671121, 0.133796, 0.309398", \
            "0.029294, 0.0408056, 0.0671511, 0.133792, 0.309393", \
            "0.0293459, 0.0408452, 0.0671581, 0.133783, 0.309387", \
            "0.0291335, 0.04087, 0.0671469, 0.133805, 0.309399" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.654185, 0.665733, 0.684575, 0.722961, 0.816756", \
            "0.668228, 0.679768, 0.698621, 0.737006, 0.830801", \
            "0.696786, 0.708303, 0.727163, 0.765543, 0.859342", \
            "0.770988, 0.782488, 0.801347, 0.839728, 0.933526", \
            "0.950226, 0.96177, 0.980622, 1.01901, 1.1128" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0239217, 0.0333571, 0.0516256, 0.0961843, 0.216083", \
            "0.0239909, 0.0332614, 0.0516684, 0.0961667, 0.21607", \
            "0.0241236, 0.0333021, 0.0516627, 0.0961372, 0.216087", \
            "0.0240972, 0.0333542, 0.0516381, 0.096167, 0.216091", \
            "0.0239442, 0.0332922, 0.0516608, 0.0961769, 0.216076" );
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
            "0.690258, 0.702466, 0.723413, 0.770041, 0.8887", \
            "0.701954, 0.71417, 0.735129, 0.781757, 0.900414", \
            "0.724702, 0.736908, 0.757858, 0.804476, 0.923141", \
            "0.780364, 0.792573, 0.813519, 0.860149, 0.978807", \
            "0.89856, 0.910769, 0.931717, 0.978344, 1.097" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0295185, 0.0410259, 0.0672496, 0.133833, 0.309408", \
            "0.0296468, 0.0411256, 0.067262, 0.133809, 0.309405", \
            "0.0294089, 0.0410816, 0.0672589, 0.133838, 0.30941", \
            "0.0295364, 0.0410316, 0.0672534, 0.133831, 0.309407", \
            "0.0295205, 0.0410302, 0.0672514, 0.133834, 0.309408" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.682482, 0.694119, 0.713082, 0.751548, 0.845394", \
            "0.696677, 0.708297, 0.727263, 0.765726, 0.859574", \
            "0.725373, 0.736995, 0.755955, 0.794419, 0.888265", \
            "0.799637, 0.811285, 0.830235, 0.868703, 0.962548", \
            "0.97888, 0.990513, 1.00948, 1.04794, 1.14179" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0244778, 0.0336337, 0.0519681, 0.0963467, 0.216182", \
            "0.0245143, 0.033643, 0.0519569, 0.0963291, 0.216193", \
            "0.0244217, 0.0337517, 0.0519409, 0.0963608, 0.216199", \
            "0.0242811, 0.0337542, 0.0519121, 0.0963711, 0.216198", \
            "0.0245015, 0.0336434, 0.0519701, 0.0963444, 0.216187" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0395284, 0.039596, 0.0397079, 0.039861, 0.0400051", \
            "0.0393702, 0.0394376, 0.0395502, 0.0397032, 0.0398481", \
            "0.0391244, 0.0391917, 0.0393016, 0.039455, 0.0396", \
            "0.0384875, 0.0385562, 0.0386685, 0.0388212, 0.0389659", \
            "0.0376872, 0.0377559, 0.0378675, 0.0380203, 0.0381656" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0501968, 0.0503449, 0.0505225, 0.0506956, 0.0508354", \
            "0.0498703, 0.0500069, 0.0501775, 0.0503515, 0.0504931", \
            "0.049424, 0.0495674, 0.0497418, 0.0499138, 0.0500562", \
            "0.0489142, 0.0490615, 0.049233, 0.0494012, 0.0495416", \
            "0.0483545, 0.0485019, 0.0486779, 0.0488506, 0.0489908" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0419952, 0.0420616, 0.0421712, 0.0423208, 0.0424662", \
            "0.0418487, 0.0419118, 0.0420187, 0.0421675, 0.0423131", \
            "0.0415912, 0.0416534, 0.0417603, 0.0419116, 0.0420571", \
            "0.0409633, 0.0410256, 0.0411321, 0.041284, 0.04143", \
            "0.0401492, 0.0402116, 0.0403188, 0.0404701, 0.0406157" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0524932, 0.0526375, 0.0528145, 0.052993, 0.0531387", \
            "0.0522071, 0.0523412, 0.0525093, 0.0526885, 0.0528353", \
            "0.0517873, 0.0519266, 0.0521011, 0.052278, 0.0524256", \
            "0.0512871, 0.0514296, 0.0516022, 0.0517753, 0.0519206", \
            "0.050737, 0.0508806, 0.0510566, 0.0512344, 0.0513803" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.044267, 0.0443299, 0.044435, 0.0445832, 0.0447292", \
            "0.0441226, 0.0441826, 0.0442839, 0.0444347, 0.0445801", \
            "0.043875, 0.0439358, 0.0440407, 0.0441911, 0.0443371", \
            "0.0432364, 0.0432962, 0.0434008, 0.043551, 0.043697", \
            "0.0424108, 0.0424727, 0.0425773, 0.0427271, 0.0428727" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0546169, 0.0547555, 0.0549307, 0.0551122, 0.0552638", \
            "0.0543354, 0.0544881, 0.0546636, 0.0548405, 0.0549907", \
            "0.0539713, 0.0541072, 0.054276, 0.0544545, 0.0546062", \
            "0.053466, 0.0536048, 0.0537813, 0.0539627, 0.0541114", \
            "0.0529449, 0.05308, 0.0532508, 0.0534312, 0.053582" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0467187, 0.0467756, 0.0468728, 0.0470216, 0.0471693", \
            "0.0465562, 0.0466171, 0.0467203, 0.0468674, 0.0470142", \
            "0.0463209, 0.0463809, 0.0464837, 0.046631, 0.0467772", \
            "0.0456887, 0.0457492, 0.0458523, 0.0459992, 0.0461461", \
            "0.0448604, 0.04492, 0.0450229, 0.0451699, 0.0453168" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.056937, 0.0570699, 0.0572419, 0.0574261, 0.057582", \
            "0.0566733, 0.0568195, 0.0570018, 0.0571817, 0.0573351", \
            "0.0563336, 0.0564684, 0.0566371, 0.056817, 0.0569727", \
            "0.0558398, 0.0559752, 0.0561507, 0.0563359, 0.0564893", \
            "0.055334, 0.0554664, 0.055635, 0.0558178, 0.055973" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0489558, 0.0490166, 0.0491158, 0.049262, 0.0494093", \
            "0.0488238, 0.0488815, 0.0489822, 0.0491278, 0.0492752", \
            "0.0485786, 0.0486367, 0.0487373, 0.0488826, 0.0490302", \
            "0.0479518, 0.0480102, 0.0481106, 0.0482557, 0.0484031", \
            "0.0471223, 0.0471774, 0.0472759, 0.0474213, 0.0475698" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0590774, 0.05921, 0.059379, 0.0595612, 0.0597196", \
            "0.0588568, 0.0589772, 0.0591461, 0.0593383, 0.0594977", \
            "0.0585064, 0.0586374, 0.0588114, 0.0589958, 0.0591521", \
            "0.0580273, 0.0581597, 0.0583332, 0.0585212, 0.05868", \
            "0.0575302, 0.0576618, 0.0578338, 0.0580161, 0.0581726" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0514003, 0.0514573, 0.0515554, 0.0516993, 0.0518474", \
            "0.0512631, 0.0513151, 0.0514104, 0.0515542, 0.0517033", \
            "0.0510248, 0.051077, 0.0511731, 0.0513165, 0.0514653", \
            "0.0504055, 0.0504571, 0.0505529, 0.0506965, 0.0508452", \
            "0.0495643, 0.0496189, 0.0497157, 0.0498595, 0.0500079" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0614075, 0.0615356, 0.0617081, 0.0618922, 0.0620524", \
            "0.0612055, 0.0613317, 0.0614914, 0.0616814, 0.0618457", \
            "0.0608718, 0.0609988, 0.0611717, 0.0613609, 0.0615203", \
            "0.0604071, 0.0605356, 0.0607059, 0.0608957, 0.0610582", \
            "0.0599166, 0.0600442, 0.0602167, 0.0604029, 0.0605623" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0536443, 0.053696, 0.053791, 0.0539327, 0.0540814", \
            "0.053507, 0.0535572, 0.0536499, 0.0537921, 0.0539413", \
            "0.0532726, 0.0533224, 0.0534154, 0.0535572, 0.0537063", \
            "0.0526605, 0.0527097, 0.0528026, 0.0529446, 0.0530942", \
            "0.0518176, 0.0518709, 0.0519662, 0.0521071, 0.0522559" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0635494, 0.0636738, 0.0638453, 0.0640376, 0.064201", \
            "0.0633548, 0.0634856, 0.0636627, 0.063845, 0.064007", \
            "0.0630469, 0.0631717, 0.0633425, 0.0635352, 0.0636998", \
            "0.0626009, 0.0627285, 0.0628955, 0.063082, 0.0632471", \
            "0.06211, 0.0622347, 0.0624058, 0.0625985, 0.0627619" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0560772, 0.0561242, 0.0562142, 0.056354, 0.0565044", \
            "0.0559343, 0.0559841, 0.0560753, 0.0562155, 0.0563644", \
            "0.0557041, 0.0557532, 0.0558433, 0.0559836, 0.0561334", \
            "0.0550997, 0.0551493, 0.0552399, 0.05538, 0.0555293", \
            "0.0542675, 0.0543145, 0.0544039, 0.0545435, 0.054694" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0658901, 0.0660111, 0.06618, 0.0663746, 0.0665418", \
            "0.0657158, 0.0658316, 0.0660081, 0.0662016, 0.0663641", \
            "0.0654166, 0.0655397, 0.0657064, 0.0658999, 0.066068", \
            "0.064983, 0.0651062, 0.0652755, 0.0654631, 0.0656293", \
            "0.0644977, 0.0646185, 0.0647874, 0.0649819, 0.0651491" );
        }
      }
    }
  }
}
