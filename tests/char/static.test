source [file join [file dirname [file normalize [info script]]] common.tcl]

set delay [::char::read_description [file join $root cells scarp__delay3_1.char.tcl]]
set corner {name ss process ss vdd 1.6 temp 125 res typ cap typ}

# descriptions
test static-description {a description without a clock is a static cell with a static and a data group} -body {
    list [dict get $delay clock] [::char::is_static $delay] [::char::groups $delay] \
        [::char::groups [::char::read_description [case delay2.char.tcl]]]
} -result {{} 1 {static A} {static A}}

test static-missing-pin {a data arc of a static cell to a missing pin fails} -body {
    ::char::read_description [variant static_missing_pin {arc A X} {arc A Y} delay2.char.tcl]
} -returnCodes error -match glob -result {*test_delay: arc A Y names no input and output of the cell}

test static-dynamic {a dynamic node in a cell without a clock fails} -body {
    ::char::read_description [variant static_dynamic {} {dynamic N1 X} delay2.char.tcl]
} -returnCodes error -match glob -result {*test_delay: dynamic nodes or a precharge need a clock pin}

test static-clock-arc {a nearest_arc from a clock that the static cell lacks fails} -body {
    ::char::read_description [variant static_clock_arc {} {nearest_arc CLK X rise A X rise} delay2.char.tcl]
} -returnCodes error -match glob -result {*nearest_arc CLK X names no arc of the cell}

test static-no-group {a static cell has no clock or pulse group} -body {
    ::char::group_points $delay $corner pulse {}
} -returnCodes error -result {scarp__delay3_1: no group pulse}

# codes
test code-orders {the later pin is the more significant, from states in either order} -body {
    list [::char::state_code {S0 1 S1 0 S2 0}] [::char::state_code {S0 0 S1 0 S2 1}] \
        [::char::code_text {S0 1 S1 0 S2 1}]
} -result {1 4 {S2 & !S1 & S0}}

test code-cases {the arc's cases come in code order, each with the rising edge} -body {
    lmap case [::char::coded_cases $delay {from A to X}] {
        list [lindex $case 0] [::char::state_code [lindex $case 1]]
    }
} -result {{rise 0} {rise 1} {rise 2} {rise 3} {rise 4} {rise 5} {rise 6} {rise 7}}

# points
set points [::char::group_points $delay $corner A {}]

test points-count {one transient for each code and grid point} -body {
    list [llength $points] [lsort -unique [lmap point $points {dict get $point kind}]]
} -result {200 combinational}

test points-order {codes in order, each over the whole grid} -body {
    lmap index {0 24 25 199} {
        set point [lindex $points $index]
        list [dict get $point state] [dict get $point slew] [dict get $point load]
    }
} -result {{{S0 0 S1 0 S2 0} 0 0} {{S0 0 S1 0 S2 0} 4 4} {{S0 1 S1 0 S2 0} 0 0} {{S0 1 S1 1 S2 1} 4 4}}

test points-wave {A rises and falls, each edge followed by the window, and the code is held} -body {
    set point [lindex $points 199]
    list [dict get $point waves] [dict get $point windows] [dict get $point end]
} -result {{S0 {0 1.6 1 1.6} S1 {0 1.6 1 1.6} S2 {0 1.6 1 1.6} A {0 0 0.4 0 1.4 1.6 7.4 1.6 8.4 0}} {rise 7.0 fall 7.0} 14.4}

test points-measures {delays from A's own edges, settling read before each leakage window} -body {
    set measures [dict get [lindex $points 199] measures]
    lmap name {rise_delay fall_delay top bottom} {dict get $measures $name}
} -result {{trig v(A) val=0.8 rise=1 targ v(X) val=0.8 rise=1} {trig v(A) val=0.8 fall=1 targ v(X) val=0.8 fall=1} {find v(X) at=7.1e-9} {find v(X) at=14.1e-9}}

test points-static {leakage in every state and each input's charge, with no clock source} -body {
    set static [::char::group_points $delay $corner static {}]
    set pins [lsearch -all -inline -index 1 $static pin]
    list [llength [lsearch -all -index 1 $static leakage]] [lmap point $pins {dict get $point pin}] \
        [dict get [lindex $pins 0] state] [dict keys [dict get [lindex $pins 0] waves]]
} -result {16 {A S0 S1 S2} {A 0 S0 0 S1 0 S2 0} {S0 S1 S2 A}}

# window limits
proc edge_point {args} {
    set values [dict merge {pre 0.01 top 1.8 bottom 0.01 rise_delay 1e-10 rise_slew 2e-11
        fall_delay 1e-10 fall_slew 2e-11} $args]
    dict create kind combinational output X slew 0 load 0 state {S0 1} values $values
}
set tt {name tt process tt vdd 1.8 temp 27 res typ cap typ}

test window-inside {outputs settled just inside 0.9 and 0.1 VDD pass} -body {
    llength [::char::check_results $delay $tt [list [edge_point top 1.6201 bottom 0.1799 pre 0.1799]]]
} -result 1

