/* a small library
   over two lines */
library (test) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (test_buffer) {
    area : 4.8;
    pin (X) {
      direction : output;
      function : "CLK & A";
    }
  }
  cell (test_other) {
    area : 2.4;
  }
}
