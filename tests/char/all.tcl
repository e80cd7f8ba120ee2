package require tcltest
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $tests]]
set case_folder [file join $root tests cases char]
foreach part {settings logic description corners models simulate check liberty libparse} {
    source [file join $root char $part.tcl]
}
source [file join $root char verilog.tcl]

proc case {name} {
    file join $::case_folder $name
}

proc read_case {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

foreach file [lsort [glob -directory $tests *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
