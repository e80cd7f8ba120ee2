package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $tests]]
set case_folder [file join $root tests cases char]
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]

proc case {name} {
    file join $::case_folder $name
}

# a description (buffer.char.tcl) less one line and plus another, written to the scratch folder
proc variant {name drop add {base buffer.char.tcl}} {
    set lines [lsearch -all -inline -not -exact [split [read_case $base] \n] $drop]
    set path [file join [temporaryDirectory] variants $name.char.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [concat $lines [list $add]] \n]
    close $channel
    return $path
}

proc read_case {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc finish {} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# the made-up static cell with its results from delay2.*.tcl
proc delay_cell {{groups {static A}}} {
    set cell [::char::read_description [case delay2.char.tcl]]
    dict set cell area 4.8
    foreach group $groups {
        dict set results $group [dict get [::char::read_results_file [case delay2.$group.tcl]] points]
    }
    dict set cell results $results
}

# its Liberty at tt, on the results' 2 by 2 grid
proc delay_liberty {cell} {
    set saved [list $::char::slews $::char::loads]
    set ::char::slews {0.05 0.2}
    set ::char::loads {0.002 0.01}
    set failed [catch {::char::liberty test {name tt process tt vdd 1.8 temp 27} [list $cell]} text]
    lassign $saved ::char::slews ::char::loads
    if {$failed} {
        error $text
    }
    return $text
}
