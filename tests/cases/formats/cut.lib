library (test) {
  time_unit : "1ns";
  cell (test_buffer) {
    area : 4.8;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (X) {
      direction : output;
      function : "CLK & A";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template) {
          index