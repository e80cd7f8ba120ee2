library (delayline_tt_027C_1v80) {
  time_unit : "1ns";
  cell (scarp__delay3_1) {
    area : 9.6;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (S0) { direction : input; capacitance : 0.001; }
    pin (S1) { direction : input; capacitance : 0.001; }
    pin (S2) { direction : input; capacitance : 0.001; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & !S1 & !S0";
        cell_rise (delay_template) { values ( "0.100, 0.150", "0.150, 0.200" ); }
        cell_fall (delay_template) { values ( "0.200, 0.250", "0.250, 0.300" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & !S1 & S0";
        cell_rise (delay_template) { values ( "0.150, 0.200", "0.200, 0.250" ); }
        cell_fall (delay_template) { values ( "0.400, 0.450", "0.450, 0.500" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & S1 & !S0";
        cell_rise (delay_template) { values ( "0.200, 0.250", "0.250, 0.300" ); }
        cell_fall (delay_template) { values ( "0.600, 0.650", "0.650, 0.700" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S2 & S1 & S0";
        cell_rise (delay_template) { values ( "0.250, 0.300", "0.300, 0.350" ); }
        cell_fall (delay_template) { values ( "0.800, 0.850", "0.850, 0.900" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & !S1 & !S0";
        cell_rise (delay_template) { values ( "0.300, 0.350", "0.350, 0.400" ); }
        cell_fall (delay_template) { values ( "1.000, 1.050", "1.050, 1.100" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & !S1 & S0";
        cell_rise (delay_template) { values ( "0.350, 0.400", "0.400, 0.450" ); }
        cell_fall (delay_template) { values ( "1.200, 1.250", "1.250, 1.300" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & S1 & !S0";
        cell_rise (delay_template) { values ( "0.400, 0.450", "0.450, 0.500" ); }
        cell_fall (delay_template) { values ( "1.400, 1.450", "1.450, 1.500" ); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S2 & S1 & S0";
        cell_rise (delay_template) { values ( "0.450, 0.500", "0.500, 0.550" ); }
        cell_fall (delay_template) { values ( "1.600, 1.650", "1.650, 1.700" ); }
      }
    }
  }
}
