package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study estimate estimate.tcl]
set cases [file join $root tests cases study estimate]
set library [file join $cases cells.lib]
set report_text [::formats::text [file join $cases path.rpt]]

proc edited {from to} {
    set text [string map [list $from $to] $::report_text]
    if {$text eq $::report_text} {
        error "the case report has no \"$from\""
    }
    return $text
}

proc prepared {{wire 2.0} {text ""}} {
    if {$text eq ""} {set text $::report_text}
    set report [estimate::read_report $text]
    lassign [estimate::stages $report] stages end
    estimate::prepare $stages $end [dict get $report connections] $::library $wire
}

# dont-use list

test dont-use-rest {every cell outside the subset is named, none inside} -body {
    estimate::dont_use [::formats::text $library] {maj3_1 dfxtp_1} sky130_fd_sc_hs__
} -result sky130_fd_sc_hs__xnor2_1

test dont-use-missing {a subset cell that the library lacks fails} -body {
    estimate::dont_use [::formats::text $library] {maj3_1 nokit_1} sky130_fd_sc_hs__
} -returnCodes error -result {the library has no sky130_fd_sc_hs__nokit_1}

test dont-use-empty {a library without the prefix's cells fails} -body {
    estimate::dont_use "library (x) \{ \}" {maj3_1} sky130_fd_sc_hs__
} -returnCodes error -result {the library has no sky130_fd_sc_hs__ cells}

# report

test report-path {the path's pins, arrival and setup are read} -body {
    set report [estimate::read_report $report_text]
    list [llength [dict get $report pins]] [dict get $report arrival] [dict get $report setup] \
        [dict get [lindex [dict get $report pins] 1] cap] [dict get [lindex [dict get $report pins] 1] edge] \
        [dict get [lindex [dict get $report pins] 2] cap]
} -result {5 0.3935 0.1281 0.0124 fall {}}

test report-connections {the nets' pins are read} -body {
    dict get [estimate::read_report $report_text] connections q0
} -result {{_62_/Q output sky130_fd_sc_hs__dfxtp_1} {_19_/A input sky130_fd_sc_hs__maj3_1} {_33_/A input sky130_fd_sc_hs__xnor2_1}}

