library (swapped) {
  cell ("own_1") {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.150, 0.250", \
                  "0.350, 0.450");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
      }
    }
  }
  cell ("garbled_1") {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.2x0", \
                  "0.300, 0.400");
        }
      }
    }
  }
  cell ("short_1") {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.200", \
                  "0.300");
        }
      }
    }
  }
}
