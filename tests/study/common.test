package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study common.tcl]

test option-given {the word after the option is its value} -body {
    study::option {-load 5.49 -output CO1} -output P
} -result CO1

test option-default {an absent option gives the default} -body {
    study::option {-load 5.49} -output P
} -result P

test option-last {an option with no value after it fails} -body {
    study::option {-load 5.49 -output} -output P
} -returnCodes error -result {-output needs a value}

test greatest-either-order {the greatest pair is found in either order} -body {
    list [study::greatest {a 1.5 b 2.5}] [study::greatest {b 2.5 a 1.5}]
} -result {{b 2.5} {b 2.5}}

test greatest-tie {on a tie the first pair is kept} -body {
    study::greatest {a 2.5 b 2.5}
} -result {a 2.5}

test greatest-garbled {a value that is no number fails} -body {
    study::greatest {a 1.5 b 2.5x}
} -returnCodes error -result {not a number for b: 2.5x}

test greatest-empty {no pairs fail with the caller's message} -body {
    study::greatest {} "no net capacitances"
} -returnCodes error -result {no net capacitances}

test greatest-odd {a key without a value fails} -body {
    study::greatest {a 1.5 b}
} -returnCodes error -result {no results}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
