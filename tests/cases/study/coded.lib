library (coded) {
  cell ("up_1") {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.300, 0.400", \
                  "0.500, 0.600");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.500, 0.600", \
                  "0.700, 0.800");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.200, 0.300", \
                  "0.400, 0.500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.700, 0.800", \
                  "0.900, 1.000");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.250, 0.350", \
                  "0.450, 0.550");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.800, 0.900", \
                  "1.000, 1.100");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.600, 0.700", \
                  "0.800, 0.900");
        }
      }
    }
  }
  cell ("down_1") {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.600, 0.700", \
                  "0.800, 0.900");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.800, 0.900", \
                  "1.000, 1.100");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.250, 0.350", \
                  "0.450, 0.550");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.700, 0.800", \
                  "0.900, 1.000");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.200, 0.300", \
                  "0.400, 0.500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.500, 0.600", \
                  "0.700, 0.800");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.300, 0.400", \
                  "0.500, 0.600");
        }
      }
    }
  }
  cell ("gap_1") {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.300, 0.400", \
                  "0.500, 0.600");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.500, 0.600", \
                  "0.700, 0.800");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.200, 0.300", \
                  "0.400, 0.500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.700, 0.800", \
                  "0.900, 1.000");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.250, 0.350", \
                  "0.450, 0.550");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.800, 0.900", \
                  "1.000, 1.100");
        }
      }
    }
  }
  cell ("stray_1") {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.300, 0.400", \
                  "0.500, 0.600");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.100, 0.200", \
                  "0.300, 0.400");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.500, 0.600", \
                  "0.700, 0.800");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.200, 0.300", \
                  "0.400, 0.500");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.700, 0.800", \
                  "0.900, 1.000");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & !S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.250, 0.350", \
                  "0.450, 0.550");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S2 & S1 & !S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.800, 0.900", \
                  "1.000, 1.100");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "S3 & S2 & S1 & S0";
        cell_rise (table) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.003");
          values ("0.600, 0.700", \
                  "0.800, 0.900");
        }
      }
    }
  }
}