test report-garbled-line {a path line with a word for a number fails} -body {
    estimate::read_report [edited "0.1763    0.3935 v" "0.1763    0.39x5 v"]
} -returnCodes error -result {can't read the path line "0.0038    0.0414    0.1763    0.39x5 v _19_/X (sky130_fd_sc_hs__maj3_1)"}

test report-short-line {a path line with too few numbers fails} -body {
    estimate::read_report [edited "0.0553    0.0000    0.2172 v" "0.0553    0.2172 v"]
} -returnCodes error -result {can't read the path line "0.0553    0.2172 v _19_/A (sky130_fd_sc_hs__maj3_1)"}

test report-no-setup {a report without a setup time fails} -body {
    estimate::read_report [edited "library setup time" "library hold time"]
} -returnCodes error -result {the report has no library setup time}

test report-no-arrival {a path that is never closed fails} -body {
    estimate::read_report [string range $report_text 0 [string first "data arrival time" $report_text]-40]
} -returnCodes error -result {the report has no data arrival time}

test report-two-paths {a report of two paths fails} -body {
    estimate::read_report "$report_text\n$report_text"
} -returnCodes error -result {the report holds more than one path}

test report-empty {an empty report fails} -body {
    estimate::read_report ""
} -returnCodes error -result {the report holds no register-to-register path}

test report-no-connections {a report without the nets' pins fails} -body {
    estimate::read_report [regsub -all -line {^connect .*$} $report_text ""]
} -returnCodes error -result {the report lists no net connections}

# stages

test stages-pairs {the path becomes the register and one cell, then the endpoint} -body {
    lassign [estimate::stages [estimate::read_report $report_text]] stages end
    list [lmap stage $stages {lmap key {instance input output in_edge out_edge} {dict get $stage $key}}] \
        [dict get $end instance] [dict get $end pin]
} -result {{{_62_ CLK Q rise fall} {_19_ A X fall fall}} _61_ D}

test stages-broken {a path that leaves a cell at another one fails} -body {
    estimate::stages [estimate::read_report [edited "v _19_/X" "v _20_/X"]]
} -returnCodes error -result {the path leaves _19_ at _20_}

test stages-even {a path with an even number of pins fails} -body {
    estimate::stages [dict create pins {a b c d}]
} -returnCodes error -result {the path has 4 pins, not pairs of input and output and an endpoint}

test fanout-pins {the pins that an output drives} -body {
    estimate::fanout [dict get [estimate::read_report $report_text] connections] _62_ Q
} -result {{_19_ A sky130_fd_sc_hs__maj3_1} {_33_ A sky130_fd_sc_hs__xnor2_1}}

test fanout-none {an output that drives no net fails} -body {
    estimate::fanout [dict get [estimate::read_report $report_text] connections] _19_ Y
} -returnCodes error -result {no net is driven by _19_/Y}

# loads

test prepare-loads {each load is the wire and the pins off the path} -body {
    lmap stage [prepared] {format %.5f [dict get $stage load]}
} -result {0.00707 0.00377}

test prepare-states {the register has no side state, the majority gate two} -body {
    lmap stage [prepared] {dict get $stage states}
} -result {{{}} {{B 1 C 0} {B 0 C 1}}}

test prepare-within-above {a load 0.09 fF above the report's passes} -body {
    llength [prepared 2.07]
} -result 2

test prepare-past-above {a load 0.11 fF above the report's fails} -body {
    prepared 2.09
} -returnCodes error -result {the load of _62_ is 0.0124 pF in the report, 0.01251 pF from the pins and the wire}

test prepare-within-below {a load 0.09 fF below the report's passes} -body {
    llength [prepared 1.94]
} -result 2

test prepare-past-below {a load 0.11 fF below the report's fails} -body {
    prepared 1.92
} -returnCodes error -result {the load of _19_ is 0.0038 pF in the report, 0.00369 pF from the pins and the wire}

test prepare-endpoint {a last stage that does not drive the endpoint fails} -body {
    prepared 2.0 [edited "connect c1 _61_/D" "connect c1 _60_/D"]
} -returnCodes error -result {_19_ does not drive the endpoint _61_/D}

test prepare-unknown-pin {a fanout pin that the library lacks fails} -body {
    prepared 2.0 [edited "_33_/A input" "_33_/Z input"]
} -returnCodes error -result {sky130_fd_sc_hs__xnor2_1 has no pin Z}

# functions

test evaluate-majority {a majority function} -body {
    lmap values {{A 1 B 1 C 0} {A 1 B 0 C 0}} {estimate::evaluate "(A&B) | (A&C) | (B&C)" $values}
} -result {1 0}

test evaluate-xor {exclusive or and negation} -body {
    lmap values {{A 1 B 1} {A 1 B 0}} {estimate::evaluate "!(A^B)" $values}
} -result {1 0}

test evaluate-missing {a pin without a value fails} -body {
    estimate::evaluate "A&B" {A 1}
} -returnCodes error -result {the function A&B needs a value for B}

test evaluate-garbled {an unknown sign fails} -body {
    estimate::evaluate "A'" {A 1}
} -returnCodes error -result {can't read "'" in the function A'}

test evaluate-unbalanced {an unbalanced expression fails} -body {
    estimate::evaluate "(A&B" {A 1 B 1}
} -returnCodes error -result {can't evaluate the function (A&B}

test side-nand {a nand passes a rise as a fall with the other input high} -body {
    estimate::side_states "!(A&B)" {A B} A rise fall
} -result {{B 1}}

test side-xnor {an xnor passes a rise as a fall with the other input low} -body {
    estimate::side_states "(!A&!B) | (A&B)" {A B} B rise fall
} -result {{A 0}}

test side-impossible {an edge that the function can't pass fails} -body {
    estimate::side_states "!A" {A} A rise rise
} -returnCodes error -result {no state of {} passes a rise at A to a rise of !A}

# results

test worst-either-order {the slower copy is taken in either order} -body {
    list [estimate::worst_copy {clkq0 1.6e-10 path0 1.4e-09 clkq1 1.6e-10 path1 1.5e-09} 2] \
        [estimate::worst_copy {clkq0 1.6e-10 path0 1.5e-09 clkq1 1.6e-10 path1 1.4e-09} 2]
} -match regexp -result {^\{1 0\.16\d* 1\.34\d*\} \{0 0\.16\d* 1\.34\d*\}$}

test worst-negative {a delay that is not positive fails} -body {
    estimate::worst_copy {clkq0 -1e-12 path0 1.4e-09} 1
} -returnCodes error -result {clkq0 is -1e-12, not a delay}

test results-error {an ngspice log with an error fails} -body {
    study::spice_results "Error: no such vector n0_8\nresult clkq0 1.6e-10\n" result clkq0
} -returnCodes error -result {ngspice: Error: no such vector n0_8}

test results-failed-measure {a measure that failed is no number} -body {
    study::spice_results "result clkq0 \$&clkq0\n" result clkq0
} -returnCodes error -result {garbled result for clkq0: "$&clkq0"}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
