package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root study crosscheck crosscheck.tcl]
set cases [file join $root tests cases study crosscheck]
set scratch [makeDirectory crosscheck_scratch]
set carry [::char::read_description [file join $root cells scarp__carry_1.char.tcl]]
set keeper_deck [::formats::text [file join $root study crosscheck keeper.sp]]
set pulse_deck [::formats::text [file join $root study crosscheck pulse.sp]]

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

proc changed {text old new} {
    set result [string map [list $old $new] $text]
    if {$result eq $text} {
        error "no \"$old\" to change"
    }
    return $result
}

# templates

test fill-good {every placeholder is replaced} -body {
    crosscheck::fill "v1 a 0 @LEVEL@\n.temp @TEMP@" {LEVEL 1.8 TEMP 27}
} -result "v1 a 0 1.8\n.temp 27"

test fill-left {a placeholder left unfilled fails} -body {
    crosscheck::fill "v1 a 0 @LEVEL@\n.temp @TEMP@" {LEVEL 1.8}
} -returnCodes error -result {the template's @TEMP@ is not filled in}

test fill-unused {a value with no placeholder fails} -body {
    crosscheck::fill "v1 a 0 @LEVEL@" {LEVEL 1.8 LOAD 0.005}
} -returnCodes error -result {the template has no @LOAD@}

test templates-filled {both decks take exactly the values that their runners give} -body {
    crosscheck::fill $keeper_deck {MODELS * TEMP 125 NETLIST n.spice VDD 1.95}
    crosscheck::fill $pulse_deck {MODELS * TEMP 27 NETLIST n.spice VDD 1.8 OUTPUT co1
        LOAD 0.005 START 0.4 RAMP 0.0167 FLAT 0.27 END 2.7 A 1 B 0 CI0 0 CI1 1}
    return ok
} -result ok

# ports and levels of the decks

test deck-ports {the instance of the carry cell in both decks} -body {
    list [crosscheck::deck_ports $keeper_deck scarp__carry_1] [crosscheck::deck_ports $pulse_deck scarp__carry_1]
} -result [lrepeat 2 {a b ci0 ci1 clk vgnd vnb vpb vpwr co0 co1}]

test deck-no-instance {a deck without the cell fails} -body {
    crosscheck::deck_ports $keeper_deck scarp__propagate_1
} -returnCodes error -result {the template has no instance of scarp__propagate_1}

test ports-good {netlist, description and deck agree} -body {
    crosscheck::check_ports $keeper_deck [case carry.spice] $carry
} -result {}

test ports-netlist {a netlist with its ports in another order fails} -body {
    set path [write swapped.spice [changed [::formats::text [case carry.spice]] \
        "scarp__carry_1 A B CI0" "scarp__carry_1 B A CI0"]]
    crosscheck::check_ports $keeper_deck $path $carry
} -returnCodes error -match glob -result {*swapped.spice: ports of scarp__carry_1 {B A *} differ*}

test ports-deck {a deck that swaps two ports fails} -body {
    set deck [changed $pulse_deck "xdut a b ci0 ci1" "xdut a b ci1 ci0"]
    crosscheck::check_ports $deck [case carry.spice] $carry
} -returnCodes error -match glob -result {the deck connects {a b ci1 ci0 *} to the ports*}

test ports-missing {a missing netlist fails} -body {
    crosscheck::check_ports $keeper_deck [case none.spice] $carry
} -returnCodes error -match glob -result {*none.spice: no such file}

test levels-keeper {the keeper deck's hold state} -body {
    crosscheck::deck_levels $keeper_deck {A B CI0 CI1 CLK}
} -result {A 0.3 B 1 CI0 0 CI1 0.3 CLK 1}

test levels-garbled {a level that is no share of vdd fails} -body {
    crosscheck::deck_levels [changed $keeper_deck "{0.3*vdd}\nvb" "{vdd-0.5}\nvb"] {A}
} -returnCodes error -result {can't read the level {vdd-0.5} of A}

test levels-missing {a pin without a source fails} -body {
    crosscheck::deck_levels [changed $keeper_deck "vci0 ci0 0 0\n" ""] {CI0}
} -returnCodes error -result {the deck has 0 sources on CI0, not one}

# keepers at twice their current

test double-keepers {every hvt device gets m=2, nothing else} -body {
    set text [crosscheck::double_keepers [::formats::text [case carry.spice]]]
    list [llength [regexp -all -inline {m=2} $text]] [regexp {nfet_01v8 [^\n]*m=2} $text]
} -result {2 0}

test double-none {a netlist without a keeper fails} -body {
    crosscheck::double_keepers "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -returnCodes error -result {the netlist has no pfet_01v8_hvt keeper}

test double-twice {a keeper that already has a multiplier fails} -body {
    crosscheck::double_keepers "X8 d1 co1 vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.47 l=2.1 m=2"
} -returnCodes error -match glob -result {keeper line already has a multiplier*}

# ngspice figures

test figures-good {each figure that a deck echoes} -body {
    crosscheck::figures [::formats::text [case op.log]] {d1 co1}
} -result {d1 0.821585 co1 0.00338386}

test figures-pulse {the level of a pulse deck} -body {
    crosscheck::figures [::formats::text [case pulse.log]] level
} -result {level 1.6446}

test figures-error {an ngspice error line fails} -body {
    crosscheck::figures [::formats::text [case failed.log]] {d1 co1}
} -returnCodes error -result {ngspice: Error: no such vector xdut.d1}

test figures-missing {a figure that was not printed fails} -body {
    crosscheck::figures [::formats::text [case op.log]] {d1 d0}
} -returnCodes error -result {missing figure d0}

test figures-garbled {a figure that is no number fails} -body {
    crosscheck::figures "figure d1 \$&d1\n" d1
} -returnCodes error -result {garbled figure for d1: "$&d1"}

test figures-empty {a figure without its value fails} -body {
    crosscheck::figures "figure d1\n" d1
} -returnCodes error -result {garbled figure for d1: ""}

test figures-twice {a figure printed twice fails} -body {
    crosscheck::figures "figure d1 0.82\nfigure d1 0.83\n" d1
} -returnCodes error -result {figure d1 is printed twice}

test figures-nothing {empty output fails} -body {
    crosscheck::figures "" d1
} -returnCodes error -result {missing figure d1}

# keeper comparison

test agree-at {a difference of exactly the tolerance passes, either order} -body {
    list [crosscheck::agree 0.8 0.81 0.01] [crosscheck::agree 0.81 0.8 0.01]
} -result {1 1}

test agree-past {a difference just over the tolerance fails, either order} -body {
    list [crosscheck::agree 0.8 0.8101 0.01] [crosscheck::agree 0.8101 0.8 0.01]
} -result {0 0}

test agree-garbled {a level that is no number fails} -body {
    crosscheck::agree 0.82 0.8x 0.01
} -returnCodes error -result {not a number: "0.8x"}

test agree-missing {an empty level fails} -body {
    crosscheck::agree "" 0.82 0.01
} -returnCodes error -result {not a number: ""}

set keys {
    k0_d1_0 {size 0 node D1 state {A 0 B 0 CI0 0 CI1 0}}
    k0_d0_1 {size 0 node D0 state {A 0 B 1 CI0 0 CI1 0}}
    k0_d1_2 {size 0 node D1 state {A 0 B 1 CI0 0 CI1 0}}
}

test study-level {the study's level of the node and state, whatever the pin order} -body {
    crosscheck::study_level {k0_d1_0 1.70 k0_d0_1 1.75 k0_d1_2 1.60} $keys D1 {CI1 0 CI0 0 B 1 A 0} 2.0
} -result 0.8

test study-no-copy {a state that the bench does not hold fails} -body {
    crosscheck::study_level {k0_d1_0 1.70 k0_d0_1 1.75 k0_d1_2 1.60} $keys D1 {A 1 B 1 CI0 0 CI1 0} 2.0
} -returnCodes error -result {the study's bench has 0 copies of D1 in that state, not one}

test study-missing {a result that the study did not print fails} -body {
    crosscheck::study_level {k0_d1_0 1.70 k0_d0_1 1.75} $keys D1 {A 0 B 1 CI0 0 CI1 0} 2.0
} -returnCodes error -result {the study printed no k0_d1_2}

test study-garbled {a study level that is no number fails} -body {
    crosscheck::study_level {k0_d1_0 1.70 k0_d0_1 1.75 k0_d1_2 high} $keys D1 {A 0 B 1 CI0 0 CI1 0} 2.0
} -returnCodes error -result {the study's level is "high", no number}

test same-state {states match by pin, not by order} -body {
    list [crosscheck::same_state {A 0 B 1} {B 1 A 0}] [crosscheck::same_state {A 0 B 1} {A 0 B 0}] \
        [crosscheck::same_state {A 0 B 1} {A 0}] [crosscheck::same_state {A 0} {A 0 B 1}]
} -result {1 0 0 0}

# pulse judgement

set limit [expr {(1 - $::char::settled) * 1.8}]

test pulse-at {a level exactly at (1 - settled) VDD works} -body {
    crosscheck::pulse_works $limit 1.8
} -result 1

test pulse-under {a level just under (1 - settled) VDD fails} -body {
    crosscheck::pulse_works [expr {$limit - 1e-4}] 1.8
} -result 0

test pulse-garbled {a level that is no number fails} -body {
    crosscheck::pulse_works "" 1.8
} -returnCodes error -result {not a number: ""}

test verdict-good {the shorter pulse fails its one output and the longer works} -body {
    crosscheck::pulse_verdict [list CO1 [list [expr {$limit - 1e-4}] $limit]] 1.8
} -result {}

test verdict-one-binds {the shorter pulse fails the cell when one output of two misses} -body {
    list [crosscheck::pulse_verdict [list CO1 {1.6446 1.8033} CO0 {1.6131 1.7961}] 1.8] \
        [crosscheck::pulse_verdict [list CO0 {1.6131 1.7961} CO1 {1.6446 1.8033}] 1.8]
} -result {{} {}}

test verdict-short-works {a shorter pulse that works on every output is a finding} -body {
    crosscheck::pulse_verdict [list CO1 {1.6446 1.8033} CO0 [list $limit 1.8]] 1.8
} -result {every output works on the shorter pulse (CO1 0.9137, CO0 0.9000 VDD)}

test verdict-long-fails {a longer pulse that fails one output is a finding, in either order} -body {
    list [crosscheck::pulse_verdict [list CO0 [list 1.0 [expr {$limit - 1e-4}]] CO1 {1.0 1.8}] 1.8] \
        [crosscheck::pulse_verdict [list CO1 {1.0 1.8} CO0 [list 1.0 [expr {$limit - 1e-4}]]] 1.8]
} -result {{CO0 reaches only 0.8999 VDD on the longer pulse} {CO0 reaches only 0.8999 VDD on the longer pulse}}

test verdict-both {both findings together} -body {
    crosscheck::pulse_verdict {CO0 {1.7 1.5}} 1.8
} -result {every output works on the shorter pulse (CO0 0.9444 VDD), CO0 reaches only 0.8333 VDD on the longer pulse}

test verdict-empty {no levels fail} -body {
    crosscheck::pulse_verdict {} 1.8
} -returnCodes error -result {no pulse levels}

test verdict-missing {an output with one level fails} -body {
    crosscheck::pulse_verdict {CO1 1.7} 1.8
} -returnCodes error -result {CO1: needs a shorter and a longer level, got "1.7"}

# Liberty pulse width

test width-good {min_pulse_width_high of the clock pin} -body {
    crosscheck::pin_attribute [case carry.lib] scarp__carry_1 CLK min_pulse_width_high
} -result 0.3195

test width-missing {a clock pin without the attribute fails} -body {
    set path [write nowidth.lib [changed [::formats::text [case carry.lib]] "      min_pulse_width_high : 0.3195;\n" ""]]
    crosscheck::pin_attribute $path scarp__carry_1 CLK min_pulse_width_high
} -returnCodes error -match glob -result {*nowidth.lib: pin CLK of scarp__carry_1 has no min_pulse_width_high}

test width-garbled {a width that is no number fails} -body {
    set path [write badwidth.lib [changed [::formats::text [case carry.lib]] "high : 0.3195;" "high : short;"]]
    crosscheck::pin_attribute $path scarp__carry_1 CLK min_pulse_width_high
} -returnCodes error -match glob -result {*badwidth.lib: min_pulse_width_high of pin CLK of scarp__carry_1 is "short", no number}

test width-no-pin {a cell without the clock pin fails} -body {
    crosscheck::pin_attribute [case carry.lib] scarp__carry_1 CK min_pulse_width_high
} -returnCodes error -match glob -result {*carry.lib: scarp__carry_1 has no pin CK}

test width-no-library {a missing library fails} -body {
    crosscheck::pin_attribute [case none.lib] scarp__carry_1 CLK min_pulse_width_high
} -returnCodes error -match glob -result {*none.lib: no such file}

test library-corner {the corner of a library} -body {
    crosscheck::library_corner [file join $root lib domino_tt_027C_1v80.lib]
} -result tt_027C_1v80

test library-no-corner {a library without default_operating_conditions fails} -body {
    crosscheck::library_corner [case carry.lib]
} -returnCodes error -match glob -result {*carry.lib: no default_operating_conditions}

# corners and tools

test corner-unknown {an unknown corner fails} -body {
    crosscheck::corner nokit
} -returnCodes error -result {corners: no corner nokit}

test corner-limits {corners come from the limits file} -body {
    dict get [crosscheck::corner ff_125C_1v95] vdd
} -result 1.95

test run-no-tool {a missing ngspice fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $scratch empty]
    try {
        crosscheck::run "* deck" [file join $scratch run]
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
} -returnCodes error -result {ngspice is not on PATH}

# last line of a runner

proc runner {script} {
    set path [write runner.tcl "source [list [file join $::root study crosscheck crosscheck.tcl]]\n$script\n"]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [lindex [split [string trim $output] \n] end]
}

test finish-pass {a runner with no reason passes} -body {
    runner {crosscheck::finish test {string cat ""}}
} -result {0 {crosscheck test: pass}}

test finish-reason {a runner that returns a reason fails and exits non-zero} -body {
    runner {crosscheck::finish test {string cat "CO1 works short"}}
} -result {1 {crosscheck test: FAIL (CO1 works short)}}

test finish-error {a runner that stops on an error fails and exits non-zero} -body {
    runner {crosscheck::finish test {error "no netlist"}}
} -result {1 {crosscheck test: FAIL (no netlist)}}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
