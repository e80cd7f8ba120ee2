library (delayline_ff_125C_1v95) {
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
  nom_temperature : 125;
  operating_conditions (ff_125C_1v95) {
    process : 1;
    voltage : 1.95;
    temperature : 125;
  }
  default_operating_conditions : ff_125C_1v95;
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
    cell_leakage_power : 254.352;
    leakage_power () {
      when : "!A & !S0 & !S1 & !S2";
      value : 254.569;
    }
    leakage_power () {
      when : "!A & !S0 & !S1 & S2";
      value : 254.351;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & !S2";
      value : 254.442;
    }
    leakage_power () {
      when : "!A & !S0 & S1 & S2";
      value : 254.225;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & !S2";
      value : 254.478;
    }
    leakage_power () {
      when : "!A & S0 & !S1 & S2";
      value : 254.26;
    }
    leakage_power () {
      when : "!A & S0 & S1 & !S2";
      value : 254.351;
    }
    leakage_power () {
      when : "!A & S0 & S1 & S2";
      value : 254.134;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & !S2";
      value : 254.57;
    }
    leakage_power () {
      when : "A & !S0 & !S1 & S2";
      value : 254.353;
    }
    leakage_power () {
      when : "A & !S0 & S1 & !S2";
      value : 254.444;
    }
    leakage_power () {
      when : "A & !S0 & S1 & S2";
      value : 254.226;
    }
    leakage_power () {
      when : "A & S0 & !S1 & !S2";
      value : 254.479;
    }
    leakage_power () {
      when : "A & S0 & !S1 & S2";
      value : 254.262;
    }
    leakage_power () {
      when : "A & S0 & S1 & !S2";
      value : 254.353;
    }
    leakage_power () {
      when : "A & S0 & S1 & S2";
      value : 254.135;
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
      capacitance : 0.00409284;
      rise_capacitance : 0.00409403;
      fall_capacitance : 0.00409165;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00285835;
      rise_capacitance : 0.00285918;
      fall_capacitance : 0.00285753;
      internal_power () {
        rise_power (scalar) { values ("-0.006463"); }
        fall_power (scalar) { values ("0.006457"); }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00467841;
      rise_capacitance : 0.00468042;
      fall_capacitance : 0.00467641;
      internal_power () {
        rise_power (scalar) { values ("-0.009800"); }
        fall_power (scalar) { values ("0.009786"); }
      }
    }
    pin (S2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00860603;
      rise_capacitance : 0.00860887;
      fall_capacitance : 0.00860318;
      internal_power () {
        rise_power (scalar) { values ("-0.017283"); }
        fall_power (scalar) { values ("0.017262"); }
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
            "0.351266, 0.36084, 0.376999, 0.412075, 0.50072", \
            "0.360431, 0.370025, 0.386165, 0.421248, 0.509908", \
            "0.379013, 0.388629, 0.404763, 0.439843, 0.528495", \
            "0.424394, 0.433972, 0.45013, 0.485207, 0.573855", \
            "0.492827, 0.502415, 0.518604, 0.553695, 0.642344" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0244231, 0.0337965, 0.0536958, 0.104071, 0.238349", \
            "0.0244563, 0.0338538, 0.0536665, 0.104068, 0.238348", \
            "0.0243092, 0.0338038, 0.0536183, 0.104033, 0.238338", \
            "0.0244449, 0.0338224, 0.0536964, 0.104074, 0.238341", \
            "0.0244832, 0.0339287, 0.0537956, 0.104137, 0.23837" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.364952, 0.374135, 0.389665, 0.421882, 0.501382", \
            "0.375092, 0.384271, 0.399801, 0.432019, 0.511518", \
            "0.397813, 0.407012, 0.422536, 0.454751, 0.534252", \
            "0.460031, 0.469213, 0.484744, 0.516962, 0.596459", \
            "0.600076, 0.609294, 0.624844, 0.657076, 0.736576" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0195181, 0.0277425, 0.0438516, 0.0829214, 0.188066", \
            "0.0194929, 0.0277347, 0.0438575, 0.0829267, 0.188065", \
            "0.0195643, 0.0276354, 0.0437842, 0.0829425, 0.188055", \
            "0.0195103, 0.0277443, 0.0438601, 0.0829277, 0.188067", \
            "0.0197169, 0.0277665, 0.0438399, 0.0829878, 0.188086" );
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
            "0.380839, 0.390546, 0.406788, 0.441897, 0.530551", \
            "0.390027, 0.399754, 0.415975, 0.451092, 0.53976", \
            "0.408625, 0.418366, 0.43459, 0.4697, 0.558357", \
            "0.454415, 0.464119, 0.480365, 0.515474, 0.604124", \
            "0.527301, 0.537047, 0.553311, 0.588434, 0.677092" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0249673, 0.0343545, 0.0540799, 0.104274, 0.23843", \
            "0.0249533, 0.0343803, 0.0540396, 0.104268, 0.238428", \
            "0.0247417, 0.0342891, 0.0539881, 0.104265, 0.238417", \
            "0.0249627, 0.0343423, 0.0540903, 0.104276, 0.238425", \
            "0.0250987, 0.0345072, 0.0541883, 0.104337, 0.238446" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.390251, 0.399509, 0.415141, 0.447444, 0.527005", \
            "0.400733, 0.409976, 0.425605, 0.457908, 0.537469", \
            "0.423571, 0.432852, 0.448484, 0.480781, 0.560346", \
            "0.485739, 0.494982, 0.510612, 0.542916, 0.622475", \
            "0.629405, 0.638698, 0.65434, 0.686654, 0.766214" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0198975, 0.0281476, 0.0442312, 0.0831772, 0.188197", \
            "0.0197876, 0.028096, 0.0442347, 0.0831866, 0.188192", \
            "0.020039, 0.0281268, 0.044112, 0.0831577, 0.188201", \
            "0.0197913, 0.0280977, 0.0442386, 0.0831893, 0.188193", \
            "0.0200452, 0.0280933, 0.0441818, 0.0832094, 0.188212" );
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
            "0.408915, 0.418767, 0.435069, 0.470208, 0.558875", \
            "0.418145, 0.427996, 0.444301, 0.479437, 0.568088", \
            "0.436776, 0.446606, 0.46292, 0.498053, 0.586709", \
            "0.482795, 0.492643, 0.508942, 0.544084, 0.632756", \
            "0.559362, 0.569242, 0.585574, 0.620719, 0.709377" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0252569, 0.0347889, 0.0543139, 0.104428, 0.238493", \
            "0.0250721, 0.0346903, 0.0543391, 0.104402, 0.238484", \
            "0.0253318, 0.0347101, 0.0544334, 0.104414, 0.238497", \
            "0.0253508, 0.0348342, 0.05436, 0.104445, 0.238487", \
            "0.0252765, 0.0347556, 0.0544901, 0.104466, 0.238523" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.41365, 0.423005, 0.438731, 0.471106, 0.550718", \
            "0.424378, 0.433726, 0.449453, 0.481831, 0.561442", \
            "0.44741, 0.456763, 0.47248, 0.504856, 0.584468", \
            "0.509465, 0.518814, 0.534541, 0.56692, 0.646529", \
            "0.655659, 0.66502, 0.680758, 0.713146, 0.792753" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0204187, 0.0285349, 0.0444737, 0.083357, 0.188325", \
            "0.0204013, 0.0285704, 0.0445346, 0.0833689, 0.188324", \
            "0.0202994, 0.0284018, 0.0444583, 0.0833804, 0.188318", \
            "0.0203979, 0.0285743, 0.0445432, 0.0833748, 0.188324", \
            "0.020474, 0.0286154, 0.0445542, 0.0833808, 0.188338" );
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
            "0.438116, 0.448102, 0.464515, 0.499698, 0.588373", \
            "0.447366, 0.457343, 0.473759, 0.50894, 0.59761", \
            "0.466008, 0.475966, 0.492394, 0.527574, 0.616246", \
            "0.512328, 0.522316, 0.538724, 0.57391, 0.662594", \
            "0.592579, 0.602564, 0.619013, 0.654202, 0.742867" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025654, 0.0352447, 0.0547616, 0.104644, 0.238586", \
            "0.0257478, 0.0351425, 0.0548302, 0.104638, 0.238587", \
            "0.0259212, 0.0353397, 0.0548329, 0.104654, 0.238599", \
            "0.025793, 0.0353516, 0.0547606, 0.104677, 0.238587", \
            "0.0260336, 0.0354615, 0.0549627, 0.104737, 0.238614" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.438663, 0.44809, 0.463907, 0.496357, 0.576009", \
            "0.449611, 0.459028, 0.474846, 0.5073, 0.586951", \
            "0.472781, 0.482208, 0.498019, 0.530468, 0.610122", \
            "0.534811, 0.544225, 0.560042, 0.592497, 0.672147", \
            "0.682792, 0.692199, 0.708012, 0.740472, 0.82012" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.020796, 0.0289293, 0.0448229, 0.0835549, 0.188442", \
            "0.0207629, 0.0289565, 0.044886, 0.0835968, 0.188436", \
            "0.020734, 0.0288102, 0.04474, 0.0835785, 0.188441", \
            "0.0207459, 0.0289497, 0.0448954, 0.0836041, 0.188435", \
            "0.0205346, 0.0288399, 0.0449168, 0.0836351, 0.188428" );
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
            "0.46593, 0.476011, 0.492534, 0.527756, 0.616434", \
            "0.475162, 0.485255, 0.501777, 0.537002, 0.625683", \
            "0.493811, 0.503918, 0.520413, 0.555659, 0.644333", \
            "0.540392, 0.550487, 0.567001, 0.602223, 0.690901", \
            "0.623523, 0.633637, 0.650169, 0.685396, 0.774074" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0263641, 0.0358184, 0.0552589, 0.104897, 0.238681", \
            "0.0263609, 0.0358558, 0.0552407, 0.104883, 0.238683", \
            "0.0262017, 0.0357712, 0.0551893, 0.104895, 0.238679", \
            "0.0262636, 0.035681, 0.0552345, 0.104865, 0.238685", \
            "0.0263772, 0.0358024, 0.055316, 0.10491, 0.2387" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.46189, 0.471378, 0.487265, 0.519786, 0.59947", \
            "0.472987, 0.482484, 0.498381, 0.530899, 0.610585", \
            "0.49633, 0.505809, 0.521692, 0.554212, 0.633896", \
            "0.558298, 0.567795, 0.583694, 0.616215, 0.695897", \
            "0.707437, 0.7169, 0.732801, 0.765328, 0.845008" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.020917, 0.0291043, 0.0451295, 0.083786, 0.18854", \
            "0.0211067, 0.029222, 0.0450747, 0.0837605, 0.188547", \
            "0.0208971, 0.0291171, 0.0451746, 0.083803, 0.188532", \
            "0.0211347, 0.0292657, 0.0451139, 0.0837523, 0.188547", \
            "0.0209833, 0.029246, 0.0452288, 0.0838279, 0.188529" );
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
            "0.494838, 0.505079, 0.521723, 0.557009, 0.645715", \
            "0.504094, 0.51434, 0.53097, 0.566256, 0.654973", \
            "0.522766, 0.533009, 0.549649, 0.584939, 0.673645", \
            "0.569591, 0.579821, 0.596462, 0.631745, 0.720445", \
            "0.655594, 0.665859, 0.6825, 0.7178, 0.806515" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0268385, 0.0364073, 0.0556979, 0.105151, 0.2388", \
            "0.0267524, 0.0363882, 0.055647, 0.105161, 0.238799", \
            "0.0268608, 0.0363183, 0.0556724, 0.105172, 0.23879", \
            "0.0268527, 0.0363371, 0.0557237, 0.105153, 0.238801", \
            "0.0268105, 0.0364573, 0.0556993, 0.105202, 0.238798" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.486731, 0.496286, 0.512256, 0.544847, 0.624558", \
            "0.497978, 0.507543, 0.523525, 0.556115, 0.635825", \
            "0.521448, 0.530998, 0.546966, 0.579557, 0.659267", \
            "0.583418, 0.592983, 0.608968, 0.641561, 0.72127", \
            "0.733284, 0.742841, 0.758816, 0.791411, 0.871119" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0213365, 0.029441, 0.0454499, 0.0839843, 0.188641", \
            "0.0214582, 0.0295958, 0.0454088, 0.0839496, 0.188646", \
            "0.021331, 0.0294573, 0.0454741, 0.0839944, 0.188637", \
            "0.0214924, 0.029648, 0.045457, 0.083962, 0.188645", \
            "0.0213667, 0.029467, 0.0454813, 0.0840019, 0.188645" );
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
            "0.52244, 0.532801, 0.549546, 0.584882, 0.673604", \
            "0.531718, 0.542073, 0.558821, 0.594139, 0.682876", \
            "0.550418, 0.560776, 0.577523, 0.612858, 0.701582", \
            "0.597342, 0.607712, 0.624458, 0.659801, 0.748526", \
            "0.685676, 0.696061, 0.712821, 0.74817, 0.836896" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0272087, 0.0368247, 0.0560608, 0.105393, 0.238892", \
            "0.0272429, 0.0367941, 0.0560972, 0.105392, 0.238886", \
            "0.0271925, 0.0368137, 0.0560885, 0.105356, 0.238899", \
            "0.027233, 0.0368749, 0.0560713, 0.105413, 0.238891", \
            "0.0272994, 0.0369379, 0.0561265, 0.105444, 0.238904" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.509777, 0.519394, 0.535461, 0.568122, 0.647852", \
            "0.521206, 0.530815, 0.546861, 0.579521, 0.659251", \
            "0.544732, 0.554349, 0.570417, 0.603078, 0.682808", \
            "0.606762, 0.616381, 0.632433, 0.665092, 0.744823", \
            "0.757051, 0.766658, 0.782725, 0.815388, 0.895116" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0217959, 0.0300074, 0.0458283, 0.084201, 0.188717", \
            "0.0217054, 0.0298479, 0.0457848, 0.0841874, 0.188727", \
            "0.0217996, 0.0300094, 0.0458278, 0.0842004, 0.188718", \
            "0.0217348, 0.0297555, 0.0457387, 0.084167, 0.188734", \
            "0.0217468, 0.0299817, 0.0458401, 0.0842129, 0.188719" );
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
            "0.551186, 0.561682, 0.578568, 0.613962, 0.702733", \
            "0.560452, 0.570936, 0.587823, 0.623235, 0.711999", \
            "0.579188, 0.589684, 0.606571, 0.641981, 0.730737", \
            "0.626294, 0.6368, 0.65368, 0.68909, 0.777862", \
            "0.716981, 0.727501, 0.744406, 0.779822, 0.868577" );
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0277652, 0.0373556, 0.0565897, 0.105698, 0.239024", \
            "0.0275912, 0.0374119, 0.0565442, 0.105666, 0.239033", \
            "0.0277767, 0.0373864, 0.0566228, 0.105685, 0.239039", \
            "0.0278121, 0.0374212, 0.0565688, 0.105698, 0.239023", \
            "0.0278243, 0.0374781, 0.0566757, 0.10573, 0.239051" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.534481, 0.544173, 0.560323, 0.593057, 0.672804", \
            "0.546037, 0.555708, 0.571838, 0.604569, 0.684317", \
            "0.569666, 0.579354, 0.595505, 0.628237, 0.707984", \
            "0.631724, 0.641409, 0.657543, 0.690274, 0.770023", \
            "0.782281, 0.79195, 0.808094, 0.840827, 0.920574" );
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0221582, 0.0303697, 0.0461377, 0.0843996, 0.188804", \
            "0.0220836, 0.0302276, 0.0460996, 0.0843862, 0.188816", \
            "0.0221466, 0.0303627, 0.0461394, 0.0844013, 0.188801", \
            "0.0221357, 0.0300993, 0.0460423, 0.0843588, 0.188822", \
            "0.0220588, 0.0303021, 0.0461363, 0.0844053, 0.188814" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0503028, 0.0502023, 0.0501574, 0.0501787, 0.0502533", \
            "0.0499606, 0.0498594, 0.0498151, 0.0498375, 0.0499116", \
            "0.0495223, 0.0494233, 0.0493791, 0.0494006, 0.0494742", \
            "0.0488888, 0.0488003, 0.0487502, 0.0487724, 0.0488465", \
            "0.0492976, 0.0491866, 0.0491383, 0.0491545, 0.049224" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0622156, 0.0621915, 0.0622592, 0.0623799, 0.0625075", \
            "0.0617147, 0.0616812, 0.0617463, 0.0618707, 0.0619968", \
            "0.0611401, 0.0611212, 0.0611822, 0.0613034, 0.061434", \
            "0.0606833, 0.0606593, 0.0607265, 0.060847, 0.0609732", \
            "0.0614309, 0.0613912, 0.0614583, 0.0615804, 0.0617006" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0543187, 0.0542017, 0.0541363, 0.0541359, 0.0541949", \
            "0.0539806, 0.0538638, 0.0537979, 0.0537982, 0.0538572", \
            "0.0535448, 0.0534304, 0.0533657, 0.0533647, 0.0534227", \
            "0.0529093, 0.0528046, 0.0527327, 0.0527324, 0.0527911", \
            "0.0533074, 0.0531875, 0.0531168, 0.0531097, 0.0531647" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0659481, 0.0658858, 0.0659365, 0.0660597, 0.0661854", \
            "0.065489, 0.0654372, 0.065488, 0.0656081, 0.0657348", \
            "0.0649536, 0.0648997, 0.064955, 0.0650721, 0.0651977", \
            "0.0644953, 0.0644331, 0.0644842, 0.064607, 0.0647312", \
            "0.0651033, 0.065042, 0.0650932, 0.0652115, 0.0653318" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.058059, 0.057929, 0.0578452, 0.0578251, 0.0578681", \
            "0.057723, 0.0575961, 0.0575113, 0.0574904, 0.0575334", \
            "0.0572896, 0.0571655, 0.0570816, 0.0570589, 0.0571019", \
            "0.0566645, 0.0565433, 0.0564533, 0.0564323, 0.0564763", \
            "0.057039, 0.0569095, 0.0568173, 0.0567899, 0.0568309" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0694244, 0.0693632, 0.0693967, 0.0695063, 0.0696348", \
            "0.069027, 0.068958, 0.068986, 0.0691006, 0.0692278", \
            "0.0685204, 0.0684425, 0.0684776, 0.0685927, 0.0687184", \
            "0.0680462, 0.0679809, 0.0680137, 0.0681247, 0.0682522", \
            "0.0685522, 0.0684691, 0.0685026, 0.0686179, 0.0687381" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0620742, 0.0619299, 0.0618265, 0.0617836, 0.0618096", \
            "0.0617422, 0.0616, 0.0614961, 0.0614529, 0.0614789", \
            "0.0613147, 0.0611778, 0.0610699, 0.0610245, 0.0610525", \
            "0.060696, 0.06056, 0.0604507, 0.0604069, 0.0604349", \
            "0.0610413, 0.060906, 0.0607915, 0.0607425, 0.0607665" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0731933, 0.0731034, 0.0731281, 0.0732316, 0.0733548", \
            "0.0728119, 0.0727305, 0.0727596, 0.0728582, 0.0729832", \
            "0.0723333, 0.0722565, 0.0722769, 0.0723783, 0.0725045", \
            "0.0718746, 0.0717901, 0.0718144, 0.0719162, 0.0720398", \
            "0.0722814, 0.0721884, 0.0722057, 0.0723115, 0.0724332" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0658141, 0.0656617, 0.0655395, 0.0654766, 0.0654866", \
            "0.0654822, 0.0653329, 0.0652127, 0.0651469, 0.0651579", \
            "0.065066, 0.0649165, 0.0647825, 0.0647225, 0.0647335", \
            "0.064457, 0.0643022, 0.0641787, 0.0641139, 0.0641259", \
            "0.0647724, 0.0646258, 0.0644948, 0.0644265, 0.0644345" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.076722, 0.0766116, 0.0766174, 0.0767178, 0.0768395", \
            "0.0763797, 0.0762715, 0.0762723, 0.0763752, 0.0764953", \
            "0.0759237, 0.0758131, 0.0758214, 0.0759204, 0.0760401", \
            "0.0754669, 0.0753533, 0.07536, 0.0754611, 0.0755809", \
            "0.0757715, 0.0756731, 0.0756811, 0.0757744, 0.075895" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & !S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0698332, 0.0696694, 0.069528, 0.0694412, 0.0694342", \
            "0.069517, 0.0693437, 0.0692035, 0.0691155, 0.0691095", \
            "0.0690812, 0.0689204, 0.068778, 0.0686931, 0.0686871", \
            "0.0684957, 0.0683254, 0.0681841, 0.0680975, 0.0680915", \
            "0.0687888, 0.0686254, 0.0684783, 0.0683892, 0.0683792" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0805043, 0.0803928, 0.0803868, 0.0804727, 0.080594", \
            "0.0801898, 0.0800722, 0.0800702, 0.0801555, 0.0802774", \
            "0.0797689, 0.0796433, 0.079635, 0.0797263, 0.0798462", \
            "0.0793045, 0.0791906, 0.0791834, 0.0792704, 0.0793917", \
            "0.0795668, 0.0794392, 0.0794329, 0.0795224, 0.0796373" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & !S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0735787, 0.0734085, 0.0732478, 0.0731394, 0.0731164", \
            "0.0732656, 0.0730828, 0.0729202, 0.0728147, 0.0727907", \
            "0.0728401, 0.0726702, 0.0725092, 0.0724033, 0.0723803", \
            "0.0722594, 0.0720737, 0.0719174, 0.0718107, 0.0717867", \
            "0.0725365, 0.0723601, 0.0721975, 0.0720884, 0.0720624" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.084069, 0.0839239, 0.0839038, 0.0839888, 0.0841025", \
            "0.0837676, 0.0836299, 0.0836116, 0.0836926, 0.0838069", \
            "0.0833534, 0.0832207, 0.083203, 0.0832809, 0.0833982", \
            "0.0829128, 0.0827711, 0.0827531, 0.0828346, 0.0829485", \
            "0.0831064, 0.0829676, 0.0829455, 0.0830267, 0.0831432" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S2 & S1 & S0";
        rise_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0776077, 0.0774254, 0.0772414, 0.077113, 0.077071", \
            "0.0772746, 0.0770782, 0.0769075, 0.0767813, 0.0767383", \
            "0.076872, 0.0766882, 0.0765087, 0.0763808, 0.0763388", \
            "0.0763032, 0.076104, 0.0759299, 0.0758023, 0.0757593", \
            "0.0765701, 0.0763762, 0.0761983, 0.0760681, 0.0760231" );
        }
        fall_power (energy_template) {
          index_1 ("0.01, 0.04, 0.1, 0.25, 0.6");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0878856, 0.0877345, 0.0876997, 0.0877718, 0.0878873", \
            "0.0876174, 0.0874574, 0.0874211, 0.0874968, 0.0876106", \
            "0.0872266, 0.0870666, 0.0870319, 0.0871085, 0.087219", \
            "0.0867846, 0.0866268, 0.0865912, 0.0866661, 0.0867795", \
            "0.0869223, 0.0867763, 0.0867431, 0.0868113, 0.086925" );
        }
      }
    }
  }
}
