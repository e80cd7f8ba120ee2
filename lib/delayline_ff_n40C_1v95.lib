library (delayline_ff_n40C_1v95) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.95;
  nom_temperature : -40;
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    voltage : 1.95;
    temperature : -40;
  }
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VPWR, 1.95);
  voltage_map (VPB, 1.95);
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
    cell_leakage_power : 0.129127;
    leakage_power () {
      when : "!A & !S0 & !S1 & !S2";
      value : 0.167648;
    }
    leakage_power () {
      when : "!A & !S0 & !S1 & S2";
      value : 0.128446;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & !S2";
      value : 0.148056;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & S2";
      value : 0.108854;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & !S2";
      value : 0.149399;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & S2";
      value : 0.110197;
    }
    leakage_power () {
      when : "!A & S0 & S1 & !S2";
      value : 0.129808;
    }
    leakage_power () {
      when : "!A & S0 & S1 & S2";
      value : 0.090605;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & !S2";
      value : 0.167648;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & S2";
      value : 0.128447;
    }
    leakage_power () {
      when : "A & !S0 & S1 & !S2";
      value : 0.148057;
    }
    leakage_power () {
      when : "A & !S0 & S1 & S2";
      value : 0.108856;
    }
    leakage_power () {
      when : "A & S0 & !S1 & !S2";
      value : 0.149399;
    }
    leakage_power () {
      when : "A & S0 & !S1 & S2";
      value : 0.110196;
    }
    leakage_power () {
      when : "A & S0 & S1 & !S2";
      value : 0.129808;
    }
    leakage_power () {
      when : "A & S0 & S1 & S2";
      value : 0.0906059;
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
      capacitance : 0.00387337;
      rise_capacitance : 0.00387337;
      fall_capacitance : 0.00387336;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00261209;
      rise_capacitance : 0.00261279;
      fall_capacitance : 0.00261138;
      internal_power () {
        rise_power (scalar) { values ("-0.006184"); }
        fall_power (scalar) { values ("0.006178"); }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00419613;
      rise_capacitance : 0.00419791;
      fall_capacitance : 0.00419435;
      internal_power () {
        rise_power (scalar) { values ("-0.009273"); }
        fall_power (scalar) { values ("0.009259"); }
      }
    }
    pin (S2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00766418;
      rise_capacitance : 0.00766626;
      fall_capacitance : 0.0076621;
      internal_power () {
        rise_power (scalar) { values ("-0.016315"); }
        fall_power (scalar) { values ("0.016295"); }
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
            "0.314687, 0.324299, 0.341561, 0.381028, 0.481726", \
            "0.325361, 0.334958, 0.352237, 0.391703, 0.492397", \
            "0.346093, 0.355664, 0.372956, 0.412422, 0.513112", \
            "0.393902, 0.403481, 0.420772, 0.460239, 0.560931", \
            "0.459788, 0.469412, 0.486664, 0.526141, 0.626829" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0218654, 0.0320816, 0.055085, 0.11239, 0.261901", \
            "0.0219514, 0.0320737, 0.055084, 0.112407, 0.261892", \
            "0.0219703, 0.0320829, 0.0550622, 0.112418, 0.261899", \
            "0.0219709, 0.0321346, 0.055069, 0.112411, 0.261906", \
            "0.0221201, 0.0321336, 0.0550408, 0.112415, 0.261908" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.346855, 0.354638, 0.367419, 0.393515, 0.457469", \
            "0.359081, 0.366902, 0.379669, 0.405762, 0.469722", \
            "0.387269, 0.395067, 0.407843, 0.433937, 0.497893", \
            "0.463654, 0.471483, 0.484247, 0.510341, 0.574298", \
            "0.644948, 0.652785, 0.665553, 0.691654, 0.755605" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0158643, 0.022191, 0.034826, 0.0653725, 0.147465", \
            "0.0156361, 0.0222445, 0.0348829, 0.0653465, 0.147492", \
            "0.0157987, 0.022144, 0.0347786, 0.0653789, 0.147474", \
            "0.0155563, 0.0222636, 0.0348496, 0.0653638, 0.147492", \
            "0.0155966, 0.0222811, 0.0348269, 0.0653849, 0.147494" );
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
            "0.339432, 0.349087, 0.366343, 0.405799, 0.506497", \
            "0.350127, 0.359769, 0.377044, 0.416496, 0.51719", \
            "0.370819, 0.380437, 0.397726, 0.437178, 0.537867", \
            "0.419173, 0.428786, 0.446074, 0.485523, 0.586212", \
            "0.488571, 0.498198, 0.515485, 0.554939, 0.655627" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0221352, 0.032243, 0.0551525, 0.1124, 0.26191", \
            "0.022177, 0.0322536, 0.0551577, 0.112419, 0.261901", \
            "0.0222277, 0.0322133, 0.0551431, 0.112431, 0.261903", \
            "0.0222082, 0.0322082, 0.0551412, 0.112431, 0.26191", \
            "0.0220541, 0.032305, 0.0550957, 0.112447, 0.261902" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.368526, 0.376456, 0.389321, 0.4155, 0.47951", \
            "0.381204, 0.389063, 0.401948, 0.428131, 0.492135", \
            "0.409395, 0.417308, 0.430182, 0.456362, 0.520369", \
            "0.485709, 0.493566, 0.506451, 0.532633, 0.596636", \
            "0.668066, 0.675937, 0.688826, 0.715013, 0.779012" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0159634, 0.022614, 0.0351287, 0.065539, 0.147574", \
            "0.0162548, 0.022554, 0.0351423, 0.0655429, 0.147547", \
            "0.0160807, 0.0225625, 0.0351807, 0.0654975, 0.147572", \
            "0.016258, 0.0225785, 0.0351737, 0.0655231, 0.147557", \
            "0.0162642, 0.0225584, 0.0351408, 0.0655587, 0.147548" );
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
            "0.362602, 0.372273, 0.389531, 0.428979, 0.529664", \
            "0.373308, 0.382989, 0.400237, 0.439692, 0.540377", \
            "0.393961, 0.403644, 0.420885, 0.460346, 0.56104", \
            "0.442638, 0.45232, 0.469573, 0.509022, 0.609716", \
            "0.515, 0.524697, 0.541949, 0.581405, 0.682092" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022418, 0.0323755, 0.0550965, 0.112441, 0.261919", \
            "0.0224094, 0.0323315, 0.0551515, 0.112429, 0.26192", \
            "0.0223508, 0.0323207, 0.0551855, 0.112439, 0.261919", \
            "0.0223028, 0.0323505, 0.0551979, 0.112408, 0.261921", \
            "0.0223758, 0.0323672, 0.0551735, 0.112435, 0.26192" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.388176, 0.396204, 0.409163, 0.435422, 0.499481", \
            "0.40116, 0.409116, 0.422095, 0.448358, 0.512413", \
            "0.429437, 0.437448, 0.45042, 0.47668, 0.540734", \
            "0.50564, 0.513598, 0.526578, 0.552841, 0.616894", \
            "0.688503, 0.696489, 0.709467, 0.735733, 0.799784" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0163022, 0.0229449, 0.0353731, 0.0657156, 0.147658", \
            "0.016574, 0.0228517, 0.0353934, 0.0657235, 0.147631", \
            "0.0164283, 0.0228834, 0.0354458, 0.0656566, 0.147654", \
            "0.0165763, 0.0228763, 0.0354284, 0.0657062, 0.147637", \
            "0.0165365, 0.0228124, 0.0353365, 0.0657419, 0.147649" );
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
            "0.387072, 0.396781, 0.414053, 0.453483, 0.554167", \
            "0.397803, 0.407527, 0.424785, 0.464222, 0.564905", \
            "0.418461, 0.428191, 0.445441, 0.484884, 0.585572", \
            "0.467514, 0.477243, 0.494498, 0.533934, 0.634625", \
            "0.543078, 0.552784, 0.570076, 0.609503, 0.71019" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0226211, 0.0325539, 0.0551839, 0.112464, 0.261923", \
            "0.0226539, 0.0325372, 0.0551961, 0.112456, 0.261926", \
            "0.0226337, 0.0324867, 0.0552427, 0.112448, 0.261927", \
            "0.0225568, 0.0325308, 0.0552756, 0.112425, 0.261928", \
            "0.0227199, 0.0325779, 0.0552595, 0.112472, 0.261916" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.409469, 0.417578, 0.430649, 0.456987, 0.521088", \
            "0.422668, 0.430792, 0.44384, 0.470179, 0.534286", \
            "0.451146, 0.459202, 0.472276, 0.498617, 0.562721", \
            "0.527191, 0.53529, 0.548351, 0.574692, 0.638797", \
            "0.710285, 0.718414, 0.731476, 0.757816, 0.821919" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0168047, 0.0232089, 0.0357109, 0.065848, 0.147739", \
            "0.0167301, 0.0232592, 0.0355986, 0.065897, 0.147747", \
            "0.0168936, 0.0231527, 0.0356445, 0.0659032, 0.147728", \
            "0.0168003, 0.0232046, 0.0355652, 0.0659073, 0.147744", \
            "0.0167913, 0.023292, 0.0356936, 0.0658638, 0.147748" );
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
            "0.409995, 0.419741, 0.437021, 0.476436, 0.577125", \
            "0.420774, 0.430495, 0.447788, 0.487203, 0.587887", \
            "0.441457, 0.451182, 0.468469, 0.507884, 0.608563", \
            "0.490769, 0.500518, 0.517785, 0.557207, 0.657887", \
            "0.568951, 0.578708, 0.595979, 0.635398, 0.73608" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0227711, 0.0326851, 0.0553401, 0.112459, 0.261917", \
            "0.0228436, 0.0326518, 0.055325, 0.112473, 0.261918", \
            "0.0228304, 0.0326514, 0.0552888, 0.112465, 0.261924", \
            "0.0228005, 0.0326652, 0.0552196, 0.112473, 0.261918", \
            "0.0228386, 0.0327028, 0.0552352, 0.112478, 0.261918" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.428774, 0.436992, 0.450148, 0.476559, 0.540706", \
            "0.442216, 0.450418, 0.463563, 0.489977, 0.554127", \
            "0.470801, 0.478945, 0.49211, 0.518524, 0.582673", \
            "0.546791, 0.554973, 0.568127, 0.594541, 0.658691", \
            "0.729955, 0.73818, 0.75133, 0.777743, 0.841891" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0171653, 0.02359, 0.0359504, 0.0660008, 0.14783", \
            "0.0171012, 0.0235425, 0.0358447, 0.0660666, 0.147834", \
            "0.0172005, 0.0234561, 0.0359104, 0.0660657, 0.147814", \
            "0.017149, 0.0234758, 0.0358223, 0.0660734, 0.147831", \
            "0.0171029, 0.0236154, 0.0359327, 0.0660319, 0.147835" );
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
            "0.434276, 0.44409, 0.46136, 0.500766, 0.60146", \
            "0.445064, 0.454863, 0.472153, 0.511553, 0.612241", \
            "0.465787, 0.475561, 0.492863, 0.532264, 0.632943", \
            "0.515397, 0.525195, 0.542475, 0.581881, 0.682559", \
            "0.596348, 0.606164, 0.623447, 0.662847, 0.763536" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0229531, 0.0328725, 0.055424, 0.112462, 0.261932", \
            "0.023071, 0.032895, 0.0554311, 0.1125, 0.261922", \
            "0.0231344, 0.0328616, 0.0553696, 0.112495, 0.261927", \
            "0.0230539, 0.0328579, 0.055323, 0.112497, 0.261921", \
            "0.0230459, 0.0329213, 0.055444, 0.112477, 0.261938" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.449794, 0.458086, 0.471344, 0.497828, 0.562017", \
            "0.463394, 0.471713, 0.484954, 0.511438, 0.575628", \
            "0.49208, 0.500378, 0.513613, 0.540099, 0.604293", \
            "0.56804, 0.576361, 0.589595, 0.616079, 0.680271", \
            "0.751245, 0.759546, 0.772806, 0.79929, 0.863477" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0175093, 0.0237862, 0.0362066, 0.0662078, 0.147897", \
            "0.0174812, 0.0239268, 0.0361958, 0.0661735, 0.147918", \
            "0.0174238, 0.0238635, 0.0361221, 0.0662292, 0.147923", \
            "0.0174067, 0.0239304, 0.0361761, 0.0661936, 0.147921", \
            "0.0175412, 0.0238286, 0.0362184, 0.0662036, 0.147903" );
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
            "0.457103, 0.466938, 0.484221, 0.523616, 0.624287", \
            "0.467887, 0.477736, 0.495008, 0.534409, 0.635086", \
            "0.488608, 0.498463, 0.515724, 0.555136, 0.655817", \
            "0.538442, 0.548276, 0.565572, 0.60496, 0.705642", \
            "0.621679, 0.631521, 0.648817, 0.688203, 0.788887" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0232432, 0.0329835, 0.0553767, 0.112509, 0.261939", \
            "0.0232279, 0.0329591, 0.0554138, 0.112484, 0.261942", \
            "0.0231975, 0.0329246, 0.0554638, 0.1125, 0.261938", \
            "0.0232708, 0.0330356, 0.0554925, 0.112498, 0.261939", \
            "0.0232852, 0.0330575, 0.0555027, 0.112498, 0.261941" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.468856, 0.477265, 0.490605, 0.517155, 0.581382", \
            "0.482649, 0.491065, 0.504379, 0.530932, 0.595164", \
            "0.511454, 0.51982, 0.533152, 0.559707, 0.623938", \
            "0.587387, 0.595801, 0.609111, 0.635664, 0.699896", \
            "0.770537, 0.778947, 0.792289, 0.81884, 0.883067" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0178762, 0.0242031, 0.0364567, 0.0663547, 0.147993", \
            "0.0176594, 0.0242286, 0.0364012, 0.0663574, 0.148005", \
            "0.0177616, 0.0240861, 0.0363623, 0.066393, 0.148006", \
            "0.017685, 0.0242136, 0.0363882, 0.0663691, 0.148007", \
            "0.0178833, 0.0242089, 0.0364625, 0.0663584, 0.147994" );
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
            "0.481275, 0.491154, 0.508465, 0.547841, 0.648511", \
            "0.492074, 0.501972, 0.519268, 0.558649, 0.659317", \
            "0.512819, 0.522698, 0.540007, 0.579385, 0.680068", \
            "0.562872, 0.572783, 0.590082, 0.629456, 0.730138", \
            "0.648545, 0.658444, 0.675744, 0.715123, 0.815795" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0236376, 0.0331815, 0.0555491, 0.112524, 0.261942", \
            "0.0235636, 0.0331902, 0.0554806, 0.112503, 0.261947", \
            "0.023295, 0.0332169, 0.0555326, 0.11251, 0.261949", \
            "0.0234818, 0.0332592, 0.0555956, 0.11251, 0.261949", \
            "0.023614, 0.0332044, 0.0555055, 0.112536, 0.261932" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.489665, 0.49815, 0.511587, 0.538207, 0.602471", \
            "0.503584, 0.512091, 0.525518, 0.552137, 0.616399", \
            "0.532482, 0.540995, 0.554395, 0.581016, 0.645283", \
            "0.608421, 0.61693, 0.630353, 0.656973, 0.721235", \
            "0.791556, 0.800037, 0.813475, 0.840097, 0.90436" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0181949, 0.0244072, 0.0366914, 0.066536, 0.148068", \
            "0.0181886, 0.0245277, 0.0367032, 0.0665175, 0.148076", \
            "0.0179732, 0.0245362, 0.0366497, 0.0665125, 0.148088", \
            "0.0181681, 0.0245375, 0.0367004, 0.0665133, 0.148079", \
            "0.0181759, 0.0243764, 0.0366864, 0.0665452, 0.148074" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0461995, 0.0462583, 0.0463784, 0.0465651, 0.046759", \
            "0.045997, 0.0460533, 0.0461746, 0.0463619, 0.046555", \
            "0.0455975, 0.0456534, 0.0457746, 0.0459615, 0.046155", \
            "0.0446691, 0.044735, 0.0448505, 0.0450356, 0.0452289", \
            "0.043872, 0.0439304, 0.0440405, 0.0442252, 0.0444188" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0589239, 0.059063, 0.0592514, 0.0594395, 0.0596013", \
            "0.0582936, 0.0584575, 0.0586598, 0.0588534, 0.0590105", \
            "0.0577164, 0.0578587, 0.0580515, 0.0582351, 0.0583943", \
            "0.0570956, 0.0572835, 0.0574681, 0.0576511, 0.0578082", \
            "0.0565623, 0.0567138, 0.0569024, 0.0570924, 0.0572471" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0491197, 0.0491764, 0.0492853, 0.0494662, 0.0496601", \
            "0.0489159, 0.048977, 0.0490856, 0.049266, 0.0494601", \
            "0.0485077, 0.048568, 0.0486779, 0.0488592, 0.0490531", \
            "0.0476132, 0.0476628, 0.0477756, 0.0479572, 0.048151", \
            "0.0467658, 0.0468009, 0.0469155, 0.0470954, 0.047289" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0615913, 0.0617742, 0.0619613, 0.0621497, 0.0623124", \
            "0.0610602, 0.0612249, 0.0614252, 0.0616117, 0.0617717", \
            "0.0604735, 0.0606351, 0.0608247, 0.0610192, 0.0611829", \
            "0.0599153, 0.0600457, 0.0602347, 0.0604258, 0.0605919", \
            "0.0593359, 0.0594812, 0.0596732, 0.0598629, 0.0600225" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0518061, 0.0518485, 0.0519582, 0.0521365, 0.0523301", \
            "0.0516123, 0.0516507, 0.0517593, 0.0519382, 0.0521321", \
            "0.0511993, 0.0512392, 0.0513486, 0.0515257, 0.0517191", \
            "0.0502764, 0.050328, 0.0504369, 0.0506149, 0.050809", \
            "0.0494141, 0.0494609, 0.0495651, 0.0497426, 0.049937" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0641244, 0.0642527, 0.0644457, 0.0646389, 0.0648079", \
            "0.0636179, 0.0637606, 0.0639595, 0.064153, 0.0643198", \
            "0.0630263, 0.0631936, 0.0633824, 0.0635749, 0.0637425", \
            "0.0624309, 0.0626022, 0.0627928, 0.0629899, 0.063156", \
            "0.0619024, 0.0620345, 0.0622208, 0.0624183, 0.0625857" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0546965, 0.0547487, 0.0548489, 0.0550222, 0.0552172", \
            "0.0545015, 0.054554, 0.0546561, 0.0548292, 0.0550232", \
            "0.0540918, 0.0541404, 0.0542433, 0.0544152, 0.0546102", \
            "0.053182, 0.0532286, 0.0533268, 0.0534994, 0.0536932", \
            "0.0523093, 0.0523477, 0.0524475, 0.0526204, 0.0528151" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0668191, 0.0669736, 0.0671611, 0.0673648, 0.0675365", \
            "0.06634, 0.0665319, 0.0667242, 0.0669152, 0.067082", \
            "0.0658431, 0.0659697, 0.0661551, 0.0663547, 0.0665294", \
            "0.0652484, 0.0653776, 0.0655692, 0.0657664, 0.0659386", \
            "0.0646508, 0.064821, 0.0650108, 0.0652077, 0.0653752" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.057376, 0.0574072, 0.0575037, 0.0576732, 0.0578662", \
            "0.0571856, 0.0572196, 0.0573143, 0.0574822, 0.0576762", \
            "0.0567725, 0.0568086, 0.0569047, 0.0570712, 0.0572652", \
            "0.0558551, 0.0558897, 0.0559891, 0.0561582, 0.0563532", \
            "0.0549642, 0.0549979, 0.0550956, 0.0552641, 0.0554601" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0693164, 0.0694802, 0.0696703, 0.0698696, 0.070043", \
            "0.0689208, 0.0690605, 0.0692586, 0.0694535, 0.0696257", \
            "0.068362, 0.0685253, 0.0687141, 0.0689195, 0.069093", \
            "0.067812, 0.0679388, 0.068122, 0.0683258, 0.0685035", \
            "0.067261, 0.0673813, 0.0675709, 0.0677712, 0.0679457" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.060255, 0.0602922, 0.0603849, 0.0605503, 0.0607453", \
            "0.0600692, 0.0601031, 0.0601976, 0.0603633, 0.0605583", \
            "0.0596628, 0.059698, 0.0597891, 0.0599533, 0.0601483", \
            "0.0587481, 0.0587919, 0.0588817, 0.0590463, 0.0592413", \
            "0.057848, 0.0578843, 0.0579765, 0.0581402, 0.0583362" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0720947, 0.0722127, 0.0723971, 0.0726007, 0.0727814", \
            "0.0716806, 0.0718305, 0.0720143, 0.0722156, 0.0723936", \
            "0.0711844, 0.0713079, 0.0714957, 0.0716978, 0.071877", \
            "0.0705606, 0.0707224, 0.0709136, 0.0711165, 0.0712924", \
            "0.0700292, 0.0701776, 0.0703623, 0.0705719, 0.0707489" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0629216, 0.0629509, 0.0630356, 0.0631953, 0.0633893", \
            "0.0627365, 0.0627682, 0.062854, 0.0630123, 0.0632053", \
            "0.062335, 0.0623677, 0.0624452, 0.0626073, 0.0628003", \
            "0.0614312, 0.061454, 0.0615394, 0.0616993, 0.0618933", \
            "0.0605093, 0.0605468, 0.0606303, 0.0607902, 0.0609852" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.074589, 0.0747274, 0.0749091, 0.0751205, 0.0753028", \
            "0.0741984, 0.0743671, 0.0745669, 0.0747677, 0.0749429", \
            "0.0737487, 0.0738696, 0.0740492, 0.0742571, 0.0744411", \
            "0.073166, 0.0732845, 0.07347, 0.0736739, 0.0738559", \
            "0.0725982, 0.0727478, 0.0729388, 0.0731427, 0.0733208" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0658014, 0.0658241, 0.0659086, 0.0660635, 0.0662585", \
            "0.065624, 0.0656494, 0.0657278, 0.0658805, 0.0660765", \
            "0.065205, 0.0652319, 0.0653137, 0.0654694, 0.0656634", \
            "0.0643181, 0.0643473, 0.0644303, 0.0645864, 0.0647804", \
            "0.0634089, 0.0634324, 0.0635104, 0.0636654, 0.0638584" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0773373, 0.0774744, 0.0776642, 0.0778686, 0.0780508", \
            "0.0770142, 0.0771382, 0.0773237, 0.0775227, 0.0777061", \
            "0.0765008, 0.0766521, 0.0768419, 0.077051, 0.0772322", \
            "0.0759428, 0.0760747, 0.0762538, 0.0764668, 0.076652", \
            "0.0754374, 0.0755491, 0.075729, 0.0759363, 0.0761219" );
        }
      }
    }
  }
}
