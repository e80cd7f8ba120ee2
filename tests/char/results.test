source [file join [file dirname [file normalize [info script]]] common.tcl]

set points [list \
    [dict create kind data measures {rise_delay x rise_slew x}] \
    [dict create kind data measures {rise_delay x rise_slew x}]]

test log-good {every point with every value is read} -body {
    set results [::char::read_log [read_case good.log] $points]
    lmap point $results {dict get $point values rise_delay}
} -result {1.0E-10 1.2E-10}

test log-garbled {a value that is no number fails} -body {
    ::char::read_log [read_case garbled.log] $points
} -returnCodes error -match glob -result {*is no number}

test log-cutoff {output that ends before the closing line fails} -body {
    ::char::read_log [read_case cutoff.log] $points
} -returnCodes error -match glob -result {*ends before the closing line}

test log-missing {no output at all fails} -body {
    ::char::read_log "" $points
} -returnCodes error -match glob -result {*ends before the closing line}

test log-failed-measure {an ngspice error line fails} -body {
    ::char::read_log [read_case failed_measure.log] $points
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test log-short-point {a point short of a value fails} -body {
    ::char::read_log [read_case short_point.log] $points
} -returnCodes error -match glob -result {*has 1 values, not 2}

test log-count {a closing line with another count fails} -body {
    ::char::read_log [read_case wrong_count.log] $points
} -returnCodes error -match glob -result {*counts 3 points*}

test results-missing {a missing results file fails} -body {
    ::char::read_results_file [case no_such.tcl]
} -returnCodes error -match glob -result {*no_such.tcl: no such file}

test ngspice-missing {ngspice absent from PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set folder [makeDirectory ngspice_missing]
} -body {
    ::char::run_ngspice "* empty\n.end" $folder
} -cleanup {
    set ::env(PATH) $saved
    removeDirectory ngspice_missing
} -returnCodes error -match glob -result {ngspice in *}

finish
