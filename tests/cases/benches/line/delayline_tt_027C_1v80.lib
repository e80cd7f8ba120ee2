/* stand-in for the delay line's tt Liberty: the code 4 arc of the draft delay cell, from one ngspice run at tt */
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
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3");
    index_2 ("0.002, 0.01");
  }
  cell (scarp__delay3_1) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0038;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.001;
    }
    pin (S2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & !S0";
        sdf_cond : "S2 == 1'b1 && S1 == 1'b0 && S0 == 1'b0";
        cell_rise (delay_template) {
          values ("0.1624, 0.3202", "0.2494, 0.4093");
        }
        rise_transition (delay_template) {
          values ("0.1058, 0.2193", "0.1185, 0.2270");
        }
        cell_fall (delay_template) {
          values ("0.8497, 0.9273", "0.9798, 1.0574");
        }
        fall_transition (delay_template) {
          values ("0.0629, 0.1129", "0.0627, 0.1130");
        }
      }
    }
  }
}
