package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root study load load.tcl]
set cases [file join $root tests cases study load]
set scratch [makeDirectory load_scratch]

proc case {name} {
    file join $::cases $name
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a case with one line changed, which must be found there
proc changed {name old new} {
    set text [::formats::text [case $name]]
    set result [string map [list $old $new] $text]
    if {$result eq $text} {
        error "$name has no \"$old\""
    }
    return $result
}

proc extraction {{text ""}} {
    if {$text eq ""} {
        set text [::formats::text [case rows.spice]]
    }
    rails::read_extraction $text rows rows.spice
}

proc rounded {totals} {
    lmap {net value} $totals {list $net [format %.4f $value]}
}

# capacitance values

test farads-prefixes {every prefix that ext2spice writes, in fF} -body {
    lmap value {0.25895p 11.0109f 400a 1.5e-15 -0 0.002n} {format %.6g [rails::femtofarads $value]}
} -result {258.95 11.0109 0.4 1.5 0 2000}

test farads-garbled {a value with an unknown unit fails} -body {
    rails::femtofarads 0.5q
} -returnCodes error -result {can't read the capacitance "0.5q"}

test farads-empty {an empty value fails} -body {
    rails::femtofarads ""
} -returnCodes error -match glob -result {can't read*}

# extracted netlist

test extraction-caps {capacitors of the top subcircuit only} -body {
    llength [dict get [extraction] caps]
} -result 7

test extraction-pins {instance pins by the ports of their subcircuit, continuation joined} -body {
    set instance [lindex [dict get [extraction] instances] 1]
    list [dict get $instance name] [dict get $instance pins CO1] [dict get $instance pins VPWR]
} -result {Xcarry_1_0 C1_1 VPWR}

test totals-good {each net sums its capacitors to other nets and to ground} -body {
    rounded [rails::totals [extraction] {C1_1 C1_0}]
} -result {{C1_1 2.2500} {C1_0 2.6400}}

test totals-twice {a net on two capacitors to the same net counts both} -body {
    set text [changed rows.spice "C6 CLK VPWR 3f" "C6 CLK C1_1 3f"]
    rounded [rails::totals [extraction $text] C1_1]
} -result {{C1_1 5.2500}}

test totals-missing {a net with no capacitor fails} -body {
    rails::totals [extraction] {C1_1 C2_1}
} -returnCodes error -result {net C2_1 is missing from the extraction}

test extraction-garbled {an unreadable capacitor value fails with its line} -body {
    extraction [changed rows.spice "C3 C1_0 VGND 400a" "C3 C1_0 VGND 400x"]
} -returnCodes error -result {rows.spice:15: C3: can't read the capacitance "400x"}

test extraction-short {a capacitor with one node fails} -body {
    extraction [changed rows.spice "C3 C1_0 VGND 400a" "C3 C1_0 400a"]
} -returnCodes error -match glob -result {rows.spice:15: C3 needs two nodes and a value}

test extraction-self {a capacitor from a net to itself fails} -body {
    extraction [changed rows.spice "C3 C1_0 VGND 400a" "C3 C1_0 C1_0 400a"]
} -returnCodes error -result {rows.spice:15: C3 joins C1_0 to itself}

test extraction-element {an element other than a capacitor or an instance fails} -body {
    extraction [changed rows.spice "C3 C1_0 VGND 400a" "R3 C1_0 VGND 40"]
} -returnCodes error -result {rows.spice:15: R3 is neither a capacitor nor an instance}

test extraction-no-top {a netlist without the top subcircuit fails} -body {
    rails::read_extraction [::formats::text [case rows.spice]] nokit rows.spice
} -returnCodes error -result {rows.spice: no .SUBCKT nokit}

test extraction-node-count {an instance with a node short of its ports fails} -body {
    extraction [changed rows.spice "+ VPWR carry" "+ carry"]
} -returnCodes error -match glob -result {rows.spice:10: Xcarry_1_0 has 6 nodes for the 7 ports of carry}

# rail nets in the extraction

set masters {carry0 carry carry1 carry}
test rail-good {both rail nets join one output and one input} -body {
    set extraction [extraction]
    rails::check_rail $extraction C1_1 {rail 1 driver carry0 receivers {carry1 CI1}} $masters carry
    rails::check_rail $extraction C1_0 {rail 0 driver carry0 receivers {carry1 CI0}} $masters carry
} -result {}

test rail-wrong-rail {a net checked against the other rail fails} -body {
    rails::check_rail [extraction] C1_1 {rail 0 driver carry0 receivers {carry1 CI0}} $masters carry
} -returnCodes error -result {extracted net C1_1 reaches {{carry CI1} {carry CO1}}, not {{carry CI0} {carry CO0}}}

test rail-swapped {a label on the wrong net shows as a rail without its input} -body {
    set text [changed rows.spice "Xcarry_1_1 CO1 C1_1 CO0 C1_0" "Xcarry_1_1 CO1 C1_0 CO0 C1_1"]
    rails::check_rail [extraction $text] C1_1 {rail 1 driver carry0 receivers {carry1 CI1}} $masters carry
} -returnCodes error -result {extracted net C1_1 reaches {{carry CI0} {carry CO1}}, not {{carry CI1} {carry CO1}}}

test rail-extra-input {a net that reaches one more input than the block gives it fails} -body {
    rails::check_rail [extraction] C1_1 {rail 1 driver carry0 receivers {}} $masters carry
} -returnCodes error -result {extracted net C1_1 reaches {{carry CI1} {carry CO1}}, not {{carry CO1}}}

# largest

test largest-first {the largest routing capacitance when it comes first} -body {
    rails::largest {C1_0 4.1 C1_1 3.2}
} -result {C1_0 4.1}

test largest-last {the largest routing capacitance when it comes last} -body {
    rails::largest {C1_1 3.2 C1_0 4.1}
} -result {C1_0 4.1}

test largest-empty {no capacitances fail} -body {
    rails::largest {}
} -returnCodes error -result {no net capacitances}

test largest-garbled {a capacitance that is no number fails} -body {
    rails::largest {C1_1 3.2 C1_0 4.1f}
} -returnCodes error -result {not a number for C1_0: 4.1f}

# routed block

test def-masters {instance masters of the block} -body {
    dict get [rails::read_def [case block.def]] masters
} -result {carry0 scarp__carry_1 carry1 scarp__carry_1 tap0 sky130_fd_sc_hs__tapvpwrvgnd_1}

test def-connections {net connections, pins and instances} -body {
    dict get [rails::read_def [case block.def]] nets C1_1 connections
} -result {carry1 CI1 carry0 CO1}

test def-wires {routed pieces with repeated coordinates, a via and a patch} -body {
    dict get [rails::read_def [case block.def]] nets C1_1 wires
} -result {{met2 {13.2 0.37}} {met3 {14.16 0.37 21.36 0.37}} {met2 {13.2 0.37 13.2 2.22}} {met3 {2.64 9.99}}}

test def-rails {rail nets join a carry output to the next carry's input} -body {
    rails::rail_nets [rails::read_def [case block.def]] scarp__carry_1
} -result {C1_1 {rail 1 driver carry0 receivers {carry1 CI1} loads {}} C1_0 {rail 0 driver carry0 receivers {carry1 CI0} loads {}}}

test def-rails-bypass {a ripple carry into a bypass and the bypass output are rails, the block's carry-in is not} -body {
    rails::rail_nets [rails::read_def [case bypass.def]] {scarp__carry_1 scarp__bypass4_1}
} -result {R1_1 {rail 1 driver carry0 receivers {bypass0 CR1} loads {}} R1_0 {rail 0 driver carry0 receivers {bypass0 CR0} loads {}} C1_1 {rail 1 driver bypass0 receivers {carry1 CI1} loads {}} C1_0 {rail 0 driver bypass0 receivers {carry1 CI0} loads {}}}

test def-rails-loads {a sum and a completion node on a rail are its loads, not its receivers} -body {
    set path [write loads.def [changed block.def "    - C1_1 ( carry1 CI1 ) ( carry0 CO1 )" "    - C1_1 ( carry1 CI1 ) ( sum1 CI1 ) ( carry0 CO1 ) ( pair1 A1 )"]]
    dict get [rails::rail_nets [rails::read_def $path] scarp__carry_1] C1_1
} -result {rail 1 driver carry0 receivers {carry1 CI1} loads {sum1 CI1 pair1 A1}}

test def-rails-bypass-unlisted {a bypass left out of the chain leaves its ripple carry without a rail} -body {
    rails::rail_nets [rails::read_def [case bypass.def]] scarp__carry_1
} -returnCodes error -result {net R1_1 from carry0 CO1 reaches no carry input and no pin}

test def-rail-missing {a carry output that reaches neither an input nor a pin fails} -body {
    set path [write short.def [changed block.def "( carry0 CO0 ) ( carry1 CI0 )" "( carry0 CO0 )"]]
    rails::rail_nets [rails::read_def $path] scarp__carry_1
} -returnCodes error -result {net C1_0 from carry0 CO0 reaches no carry input and no pin}

test def-rail-undriven {a carry output on no net fails} -body {
    set path [write undriven.def [changed block.def "    - CO0 ( carry1 CO0 ) ( PIN CO0 )" "    - CO0 ( PIN CO0 )"]]
    rails::rail_nets [rails::read_def $path] scarp__carry_1
} -returnCodes error -result {carry1 CO0 drives no net}

test def-rail-two-drivers {a net with two carry outputs fails} -body {
    set path [write drivers.def [changed block.def "    - CO0 ( carry1 CO0 ) ( PIN CO0 )" "    - CO0 ( carry1 CO0 ) ( carry0 CO0 ) ( PIN CO0 )"]]
    rails::rail_nets [rails::read_def $path] scarp__carry_1
} -returnCodes error -result {net CO0 is driven by 2 carry outputs}

test def-rail-crossed {a net from one rail's output to the other rail's input fails} -body {
    set path [write crossed.def [changed block.def "( carry0 CO0 ) ( carry1 CI0 )" "( carry0 CO0 ) ( carry1 CI1 )"]]
    rails::rail_nets [rails::read_def $path] scarp__carry_1
} -returnCodes error -result {net C1_0 joins carry0 CO0 to carry1 CI1}

test def-one-carry {a block with one carry cell has no rail} -body {
    rails::rail_nets [rails::read_def [case block.def]] scarp__propagate_1
} -returnCodes error -match glob -result {the block has 0 instances of scarp__propagate_1, so no rail*}

test def-no-wire {a net with no straight wire can't be labelled} -body {
    set path [write unrouted.def [changed block.def "      + ROUTED met1 ( 20400 5735 0 ) ( 21360 * ) ;" " ;"]]
    rails::label_point [rails::read_def $path] C1_0
} -returnCodes error -result {net C1_0 has no routed wire to label}

test def-unknown-net {a net that the block lacks can't be labelled} -body {
    rails::label_point [rails::read_def [case block.def]] C2_1
} -returnCodes error -result {no net C2_1 in the block}

test def-star-first {a repeated coordinate with no earlier point fails} -body {
    set path [write star.def [changed block.def "( 20400 5735 0 ) ( 21360 * )" "( * 5735 0 ) ( 21360 * )"]]
    rails::read_def $path
} -returnCodes error -match glob -result {*star.def: net C1_0: * with no earlier point}

test def-garbled-point {a point that is no number fails} -body {
    set path [write point.def [changed block.def "( 20400 5735 0 )" "( 20400 57x5 0 )"]]
    rails::read_def $path
} -returnCodes error -match glob -result {*point.def: net C1_0: can't read the point ( 20400 57x5 0 )}

test def-no-nets {a DEF without its NETS section fails} -body {
    set path [write nonets.def [changed block.def "END NETS" "END WIRES"]]
    rails::read_def $path
} -returnCodes error -match glob -result {*nonets.def: no NETS section}

test def-no-units {a DEF without units fails} -body {
    set path [write nounits.def [changed block.def "UNITS DISTANCE MICRONS 1000 ;" ""]]
    rails::read_def $path
} -returnCodes error -match glob -result {*nounits.def: no UNITS DISTANCE MICRONS}

test def-missing {a missing DEF fails} -body {
    rails::read_def [case none.def]
} -returnCodes error -match glob -result {*none.def: no such file}

# pin capacitance

test pin-good {the pin's capacitance in fF} -body {
    format %.4f [rails::pin_capacitance [case carry.lib] scarp__carry_1 CI1]
} -result 0.8565

test pin-no-attribute {a pin without capacitance fails} -body {
    set path [write nocap.lib [changed carry.lib "      capacitance : 0.000856519;\n" ""]]
    rails::pin_capacitance $path scarp__carry_1 CI1
} -returnCodes error -match glob -result {*nocap.lib: pin CI1 of scarp__carry_1 has no capacitance}

test pin-garbled {a capacitance that is no number fails} -body {
    set path [write badcap.lib [changed carry.lib "capacitance : 0.000856519;" "capacitance : high;"]]
    rails::pin_capacitance $path scarp__carry_1 CI1
} -returnCodes error -match glob -result {*badcap.lib: capacitance of pin CI1 of scarp__carry_1 is "high", no number}

test pin-missing {a cell without the pin fails} -body {
    rails::pin_capacitance [case carry.lib] scarp__carry_1 CI0
} -returnCodes error -match glob -result {*carry.lib: scarp__carry_1 has no pin CI0}

test pin-no-cell {a library without the cell fails} -body {
    rails::pin_capacitance [case carry.lib] scarp__propagate_1 CI1
} -returnCodes error -match glob -result {*carry.lib: no cell scarp__propagate_1}

# pin load of a rail

set rail_masters {carry1 scarp__carry_1 carry2 scarp__carry_1 bypass3 scarp__bypass4_1}

test pin-load-rail0 {a rail-0 net takes the CI0 capacitance, not CI1's} -body {
    lassign [rails::pin_load [case rails.lib] $rail_masters {carry2 CI0}] pins names
    list [format %.3f $pins] $names
} -result {0.880 carry2.CI0}

test pin-load-rail1 {a rail-1 net takes the CI1 capacitance, not CI0's} -body {
    lassign [rails::pin_load [case rails.lib] $rail_masters {carry2 CI1}] pins names
    list [format %.3f $pins] $names
} -result {0.843 carry2.CI1}

test pin-load-two {a net into a carry and a bypass adds each receiver's own pin} -body {
    lassign [rails::pin_load [case rails.lib] $rail_masters {carry2 CI0 bypass3 CR0}] pins names
    list [format %.3f $pins] $names
} -result {2.080 {carry2.CI0 bypass3.CR0}}

test pin-load-missing {a receiver whose pin the Liberty lacks fails} -body {
    rails::pin_load [case carry.lib] $rail_masters {carry2 CI0}
} -returnCodes error -match glob -result {*carry.lib: scarp__carry_1 has no pin CI0}

# magic

proc with_env {settings script} {
    set saved [array get ::env]
    array set ::env $settings
    array unset ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        array unset ::env
        array set ::env $saved
        array unset ::auto_execs
    }
}

set kit [file join $scratch kit]
file mkdir [file join $kit sky130A libs.tech magic]
close [open [file join $kit sky130A libs.tech magic sky130A.magicrc] w]

test magic-missing {a missing magic fails} -body {
    with_env [list PDK_ROOT $kit PATH [file join $scratch empty]] {
        rails::run_magic [case none.gds] rows {} [file join $scratch work]
    }
} -returnCodes error -result {magic is not on PATH}

test magic-no-kit {a kit without the magicrc fails} -body {
    with_env [list PDK_ROOT [file join $scratch nokit]] {
        rails::run_magic [case none.gds] rows {} [file join $scratch work]
    }
} -returnCodes error -match glob -result {*nokit/sky130A/libs.tech/magic/sky130A.magicrc: no such file}

test magic-no-pdk {an unset PDK_ROOT fails} -body {
    set saved [array get ::env]
    unset -nocomplain ::env(PDK_ROOT)
    try {
        rails::run_magic [case none.gds] rows {} [file join $scratch work]
    } finally {
        array unset ::env
        array set ::env $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
