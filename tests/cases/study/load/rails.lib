library (cases) {
  cell (scarp__carry_1) {
    area : 20.0;
    pin (CI0) {
      direction : input;
      capacitance : 0.00088;
    }
    pin (CI1) {
      direction : input;
      capacitance : 0.000843;
    }
  }
  cell (scarp__bypass4_1) {
    area : 20.0;
    pin (CI0) {
      direction : input;
      capacitance : 0.0007;
    }
    pin (CI1) {
      direction : input;
      capacitance : 0.0009;
    }
    pin (CR0) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (CR1) {
      direction : input;
      capacitance : 0.0011;
    }
  }
}
