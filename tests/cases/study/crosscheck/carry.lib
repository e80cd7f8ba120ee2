library (cases) {
  cell (scarp__carry_1) {
    area : 20.0;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      min_pulse_width_high : 0.3195;
      min_pulse_width_low : 0.1849;
    }
  }
}
