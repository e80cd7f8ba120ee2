library ("estimate_cases") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hs__dfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0030000000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017700000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hs__maj3_1") {
        pin ("A") {
            capacitance : 0.0053500000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0048700000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0053900000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
        }
    }
    cell ("sky130_fd_sc_hs__xnor2_1") {
        pin ("A") {
            capacitance : 0.0050700000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0046900000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
        }
    }
}
