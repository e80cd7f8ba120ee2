/* timing group of code 2 (S1 & !S0) of delay2.A.tcl, as char/liberty.tcl writes it; each value checked against that file */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S1 & !S0";
        sdf_cond : "S1 && ~S0";
        cell_rise (delay_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ( \
            "0.3, 0.302", \
            "0.31, 0.312" );
        }
        rise_transition (delay_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ( \
            "0.03, 0.04", \
            "0.031, 0.041" );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ( \
            "0.45, 0.452", \
            "0.46, 0.462" );
        }
        fall_transition (delay_template) {
          index_1 ("0.05, 0.2");
          index_2 ("0.002, 0.01");
          values ( \
            "0.025, 0.035", \
            "0.026, 0.036" );
        }
      }
