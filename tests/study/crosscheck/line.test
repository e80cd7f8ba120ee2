package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root study crosscheck line.tcl]
set report [::formats::text [file join $root tests cases study crosscheck line_sta.log]]
set standins [file join $root tests cases benches line]

proc changed {text old new} {
    set result [string map [list $old $new] $text]
    if {$result eq $text} {
        error "no \"$old\" to change"
    }
    return $result
}

# script
test script-code {code 4 holds S2 high and the others low, with the wiring and the bench's slew and load} -body {
    lsearch -all -inline -regexp [split [crosscheck::line::sta_script d.lib d.v d.spef scarp_delayline 4] \n] {^(set_|link|read_spef)}
} -result {{link_design scarp_delayline} {read_spef {d.spef}} {set_case_analysis 0 [get_ports S0]} {set_case_analysis 0 [get_ports S1]} {set_case_analysis 1 [get_ports S2]} {set_input_transition 0.1 [get_ports A]} {set_load 0.005 [get_ports X]}}

test script-code-three {code 3 holds S0 and S1 high} -body {
    lsearch -all -inline -glob [split [crosscheck::line::sta_script d.lib d.v d.spef scarp_delayline 3] \n] set_case*
} -result {{set_case_analysis 1 [get_ports S0]} {set_case_analysis 1 [get_ports S1]} {set_case_analysis 0 [get_ports S2]}}

test script-bad-code {code 8 fails} -body {
    crosscheck::line::sta_script d.lib d.v d.spef scarp_delayline 8
} -returnCodes error -result {code "8" is not 0 to 7}

# report
test report-good {the arrival at X, ns} -body {
    crosscheck::line::sta_delay $report
} -result 0.4663

test report-no-path {a report without the path fails} -body {
    set text [string range $report 0 [string first Startpoint $report]-1]
    crosscheck::line::sta_delay "${text}No paths found.\n"
} -returnCodes error -result {sta reports no path from A to X}

test report-other-end {a path to another endpoint fails} -body {
    crosscheck::line::sta_delay [changed $report "Endpoint: X" "Endpoint: x1/A"]
} -returnCodes error -result {sta reports no path from A to X}

test report-falling {a path that ends on a falling X fails} -body {
    crosscheck::line::sta_delay [changed $report "^ X (out)" "v X (out)"]
} -returnCodes error -result {sta's path does not end on a rising X}

test report-two {two arrival times fail} -body {
    crosscheck::line::sta_delay "$report\n             0.5000   data arrival time\n"
} -returnCodes error -result {sta reports 2 data arrival times, not one}

test report-garbled {an arrival that is no number fails} -body {
    crosscheck::line::sta_delay [changed $report "0.4663   data" "0.46x3   data"]
} -returnCodes error -result {sta's data arrival time "0.46x3" is no positive number}

test report-unit {a time unit other than ns fails} -body {
    crosscheck::line::sta_delay [changed $report " time 1ns" " time 1ps"]
} -returnCodes error -result {sta's time unit is 1ps, not 1ns}

test report-no-unit {a report without its units fails} -body {
    crosscheck::line::sta_delay [changed $report " capacitance 1pF" ""]
} -returnCodes error -result {sta printed no capacitance unit}

test report-error {an error line fails} -body {
    crosscheck::line::sta_delay "Error: d.v line 3, module scarp__delay3_1 not found.\n$report"
} -returnCodes error -result {sta: Error: d.v line 3, module scarp__delay3_1 not found.}

# ratio
test ratio-above-inside {OpenSTA just inside 10% above ngspice passes} -body {
    crosscheck::line::verdict [crosscheck::line::ratio 1.0999 1.0] 0.1
} -result {}

test ratio-above-outside {OpenSTA just outside 10% above ngspice fails} -body {
    crosscheck::line::verdict [crosscheck::line::ratio 1.1001 1.0] 0.1
} -result {OpenSTA and ngspice differ by 10.0%, more than 10%}

test ratio-below-inside {OpenSTA just inside 10% below ngspice passes} -body {
    crosscheck::line::verdict [crosscheck::line::ratio 0.9001 1.0] 0.1
} -result {}

test ratio-below-outside {OpenSTA just outside 10% below ngspice fails} -body {
    crosscheck::line::verdict [crosscheck::line::ratio 0.8999 1.0] 0.1
} -result {OpenSTA and ngspice differ by -10.0%, more than 10%}

test ratio-zero {a zero ngspice delay fails} -body {
    crosscheck::line::ratio 0.5 0.0
} -returnCodes error -result {not a positive delay: "0.0"}

test ratio-garbled {a delay that is no number fails} -body {
    crosscheck::line::ratio 0.5x 0.5
} -returnCodes error -result {not a positive delay: "0.5x"}

# runs on the stand-ins
proc crosscheck_run {args} {
    set work [makeDirectory line_crosscheck]
    catch {exec [info nameofexecutable] [file join $::root study crosscheck line.tcl] {*}$args -work $work \
        -lib [file join $::standins delayline_tt_027C_1v80.lib] -verilog [file join $::standins scarp_delayline.v] \
        -spef [file join $::standins scarp_delayline.spef] -netlist [file join $::standins scarp_delayline.spice] 2>@1} output
    lsearch -inline -glob [split $output \n] {crosscheck line:*}
}

test run-standin {OpenSTA and ngspice on the stand-ins agree at code 4} -body {
    crosscheck_run
} -result {crosscheck line: pass}

test run-no-liberty {a missing Liberty fails} -body {
    crosscheck_run -lib [file join $standins none.lib]
} -match glob -result {crosscheck line: FAIL (*none.lib: no such file)}

test run-no-spef {a missing SPEF fails} -body {
    crosscheck_run -spef [file join $standins none.spef]
} -match glob -result {crosscheck line: FAIL (*none.spef: no such file)}

test run-disabled-code {a code whose arc the Liberty lacks leaves no path, and fails} -body {
    crosscheck_run -code 3
} -result {crosscheck line: FAIL (sta reports no path from A to X)}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
