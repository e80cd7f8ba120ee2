library (test) {
  time_unit : "1ns;
}
