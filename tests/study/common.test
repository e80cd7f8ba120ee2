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

test echoed-good {every expected number is read, other lines passed over} -body {
    study::echoed "noise\nfigure d1 0.81\nfigure co1 0.003\n" figure {d1 co1}
} -result {d1 0.81 co1 0.003}

test echoed-missing {an expected name that was not echoed fails} -body {
    study::echoed "result k0 1.7\n" result {k0 k1}
} -returnCodes error -result {missing result k1}

test echoed-garbled {a value that is no number fails} -body {
    study::echoed "result k0 \$&k0\n" result k0
} -returnCodes error -result {garbled result for k0: "$&k0"}

test echoed-empty-value {a name without its value fails} -body {
    study::echoed "figure d1\n" figure d1
} -returnCodes error -result {garbled figure for d1: ""}

test echoed-twice {a name echoed twice fails, even with the same value} -body {
    study::echoed "figure d1 0.82\nfigure d1 0.82\n" figure d1
} -returnCodes error -result {figure d1 is printed twice}

test echoed-extra {a name that was not expected fails} -body {
    study::echoed "result k0 1.7\nresult k9 1.2\n" result k0
} -returnCodes error -result {unexpected results: 2 for 1 expected}

test echoed-nothing {empty output fails} -body {
    study::echoed "" result k0
} -returnCodes error -result {missing result k0}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
