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

# buffer.char.tcl less one line and plus another, written to the scratch folder
proc variant {name drop add} {
    set lines [lsearch -all -inline -not -exact [split [read_case buffer.char.tcl] \n] $drop]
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
