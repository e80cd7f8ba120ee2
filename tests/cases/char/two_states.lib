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
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.001, 0.01, 0.03");
          values ( \
            "0.1, 0.2, 0.3", \
            "0.11, 0.21, 0.31", \
            "0.12, 0.22, 0.32" );
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.001, 0.01, 0.03");
          values ( "0.3, 0.4, 0.5", "0.31, 0.41, 0.51", "0.32, 0.42, 0.52" );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.001, 0.01, 0.03");
          values ( "0.05, 0.06, 0.07", "0.15, 0.16, 0.17", "0.25, 0.26, 0.27" );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational_rise;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.6");
          index_2 ("0.001, 0.01, 0.03");
          values ( "0.05, 0.06, 0.07", "0.15, 0.19, 0.17", "0.25, 0.26, 0.27" );
        }
      }
    }
  }
}
