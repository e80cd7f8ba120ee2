package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study sizing sizing.tcl]
set scratch [makeDirectory sizing_scratch]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# parsing ngspice output

test parse-good {every expected result is read} -body {
    sizing::parse_results "noise\nresult k0_d 1.71e+00\nresult k1_d 1.5\n" {k0_d k1_d}
} -result {k0_d 1.71e+00 k1_d 1.5}

test parse-missing {a missing result fails} -body {
    sizing::parse_results "result k0_d 1.7\n" {k0_d k1_d}
} -returnCodes error -match glob -result {missing result k1_d}

test parse-garbled {a value that is not a number fails} -body {
    sizing::parse_results "result k0_d \$&k0_d\n" {k0_d}
} -returnCodes error -match glob -result {garbled result*}

test parse-empty {empty output fails} -body {
    sizing::parse_results "" {k0_d}
} -returnCodes error -match glob -result {missing result*}

test parse-extra {an unexpected result fails} -body {
    sizing::parse_results "result k0_d 1.7\nresult k9_d 1.2\n" {k0_d}
} -returnCodes error -match glob -result {unexpected results*}

# worst-case picks

test lowest-first {the lowest level is found when it comes first} -body {
    sizing::lowest {a 0.81 b 0.93}
} -result {a 0.81}

test lowest-last {the lowest level is found when it comes last} -body {
    sizing::lowest {b 0.93 a 0.81}
} -result {a 0.81}

test lowest-garbled {a level that is not a number fails} -body {
    sizing::lowest {a 0.81 b nan?}
} -returnCodes error -match glob -result {not a number*}

test lowest-empty {no levels fail} -body {
    sizing::lowest {}
} -returnCodes error -result {no results}

test greatest-both {the slowest delay is found in either order} -body {
    list [sizing::greatest {a 1.5e-10 b 2.5e-10}] [sizing::greatest {b 2.5e-10 a 1.5e-10}]
} -result {{b 2.5e-10} {b 2.5e-10}}

# keeper pick

test narrowest-ascending {narrowest passing width, widths in rising order} -body {
    sizing::narrowest {0.42 0.79 0.47 0.82 0.52 0.84} 0.8
} -result {0.47 0.82 0.42 0.79}

test narrowest-descending {narrowest passing width, widths in falling order} -body {
    sizing::narrowest {0.52 0.84 0.47 0.82 0.42 0.79} 0.8
} -result {0.47 0.82 0.42 0.79}

test narrowest-at-limit {a level exactly at the limit passes} -body {
    sizing::narrowest {0.42 0.79 0.47 0.8} 0.8
} -result {0.47 0.8 0.42 0.79}

test narrowest-past-limit {a level just under the limit fails} -body {
    sizing::narrowest {0.42 0.7999 0.47 0.8001} 0.8
} -result {0.47 0.8001 0.42 0.7999}

test narrowest-none {no passing width fails} -body {
    sizing::narrowest {0.42 0.79 0.47 0.7999} 0.8
} -returnCodes error -match glob -result {no keeper width reaches*}

test narrowest-no-narrower {the narrowest simulated width passing fails} -body {
    sizing::narrowest {0.42 0.81 0.47 0.82} 0.8
} -returnCodes error -match glob -result {no narrower keeper*}

test narrowest-wider-fails {a wider width that fails is an error} -body {
    sizing::narrowest {0.42 0.79 0.47 0.82 0.52 0.78} 0.8
} -returnCodes error -match glob -result {keeper 0.52 is wider*}

test narrowest-garbled {a garbled level fails} -body {
    sizing::narrowest {0.42 0.79 0.47 x} 0.8
} -returnCodes error -match glob -result {not a number*}

# states and hold levels

test states-carry {the carry cell has twelve legal states} -body {
    set states [sizing::states carry]
    list [llength $states] [llength [lsearch -all -inline -glob \
        [lmap state $states {sizing::state_name $state}] *CI1=1,CI0=1*]]
} -result {12 0}

test hold-d0 {off pins of rail 0 move towards turning on} -body {
    sizing::hold_levels carry D0 {A 1 B 0 CI1 1 CI0 0}
} -result {A 0.7 B 0 CI1 1 CI0 0.3}

test hold-d1 {off pins of rail 1 move towards turning on} -body {
    sizing::hold_levels carry D1 {A 1 B 0 CI1 0 CI0 1}
} -result {A 1 B 0.3 CI1 0.3 CI0 1}

test hold-xor {both pins of the xor move} -body {
    sizing::hold_levels propagate D {A 1 B 1}
} -result {A 0.7 B 0.7}

# netlists

test cdl-cells {both cells parse} -body {
    sizing::load $root
    list [dict size [dict get $sizing::netlists carry devices]] \
        [dict size [dict get $sizing::netlists propagate devices]]
} -result {24 13}

test cdl-missing {a missing netlist fails} -body {
    sizing::read_cdl [file join $scratch none.cdl]
} -returnCodes error -match glob -result {cannot read*}

test cdl-garbled {a device line without sizes fails} -body {
    sizing::read_cdl [write [file join $scratch bad.cdl] \
        ".SUBCKT c A Y\nXM1 Y A 0 0 sky130_fd_pr__nfet_01v8 W=0.42\n.ENDS c\n"]
} -returnCodes error -match glob -result {*unexpected device line*}

test cdl-unended {a netlist without .ENDS fails} -body {
    sizing::read_cdl [write [file join $scratch open.cdl] \
        ".SUBCKT c A Y\nXM1 Y A 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"]
} -returnCodes error -match glob -result {*no complete .SUBCKT}

test resize-unknown {resizing a device that is not there fails} -body {
    sizing::resize [dict get $sizing::netlists carry] {XNONE {w 0.5}}
} -returnCodes error -match glob -result {no device XNONE*}

test corner-unknown {an unknown corner fails} -body {
    sizing::header test nokit
} -returnCodes error -result {unknown corner nokit}

# running

proc fake_ngspice {text} {
    set bin [file join $::scratch bin]
    file mkdir $bin
    write [file join $bin ngspice] "#!/bin/sh\ncat <<'EOF'\n$text\nEOF\n"
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

proc with_path {bin script} {
    set saved $::env(PATH)
    set ::env(PATH) $bin
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

test run-good {results of a finished run are returned} -body {
    with_path [fake_ngspice "result k0_d 1.62"]:/bin:/usr/bin {
        sizing::run_all [file join $scratch work] {one "* deck" {k0_d {}}}
    }
} -result {one {k0_d 1.62}}

test run-garbled {garbled ngspice output fails} -body {
    with_path [fake_ngspice "result k0_d Error: no such vector"]:/bin:/usr/bin {
        sizing::run_all [file join $scratch work] {one "* deck" {k0_d {}}}
    }
} -returnCodes error -match glob -result {one: garbled result*}

test run-missing {ngspice output without the result fails} -body {
    with_path [fake_ngspice "simulation interrupted"]:/bin:/usr/bin {
        sizing::run_all [file join $scratch work] {one "* deck" {k0_d {}}}
    }
} -returnCodes error -match glob -result {one: missing result k0_d}

test run-no-tool {a missing ngspice fails} -body {
    with_path [file join $scratch empty] {
        sizing::run_all [file join $scratch work] {one "* deck" {k0_d {}}}
    }
} -returnCodes error -result {ngspice is not on PATH}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
