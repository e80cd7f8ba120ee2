library (cases) {
  cell (scarp__carry_1) {
    area : 20.0;
    pin (CI1) {
      direction : input;
      capacitance : 0.000856519;
      rise_capacitance : 0.000812233;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
    }
  }
}
