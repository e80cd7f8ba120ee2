package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases run]

# the runner's closing line and status on a folder of made-up test files
proc run {folder} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests run.tcl] [file join $::cases $folder]} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $status [lindex $lines end]
}

test run-counts {counts add up over files, and a failure fails the run} -body {
    run counted
} -result {1 {3 passed, 1 failed}}

test run-silent {a file without a closing count, or that exits with an error, counts as a failure} -body {
    run quiet
} -result {1 {3 passed, 2 failed}}

test run-empty {a folder without test files fails} -body {
    run nothing
} -returnCodes ok -match glob -result {1 {no test files below *nothing}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