test window-rise {an output just short of 0.9 VDD at the rise window's leakage fails} -body {
    ::char::check_results $delay $tt [list [edge_point top 1.6199]]
} -returnCodes error -match glob -result {*X was only at 1.6199 V when the rise window's leakage was taken, so the window is too short}

test window-fall {an output just above 0.1 VDD at the fall window's leakage fails} -body {
    ::char::check_results $delay $tt [list [edge_point bottom 0.1801]]
} -returnCodes error -match glob -result {*X was still at 0.1801 V when the fall window's leakage was taken, so the window is too short}

test window-pre {an output just above 0.1 VDD before its edge fails} -body {
    ::char::check_results $delay $tt [list [edge_point pre 0.1801]]
} -returnCodes error -match glob -result {*X reached 0.1801 V before its edge}

test window-delay {a fall delay of zero fails} -body {
    ::char::check_results $delay $tt [list [edge_point fall_delay 0]]
} -returnCodes error -match glob -result {*state S0 1: fall_delay 0 is not positive}

test window-short-run {a window too short for the slowest code at ss fails in ngspice} -setup {
    set saved [list $::char::static_window $::char::slews $::char::loads]
    set ::char::static_window 0.05
    set ::char::slews {0.6}
    set ::char::loads {0.03}
    set folder [makeDirectory short_window]
} -body {
    set slow [::char::find_corner [::char::read_corners [file join $root signoff delayline.limits.toml]] ss_125C_1v60]
    set point [lrange [::char::group_points $delay $slow A {}] end end]
    set deck [::char::write_deck $delay $slow [case delay3_draft.cdl] [dict get $delay ports] $point short]
    ::char::check_results $delay $slow [::char::read_log [::char::run_ngspice $deck $folder] $point]
} -cleanup {
    lassign $saved ::char::static_window ::char::slews ::char::loads
    removeDirectory short_window
} -returnCodes error -match glob -result {ngspice: Error: measure*}

# liberty
test liberty-code {one combinational timing group for a code, with both edges} -body {
    set text [delay_liberty [delay_cell]]
    set lines [split $text \n]
    set start [lsearch -exact $lines {        when : "S1 & !S0";}]
    set lines [lrange $lines [expr {$start - 4}] end]
    set text [join [lrange $lines 0 [lsearch -exact $lines "      \}"]] \n]
    set expected [join [lrange [split [string trimright [read_case delay2.timing.lib] \n] \n] 1 end] \n]
    expr {$text eq $expected ? "same" : $text}
} -result same

test liberty-order {timing and power groups in code order, with no clock attribute} -body {
    set text [delay_liberty [delay_cell]]
    list [regexp -all -inline {when : "[!S01 &]*";} [string range $text [string first "pin (X)" $text] end]] \
        [regexp -all {clock|pulse|combinational_rise} $text]
} -result {{{when : "!S1 & !S0";} {when : "!S1 & S0";} {when : "S1 & !S0";} {when : "S1 & S0";} {when : "!S1 & !S0";} {when : "!S1 & S0";} {when : "S1 & !S0";} {when : "S1 & S0";}} 0}

test liberty-energy {rise energy less leakage and C V^2, fall energy less leakage (code 3, second slew and load)} -body {
    set text [delay_liberty [delay_cell]]
    set lines [split $text \n]
    set lines [lrange $lines [lindex [lsearch -all $lines "*internal_power*"] end] end]
    set rows [lsearch -all -inline -glob $lines {*"*" );}]
    lmap row [lrange $rows end-1 end] {
        string trim [lindex [split $row ,] end] {" );}
    }
} -result {0.0775999 0.049987}

test liberty-pins {an input that moves the output has no energy of its own, the codes have theirs} -body {
    set text [delay_liberty [delay_cell]]
    lmap pin {A S0 S1} {
        set start [string first "pin ($pin)" $text]
        string match *internal_power* [string range $text $start [string first "\n    \}" $text $start]]
    }
} -result {0 1 1}

test liberty-missing-code {results without one code fail} -body {
    set cell [delay_cell]
    set kept [lmap point [dict get $cell results A] {
        if {[dict get $point state] eq {S0 0 S1 1}} continue
        set point
    }]
    dict set cell results A $kept
    delay_liberty $cell
} -returnCodes error -result {test_delay: no points of A to X for "S1 & !S0"}

test liberty-missing-point {results without one grid point of a code fail} -body {
    set cell [delay_cell]
    dict set cell results A [lrange [dict get $cell results A] 1 end]
    delay_liberty $cell
} -returnCodes error -result {no point at grid 0 0}

test results-garbled {a results file with a value that is no number fails} -body {
    set path [file join [temporaryDirectory] garbled.A.tcl]
    set channel [open $path w]
    puts $channel [string map {"rise_delay 0.300e-9" "rise_delay 0.300e-9x"} [read_case delay2.A.tcl]]
    close $channel
    ::char::read_results_file $path
} -returnCodes error -match glob -result {*garbled.A.tcl: point 4: rise_delay = "0.300e-9x" is no number}

test results-valueless {a results file with a point without values fails} -body {
    set path [file join [temporaryDirectory] valueless.A.tcl]
    set channel [open $path w]
    puts $channel {cell test_delay group A points {{kind combinational state {S0 0 S1 0}}}}
    close $channel
    ::char::read_results_file $path
} -returnCodes error -match glob -result {*valueless.A.tcl: point 0 has no values}

finish
