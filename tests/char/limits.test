source [file join [file dirname [file normalize [info script]]] common.tcl]

set corner {name tt process tt vdd 1.8 temp 27 res typ cap typ}
set cell {name test_buffer}

proc clock_point {args} {
    set values [dict merge {pre 0.01 top 1.8 bottom 0.01 rise_delay 1e-10 rise_slew 2e-11
        fall_delay 1e-10 fall_slew 2e-11} $args]
    dict create kind clock output X slew 0 load 0 state {A 1} values $values
}

test limit-pass {a point inside every limit passes} -body {
    llength [::char::check_results $cell $corner [list [clock_point]]]
} -result 1

test limit-pre {an output at 0.1 VDD before its edge fails} -body {
    ::char::check_results $cell $corner [list [clock_point pre 0.1801]]
} -returnCodes error -match glob -result {*before its edge}

test limit-pre-inside {an output just under 0.1 VDD before its edge passes} -body {
    llength [::char::check_results $cell $corner [list [clock_point pre 0.1799]]]
} -result 1

test limit-top {an output just short of 0.9 VDD fails} -body {
    ::char::check_results $cell $corner [list [clock_point top 1.6199]]
} -returnCodes error -match glob -result {*rose only to*}

test limit-bottom {an output left at 0.1 VDD after precharge fails} -body {
    ::char::check_results $cell $corner [list [clock_point bottom 0.1801]]
} -returnCodes error -match glob -result {*fell only to*}

test limit-delay {a delay of zero fails} -body {
    ::char::check_results $cell $corner [list [clock_point fall_delay 0]]
} -returnCodes error -match glob -result {*fall_delay 0 is not positive}

test limit-leakage {a leakage of zero fails} -body {
    ::char::check_results $cell $corner [list [dict create kind leakage state {A 0} values {leakage 0}]]
} -returnCodes error -match glob -result {*is not positive}

finish
