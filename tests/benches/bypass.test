package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches bypass bypass.tcl]
sizing::load $root

# measures of one vector, in s: carry-in, C3, C4, C7, C8, group propagates, other rails in V
proc measures {args} {
    set values [dict create t_ci 2.0e-9 t_c3 2.6e-9 t_c4 2.2e-9 t_c7 2.9e-9 t_c8 2.5e-9 \
        t_g0 1.4e-9 t_g1 1.4e-9 low_ci 0 low_c3 0.01 low_c4 0.01 low_c7 0.01 low_c8 0.01]
    dict merge $values $args
}

proc rounded {leads} {
    set result {}
    dict for {group info} $leads {
        lappend result $group [lmap key {ripple out lead} {format %.1f [dict get $info $key]}]
    }
    return $result
}

# vectors
test vector-good {a pair that propagates through every bit} -body {
    bypass::check_vector {A5 5A 1}
} -result {A5 5A 1}
test vector-one-bit {a pair that stops propagating at one bit fails} -body {
    bypass::check_vector {FF 01 1}
} -returnCodes error -result {A = FF and B = 01 do not propagate through every bit}
test vector-high-bit {a pair that stops at bit 7 fails} -body {
    bypass::check_vector {7F 00 0}
} -returnCodes error -result {A = 7F and B = 00 do not propagate through every bit}
test vector-garbled {an operand that is not hex fails} -body {
    bypass::check_vector {FG 00 1}
} -returnCodes error -result {operand "FG" is not two hex digits}
test vector-carry {a carry-in that is not a bit fails} -body {
    bypass::check_vector {FF 00 2}
} -returnCodes error -result {carry-in "2" is not 0 or 1}
test vector-short {a vector without its carry-in fails} -body {
    bypass::check_vector {FF 00}
} -returnCodes error -result {vector "FF 00" is not A B carry-in}

# leads
test leads-good {each group's ripple and carry-out from its carry-in, and the lead} -body {
    rounded [bypass::leads [measures] 1.8]
} -result {0 {600.0 200.0 400.0} 1 {700.0 300.0 400.0}}
test leads-negative {a carry-out after the ripple carry gives a negative lead} -body {
    rounded [bypass::leads [measures t_c8 3.0e-9] 1.8]
} -result {0 {600.0 200.0 400.0} 1 {700.0 800.0 -100.0}}
test leads-wrong-rail {the other rail just past a tenth of VDD fails} -body {
    bypass::leads [measures low_c7 0.1801] 1.8
} -returnCodes error -result {the other rail of C7 reaches 0.100 VDD}
test leads-wrong-rail-at {the other rail at a tenth of VDD passes} -body {
    dict size [bypass::leads [measures low_c7 0.18] 1.8]
} -result 2
test leads-late-propagate {a group propagate after its carry-in fails} -body {
    bypass::leads [measures t_g1 2.2001e-9] 1.8
} -returnCodes error -result {group 1 propagate rises 0.1 ps after its carry-in}
test leads-missing {a missing measure fails} -body {
    bypass::leads [dict remove [measures] t_c7] 1.8
} -returnCodes error -result {no t_c7}
test leads-garbled {a value that is no number fails} -body {
    bypass::leads [measures t_c3 failed] 1.8
} -returnCodes error -result {not a number for t_c3: failed}

# least lead
proc lead {value} {
    dict create 0 [dict create lead $value ripple 0 out 0] 1 [dict create lead [expr {$value + 50}] ripple 0 out 0]
}
test least-first {the least lead is found when it comes first} -body {
    bypass::least [list {FF 00 1} [lead 120.0] {00 FF 0} [lead 180.0]]
} -result {0 {{FF 00 1} 120.0} 1 {{FF 00 1} 170.0}}
test least-second {the least lead is found when it comes second} -body {
    bypass::least [list {FF 00 1} [lead 180.0] {00 FF 0} [lead 120.0]]
} -result {0 {{00 FF 0} 120.0} 1 {{00 FF 0} 170.0}}
test least-empty {no vectors fail} -body {
    bypass::least {}
} -returnCodes error -result {no leads}

# extracted nets
set design [dict create masters {carry3 scarp__carry_1 bypass3 scarp__bypass4_1 carry4 scarp__carry_1} \
    nets {C4_1 {connections {bypass3 CO1 carry4 CI1} wires {}}}]
test nets-match {a net that reaches the DEF's pins passes} -body {
    set extraction [dict create instances [list \
        [dict create model scarp__bypass4_1 pins {CO1 C4_1 CI1 CI1}] \
        [dict create model scarp__carry_1 pins {CI1 C4_1 CO1 C5_1}]]]
    bypass::check_nets $design $extraction C4_1
} -result {}
test nets-short {a net that also reaches another pin fails} -body {
    set extraction [dict create instances [list \
        [dict create model scarp__bypass4_1 pins {CO1 C4_1 CI1 C4_1}] \
        [dict create model scarp__carry_1 pins {CI1 C4_1 CO1 C5_1}]]]
    bypass::check_nets $design $extraction C4_1
} -returnCodes error -result {extracted net C4_1 reaches {{scarp__bypass4_1 CI1} {scarp__bypass4_1 CO1} {scarp__carry_1 CI1}}, not {{scarp__bypass4_1 CO1} {scarp__carry_1 CI1}}}
test nets-absent {a measured net that the DEF lacks fails} -body {
    bypass::check_nets $design [dict create instances {}] G0
} -returnCodes error -result {no net G0 in the block}

# deck
test deck-sources {operands by bit, the carry-in on one rail, loads on the carry-out} -body {
    lassign [bypass::deck tt_027C_1v80 {0F F0 0} scarp_rows8 {A[0] A[7] B[0] CI0 CI1 CLK CO0 CO1 VGND VPWR} rows.spice] text keys
    set lines [lsearch -all -inline -regexp [split $text \n] {^(xblock|va|vb|vci|cl)}]
    list $lines [llength $keys]
} -result {{{xblock a0 a7 b0 ci0 ci1 clk co0 co1 0 vdd scarp_rows8} {va0 a0 0 1.8} {va7 a7 0 0.0} {vb0 b0 0 0.0} {vci1 ci1 0 0} {vci0 ci0 0 pwl(0n 0 3n 0 3.167n 1.8 7n 1.8)} {clco0 co0 0 10f} {clco1 co1 0 10f}} 24}
test deck-probes {the rising rail of each carry is timed, the other rail watched} -body {
    lassign [bypass::deck ss_125C_1v60 {FF 00 1} scarp_rows8 {CI0 CI1 CLK CO0 CO1 VGND VPWR} rows.spice] text
    lsearch -all -inline -regexp [split $text \n] {^meas tran (t|low)_c[48]}
} -result {{meas tran t_c4 when v(xblock.c4_1)=0.8 rise=1} {meas tran low_c4 max v(xblock.c4_0) from=0 to=7.0n} {meas tran t_c8 when v(co1)=0.8 rise=1} {meas tran low_c8 max v(co0) from=0 to=7.0n}}
test deck-bad-corner {an unknown corner fails} -body {
    bypass::deck nokit_tt {FF 00 1} scarp_rows8 {CI0 CI1} rows.spice
} -returnCodes error -match glob -result {*nokit_tt*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
