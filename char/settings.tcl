namespace eval ::char {
    # table indices: input transition (ns, 20 to 80%) and output load (pF)
    variable slews {0.01 0.04 0.1 0.25 0.6}
    variable loads {0.0005 0.002 0.005 0.012 0.03}

    # thresholds, as shares of VDD
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8
    variable settled 0.1

    # CLK edge under data arcs, pin capacitance and leakage (ns, 20 to 80%)
    variable clock_slew 0.1

    # grid point at which pulse widths are found, as indices into the tables
    variable pulse_point {0 2}

    # candidate pulse widths (ns) from 0.012 to about 1.14, each 1.05 times the
    # last, so that the table value lies within 5% of the true least width: a
    # pulse 10% shorter always fails, and 0.7 of it is always short of it
    variable pulse_widths {}
    for {set step 0} {$step < 94} {incr step} {
        lappend pulse_widths [format %.4g [expr {0.012 * 1.05 ** $step}]]
    }

    # times in the stimulus (ns)
    variable precharge_time 0.4
    variable evaluate_time 3.0
    variable reset_time 2.0
    variable data_delay 1.0
    variable leakage_window 0.3

    # each edge of a static cell's arc, after the input's ramp; the output
    # must have settled by the leakage window at its end
    variable static_window 6.0

    # node levels for the leakage operating point are read this long after
    # CLK, once each dynamic node has taken its branch
    variable leakage_settle 20.0
    variable time_step 5e-12
}
