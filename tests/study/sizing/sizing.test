package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root study sizing sizing.tcl]
set cases [file join $root tests cases study sizing]
set scratch [makeDirectory sizing_scratch]
sizing::load $root

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case {name} {
    file join $::cases $name
}

proc stack {schematic {description scarp__stack_1.char.tcl}} {
    sizing::describe [case $description] [case $schematic]
}

# output stage sweep

test output-setup {one size for each width, the other inputs at their levels} -body {
    sizing::output_setup sum {XOUT_PA XOUT_PB} {0.42 0.82} {A=0 B=1 CI0=0} CI1
} -result {{{XOUT_PA {w 0.42} XOUT_PB {w 0.42}} {XOUT_PA {w 0.82} XOUT_PB {w 0.82}}} {A 0 B 1 CI0 0}}
test output-device {a device that the cell does not have fails} -body {
    sizing::output_setup sum {XOUT_P} {0.82} {A=0 B=0 CI0=0} CI1
} -returnCodes error -result {sum has no device XOUT_P}
test output-width {a width that is no number fails} -body {
    sizing::output_setup sum {XOUT_PA} {wide} {A=0 B=0 CI0=0} CI1
} -returnCodes error -result {width 'wide' is not a positive number}
test output-input {an input that the cell does not have fails} -body {
    sizing::output_setup sum {XOUT_PA} {0.82} {A=0 B=0 CI0=0} CI2
} -returnCodes error -result {CI2 is no input of sum}
test output-state-short {a state that leaves an input unset fails} -body {
    sizing::output_setup sum {XOUT_PA} {0.82} {A=0 B=0} CI1
} -returnCodes error -result {state 'A=0 B=0' does not set every input of sum but CI1}
test output-state-garbled {a state that sets a pin to another level fails} -body {
    sizing::output_setup sum {XOUT_PA} {0.82} {A=0 B=0.5 CI0=0} CI1
} -returnCodes error -result {state 'B=0.5' does not set another input of sum to 0 or 1}
test output-state-input {a state that sets the swept input fails} -body {
    sizing::output_setup sum {XOUT_PA} {0.82} {A=0 B=0 CI1=0} CI1
} -returnCodes error -result {state 'CI1=0' does not set another input of sum to 0 or 1}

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
        [lmap state $states {sizing::state_name $state}] *CI0=1,CI1=1*]]
} -result {12 0}

test states-order {states name the pins in the description's order} -body {
    sizing::state_name [lindex [sizing::states carry] 1]
} -result {A=0,B=0,CI0=0,CI1=1}

test node-on {the output function with CLK high turns a node on} -body {
    lmap node {D1 D0} {sizing::node_on carry $node {A 1 B 0 CI0 0 CI1 1}}
} -result {1 0}

test hold-d0 {off pins of rail 0 move towards turning on} -body {
    sizing::hold_levels carry D0 {A 1 B 0 CI1 1 CI0 0}
} -result {A 0.7 B 0 CI1 1 CI0 0.3}

test hold-d1 {off pins of rail 1 move towards turning on} -body {
    sizing::hold_levels carry D1 {A 1 B 0 CI1 0 CI0 1}
} -result {A 1 B 0.3 CI1 0.3 CI0 1}

test hold-xor {both pins of the xor move} -body {
    sizing::hold_levels propagate D {A 1 B 1}
} -result {A 0.7 B 0.7}

# cells from their descriptions and schematics

test cells-domino {the described cells of library domino, by short name} -body {
    dict keys $sizing::cells
} -result {bypass4 carry done2 done4 propagate sum}

test short-name {the short name drops the library and the drive} -body {
    sizing::short_name scarp__carry_1
} -result carry

test short-name-garbled {a cell name without library and drive fails} -body {
    sizing::short_name carry
} -returnCodes error -match glob -result {carry is not of the form*}

test sense-positive {a pin that turns the node on is +} -body {
    sizing::senses {CLK & A} {A} CLK
} -result {A +}

test sense-negative {a pin that turns the node off is -} -body {
    sizing::senses {CLK & !A} {A} CLK
} -result {A -}

test sense-binate {both pins of an xor are +-} -body {
    sizing::senses {CLK & (A ^ B)} {A B} CLK
} -result {A +- B +-}

test sense-unused {a pin outside the function has no sense} -body {
    sizing::senses {CLK & A} {A B} CLK
} -result {A +}

test sense-cells {senses of the carry and propagate nodes} -body {
    list [dict get $sizing::cells carry nodes D1 sense] [dict get $sizing::cells carry nodes D0 sense] \
        [dict get $sizing::cells propagate nodes D sense]
} -result {{A + B + CI1 +} {A - B - CI0 +} {A +- B +-}}

test nodes-cells {dynamic nodes and their outputs come from the descriptions} -body {
    list [dict map {node info} [dict get $sizing::cells carry nodes] {dict get $info output}] \
        [dict map {node info} [dict get $sizing::cells propagate nodes] {dict get $info output}]
} -result {{D1 CO1 D0 CO0} {D P}}

test rising-cells {only the carry-in rails rise after CLK} -body {
    list [dict get $sizing::cells carry rising] [dict get $sizing::cells propagate rising]
} -result {{CI0 CI1} {}}

