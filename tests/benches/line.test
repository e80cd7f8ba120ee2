package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches line line.tcl]
set cases [file join $root tests cases benches line]
set standin [file join $cases scarp_delayline.spice]
set scratch [makeDirectory line_scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rounded {pick} {
    lassign $pick key value
    list $key [format %.4f $value]
}

# delays, ps: code 0 at 300 and equal steps, with given steps changed
proc delays {{steps {}}} {
    set all [lrepeat 7 100.0]
    foreach {index step} $steps {
        lset all [expr {$index - 1}] $step
    }
    set delays {300.0}
    foreach step $all {
        lappend delays [expr {[lindex $delays end] + $step}]
    }
    return $delays
}

# steps and dnl
test dnl-equal {equal steps give no dnl} -body {
    rounded [line::dnl [delays]]
} -result {1 0.0000}

test dnl-at-half {a step of 1.5 mean steps, with a short one after it, gives exactly 0.5} -body {
    rounded [line::dnl [delays {4 150.0 5 50.0}]]
} -result {4 0.5000}

test dnl-past-half {a step just past half a mean step gives just over 0.5} -body {
    rounded [line::dnl [delays {4 150.1 5 49.9}]]
} -result {4 0.5010}

test dnl-worst-first {the worst step is found when it comes first} -body {
    rounded [line::dnl [delays {1 170.0 2 90.0 7 40.0}]]
} -result {1 0.7000}

test dnl-worst-last {the worst step is found when it comes last} -body {
    rounded [line::dnl [delays {1 40.0 6 90.0 7 170.0}]]
} -result {7 0.7000}

test dnl-short-step {a step shorter than the mean counts as much as a longer one} -body {
    rounded [line::dnl [delays {3 20.0 4 180.0}]]
} -result {3 0.8000}

test steps-mean {the mean step is the whole span over seven} -body {
    format %.3f [line::mean_step {300 380 470 540 650 720 790 1000}]
} -result 100.000

test mean-zero {a mean step of zero fails} -body {
    line::dnl {300 310 320 330 330 320 310 300}
} -returnCodes error -result {the mean step of 0.000 ps is not positive}

test mean-negative {a negative mean step fails} -body {
    line::dnl {1000 900 800 700 600 500 400 300}
} -returnCodes error -result {the mean step of -100.000 ps is not positive}

test steps-short {seven delays fail} -body {
    line::dnl [lrange [delays] 0 6]
} -returnCodes error -result {7 delays, not 8}

test steps-garbled {a delay that is no number fails} -body {
    line::dnl [lreplace [delays] 3 3 4x0]
} -returnCodes error -result {delay "4x0" is no number}

# worse edge
test worst-rise {rise worse than fall} -body {
    rounded [line::worst_dnl [delays {2 140.0 3 60.0}] [delays {2 120.0 3 80.0}]]
} -result {rise 0.4000}

test worst-fall {fall worse than rise} -body {
    rounded [line::worst_dnl [delays {2 120.0 3 80.0}] [delays {2 140.0 3 60.0}]]
} -result {fall 0.4000}

test worst-fall-past {a fall just past 0.5 with a good rise gives just over 0.5} -body {
    rounded [line::worst_dnl [delays] [delays {6 150.1 7 49.9}]]
} -result {fall 0.5010}

test worst-fall-mean {a falling edge without a positive mean step fails} -body {
    line::worst_dnl [delays] {300 300 300 300 300 300 300 300}
} -returnCodes error -result {the mean step of 0.000 ps is not positive}

# figures
proc both {rise fall} {
    set delays {}
    foreach code $line::codes one $rise other $fall {
        dict set delays $code [dict create rise $one fall $other]
    }
    return $delays
}

test figures-all {every figure, each once} -body {
    set figures [line::figures [both [delays] [delays {1 140.0 2 60.0}]]]
    list [dict keys $figures] [dict get $figures delay_code7_ps] [dict get $figures fall_step_ps] [dict get $figures dnl]
} -result {{delay_code0_ps delay_code1_ps delay_code2_ps delay_code3_ps delay_code4_ps delay_code5_ps delay_code6_ps delay_code7_ps fall_delay_code0_ps fall_delay_code1_ps fall_delay_code2_ps fall_delay_code3_ps fall_delay_code4_ps fall_delay_code5_ps fall_delay_code6_ps fall_delay_code7_ps step_ps fall_step_ps dnl} 1000.000 100.000 0.40000}

test figures-missing {a missing code fails} -body {
    line::figures [dict remove [both [delays] [delays]] 5]
} -returnCodes error -result {no delays for code 5}

# levels and delays of one run, s and V
proc point {code args} {
    dict create code $code values [dict merge {rise 3.0e-10 fall 4.0e-10 start 0.001 high 1.799 low 0.001} $args]
}

test delays-good {delays in ps, by code and edge} -body {
    set delays [line::delays [list [point 0] [point 4 rise 5.0e-10]] 1.8]
    dict map {code edges} $delays {dict map {edge delay} $edges {format %.3f $delay}}
} -result {0 {rise 300.000 fall 400.000} 4 {rise 500.000 fall 400.000}}

test delays-high-at {X at the margin below VDD when A falls passes} -body {
    dict size [line::delays [list [point 7 high 1.764]] 1.8]
} -result 1

test delays-high-past {X just short of the margin when A falls fails} -body {
    line::delays [list [point 7 high 1.7639]] 1.8
} -returnCodes error -result {code 7: X reaches only 0.980 VDD before A falls, so the 25.0 ns window is too short}

test delays-low-past {X just above the margin at the end fails} -body {
    line::delays [list [point 6 low 0.0361]] 1.8
} -returnCodes error -result {code 6: X is still at 0.020 VDD at the end of the run, so the 25.0 ns window is too short}

test delays-start {X high before A rises fails} -body {
    line::delays [list [point 0 start 1.8]] 1.8
} -returnCodes error -result {code 0: X is at 1.000 VDD before A rises}

test delays-zero {a delay of zero fails} -body {
    line::delays [list [point 3 fall 0.0]] 1.8
} -returnCodes error -result {code 3: the fall delay of 0.000 ps is not positive}

test delays-garbled {a value that is no number fails} -body {
    line::delays [list [point 2 rise 3.0e-1o]] 1.8
} -returnCodes error -result {code 2: rise is "3.0e-1o", no number}

# ngspice logs
lassign [line::deck title header.spice $standin scarp_delayline {A S0 S1 S2 VGND VPWR X} 1.8 {0 7}] text points

proc log {args} {
    set lines [list "R 0 3.0E-10 4.0E-10 1.0E-06 1.8 1.0E-06" "R 1 6.0E-10 8.0E-10 1.0E-06 1.8 1.0E-06" "END 2"]
    foreach {index line} $args {
        lset lines $index $line
    }
    join $lines \n
}

test log-good {a full log gives each point's values} -body {
    lmap point [line::results [log] $points deck.sp] {list [dict get $point code] [dict get $point values rise]}
} -result {{0 3.0E-10} {7 6.0E-10}}

test log-short {a log without its closing line fails} -body {
    line::results [log 2 ""] $points deck.sp
} -returnCodes error -result {deck.sp: ngspice: output ends before the closing line}

test log-missing {a log that lacks a point fails} -body {
    line::results [log 1 ""] $points deck.sp
} -returnCodes error -result {deck.sp: ngspice: no values for point 1}

test log-garbled {a garbled value fails} -body {
    line::results [log 1 "R 1 6.0E-10 8.0E-1O 1.0E-06 1.8 1.0E-06"] $points deck.sp
} -returnCodes error -result {deck.sp: ngspice: point 1: fall = "8.0E-1O" is no number}

test log-failed-measure {a failed measure fails} -body {
    line::results [log 1 "Error: measure  fall7  trig(TARG) : out of interval"] $points deck.sp
} -returnCodes error -result {deck.sp: ngspice: Error: measure  fall7  trig(TARG) : out of interval}

test log-subckt {a port count that ngspice refuses fails} -body {
    line::results [log 0 "Too few parameters for subcircuit type \"scarp_delayline\" (instance: xxline)"] $points deck.sp
} -returnCodes error -match glob -result {deck.sp: ngspice: Too few parameters for subcircuit*}

# block
test block-standin {the top subcircuit and its ports} -body {
    line::block $standin
} -result {scarp_delayline {A S0 S1 S2 VGND VPWR X}}

test block-order {ports in another order are kept in that order} -body {
    set text [string map {".SUBCKT scarp_delayline A S0 S1 S2 VGND VPWR X" ".SUBCKT scarp_delayline VGND VPWR X A S2 S1 S0"} \
        [::formats::text $standin]]
    line::block [write order.spice $text]
} -result {scarp_delayline {VGND VPWR X A S2 S1 S0}}

test block-two-tops {a netlist with two top subcircuits fails} -body {
    set text "[::formats::text $standin]\n.SUBCKT spare A X\nR1 A X 1k\n.ENDS spare\n"
    line::block [write tops.spice $text]
} -returnCodes error -match glob -result {*tops.spice: 2 top subcircuits (scarp_delayline, spare), not one}

test block-ports {a block without S2 fails} -body {
    set text [string map {".SUBCKT scarp_delayline A S0 S1 S2 " ".SUBCKT scarp_delayline A S0 S1 "} [::formats::text $standin]]
    line::block [write ports.spice $text]
} -returnCodes error -match glob -result {*ports.spice: scarp_delayline has the ports {A S0 S1 VGND VPWR X}, not {A S0 S1 S2 VGND VPWR X}}

test block-missing {a missing netlist fails} -body {
    line::block [file join $cases none.spice]
} -returnCodes error -match glob -result {*none.spice: no such file}

test block-garbled {a garbled netlist fails} -body {
    line::block [write garbled.spice [string map {".ENDS scarp_delayline" ""} [::formats::text $standin]]]
} -returnCodes error -match glob -result {*garbled.spice:*has no .ENDS}

# deck
test deck-circuit {ports by node, the load, and A's two edges} -body {
    lassign [line::deck title header.spice block.spice scarp_delayline {VGND A S0 S1 S2 VPWR X} 1.8 {5}] text
    lsearch -all -inline -regexp [split $text \n] {^(xline|cload|va|vvpwr|\.include)}
} -result {{.include "header.spice"} {.include "block.spice"} {vvpwr vpwr 0 1.8} {va a 0 pwl(0e-9 0 1e-9 0 1.16667e-9 1.8 26e-9 1.8 26.1667e-9 0 51e-9 0)} {xline 0 a s0 s1 s2 vpwr x scarp_delayline} {cload x 0 5f}}

test deck-code {code 5 sets S0 and S2} -body {
    lassign [line::deck title header.spice block.spice scarp_delayline $line::ports 1.6 {5}] text points
    list [lsearch -all -inline -regexp [split $text \n] {^(alter|meas tran rise)}] $points
} -result {{{alter vs0 = 1.6} {alter vs1 = 0} {alter vs2 = 1.6} {meas tran rise5 trig v(a) val=0.8 rise=1 targ v(x) val=0.8 rise=1}} {{code 5 measures {rise {} fall {} start {} high {} low {}}}}}

test deck-bad-code {code 8 fails} -body {
    line::deck title header.spice block.spice scarp_delayline $line::ports 1.8 {8}
} -returnCodes error -result {code "8" is not 0 to 7}

# runs of ngspice at tt on the stand-in
set header [line::header_file [line::corner tt_027C_1v80] $scratch]

proc bench {folder args} {
    set environment [dict create SIGNOFF_CORNER tt_027C_1v80 SIGNOFF_VDD 1.8 \
        SIGNOFF_DIR [file join $::scratch $folder] SIGNOFF_HEADER $::header SIGNOFF_NETLIST $::standin]
    foreach {name value} $args {
        dict set environment $name $value
    }
    file mkdir [dict get $environment SIGNOFF_DIR]
    array set ::env $environment
    set code [catch {exec [info nameofexecutable] [file join $::root benches line line.tcl] 2>@1} output]
    foreach name [dict keys $environment] {
        unset ::env($name)
    }
    list $code $output
}

test run-figures {the bench prints every figure at tt, each a number} -body {
    lassign [bench run] code output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    list $code [expr {$names eq [dict keys [line::figures [both [delays] [delays]]]]}] [llength [split $output \n]]
} -result {0 1 19}

test run-no-netlist {a missing netlist exits with an error} -body {
    bench none SIGNOFF_NETLIST [file join $cases none.spice]
} -match glob -result {1 {line bench at tt_027C_1v80: *none.spice: no such file*}}

test run-short-window {a window that code 7 overruns fails and names the deck} -body {
    set line::window_ns 2.0
    line::measure $header $standin 1.8 {7} [file join $scratch window]
} -cleanup {
    set line::window_ns 25.0
} -returnCodes error -match glob -result {*window/deck.sp: ngspice: Error: measure*fall7*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