test keepers-cells {keepers of both cells} -body {
    list [dict get $sizing::cells carry keepers] [dict get $sizing::cells propagate keepers]
} -result {{XKEEPL1 XKEEPS1 XKEEPL0 XKEEPS0} {XKEEPL XKEEPS}}

test internal-cells {internal stack nodes of both cells} -body {
    list [lsort [dict get $sizing::cells carry internal]] [lsort [dict get $sizing::cells propagate internal]]
} -result {{F0 F1 X0 X1 Y0 Y1} {F X Y}}

test stack-derived {keeper, internal nodes and senses of a small cell} -body {
    set cell [stack scarp__stack_1.cdl]
    list [dict get $cell keepers] [dict get $cell internal] [dict get $cell nodes D sense] \
        [dict get $cell rising]
} -result {XKEEP {F M} {A + B -} A}

test description-missing {a missing description fails} -body {
    stack scarp__stack_1.cdl none.char.tcl
} -returnCodes error -match glob -result {*none.char.tcl: no such file}

test description-garbled {a description with a broken function fails} -body {
    set channel [open [case scarp__stack_1.char.tcl]]
    set text [read $channel]
    close $channel
    set broken [string map {"CLK & A & !B" "CLK & A & "} $text]
    if {$broken eq $text} {error "the stack cell's function is not where the case expects it"}
    sizing::describe [write [file join $::scratch scarp__stack_1.char.tcl] $broken] [case scarp__stack_1.cdl]
} -returnCodes error -match glob -result {*can't be read*}

test cdl-missing {a missing schematic fails} -body {
    stack none.cdl
} -returnCodes error -match glob -result {*none.cdl: no such file}

test cdl-garbled {a transistor without L fails} -body {
    stack no_length.cdl
} -returnCodes error -match glob -result {*no_length.cdl: device XA (line 8) has no L}

test cdl-unended {a schematic without .ENDS fails} -body {
    stack unended.cdl
} -returnCodes error -match glob -result {*unended.cdl:3: *has no .ENDS}

test cdl-capacitor {an element other than a transistor fails} -body {
    stack capacitor.cdl
} -returnCodes error -match glob -result {*capacitor.cdl:13: CY is no transistor}

test cdl-multiplier {a parameter other than W and L fails} -body {
    stack multiplier.cdl
} -returnCodes error -match glob -result {*multiplier.cdl:7: XB has M, which the benches would drop}

test cdl-no-keeper {a schematic without a keeper fails} -body {
    stack no_keeper.cdl
} -returnCodes error -match glob -result {*no keeper*}

test cdl-no-node {a schematic without the described dynamic node fails} -body {
    stack no_node.cdl
} -returnCodes error -match glob -result {*has no net D for its dynamic node}

test cdl-ports {ports in another order than the description's fail} -body {
    stack swapped_ports.cdl
} -returnCodes error -match glob -result {*ports of scarp__stack_1 {B A *} differ*}

test cdl-cells {both cells parse} -body {
    list [dict size [dict get $sizing::cells carry netlist devices]] \
        [dict size [dict get $sizing::cells propagate netlist devices]]
} -result {26 14}

test resize-unknown {resizing a device that is not there fails} -body {
    sizing::resize [dict get $sizing::cells carry netlist] {XNONE {w 0.5}}
} -returnCodes error -match glob -result {no device XNONE*}

# keeper limit

test limit-carry {the carry's keeper limit is its keeper row's min} -body {
    dict get $sizing::cells carry limit
} -result 0.8

test limit-missing {a cell without a keeper row fails} -body {
    sizing::keeper_limit {spec {{name keeper_carry min 0.8}}} nokit limits.toml
} -returnCodes error -result {limits.toml: no row keeper_nokit}

test limit-garbled {a keeper row without a numeric min fails} -body {
    sizing::keeper_limit {spec {{name keeper_carry min high}}} carry limits.toml
} -returnCodes error -result {limits.toml: row keeper_carry has no numeric min}

# corners and models

test corners-limits {the five corners of the limits file} -body {
    dict keys $sizing::corners
} -result {tt_027C_1v80 ss_125C_1v60 ss_n40C_1v60 ff_125C_1v95 ff_n40C_1v95}

test corner-unknown {an unknown corner fails} -body {
    sizing::header test nokit
} -returnCodes error -result {unknown corner nokit}

test header-passive {ff decks load the low passive corner, tt the typical one} -body {
    set ff [sizing::header test ff_125C_1v95]
    set tt [sizing::header test tt_027C_1v80]
    list [llength [lsearch -all -glob $ff *res_low__cap_low*]] \
        [llength [lsearch -all -glob $ff *res_typical*]] \
        [llength [lsearch -all -glob $tt *res_typical__cap_typical*]] \
        [llength [lsearch -all -glob [concat $ff $tt] .lib*]]
} -result {2 0 2 0}

test delay-corners {delay rows at tt and the hottest ss corner, in either order} -body {
    list [sizing::delay_corners {a {process tt temp 27} b {process ss temp -40} c {process ss temp 125}}] \
        [sizing::delay_corners {c {process ss temp 125} b {process ss temp -40} a {process tt temp 27}}]
} -result {{a c} {a c}}

test delay-corners-limits {delay rows of the limits file} -body {
    sizing::delay_corners $sizing::corners
} -result {tt_027C_1v80 ss_125C_1v60}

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
