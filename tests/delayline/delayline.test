package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root delayline netlist.tcl]
source [file join $root delayline floorplan.tcl]
floorplan::read_site [file join $env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]

set scratch [file join [temporaryDirectory] delayline_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc generate {length} {
    delayline::main [list -length $length -name line$length -out $::scratch]
}

# instance to {pin net ...} from the Verilog, and to its nets from the CDL
proc verilog_pins {length} {
    set pins {}
    foreach {-> instance body} [regexp -all -inline {scarp__delay3_1 (\w+) \(([^;]*)\);} \
            [::formats::text $::scratch/line$length.netlist.v]] {
        set links {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $body] {
            lappend links $pin $net
        }
        dict set pins $instance $links
    }
    return $pins
}

proc cdl_lines {length} {
    regexp -all -inline -line {^[X.].*$} [::formats::text $::scratch/line$length.cdl]
}

# length
test length-1 {one cell is accepted} -body {
    delayline::check_length 1
} -result 1
test length-0 {no cells are refused} -body {
    delayline::check_length 0
} -returnCodes error -result {length '0' must be a whole number of cells, at least 1}
test length-word {a word is refused} -body {
    delayline::check_length x
} -returnCodes error -match glob -result {length 'x' must be*}
test length-fraction {a fractional length is refused} -body {
    delayline::check_length 2.5
} -returnCodes error -match glob -result {length '2.5' must be*}
test length-main {the generator writes nothing for a bad length} -body {
    list [catch {generate 0} message] $message [file exists $scratch/line0.cdl]
} -result {1 {length '0' must be a whole number of cells, at least 1} 0}
test option-unknown {an unknown option is refused} -body {
    delayline::main {-bits 4}
} -returnCodes error -match glob -result {unknown option -bits*}
test option-odd {an option without a value is refused} -body {
    delayline::main {-length}
} -returnCodes error -match glob -result {options come in pairs*}

# netlists
test one-cell {one cell takes A and drives X} -body {
    generate 1
    list [verilog_pins 1] [cdl_lines 1]
} -result {{x0 {A A S0 S0 S1 S1 S2 S2 X X}} {{.SUBCKT line1 A S0 S1 S2 VGND VPWR X} {Xx0 A S0 S1 S2 VGND VGND VPWR VPWR X scarp__delay3_1} {.ENDS line1}}}
test three-cells {each cell takes the previous cell's output} -body {
    generate 3
    set pins [verilog_pins 3]
    list [dict keys $pins] [dict get $pins x0 A] [dict get $pins x0 X] [dict get $pins x1 A] \
        [dict get $pins x1 X] [dict get $pins x2 A] [dict get $pins x2 X]
} -result {{x0 x1 x2} A stage1 stage1 stage2 stage2 X}
test three-code {every cell shares the code} -body {
    lsort -unique [lmap {instance pins} [verilog_pins 3] {dict filter $pins key S*}]
} -result {{S0 S0 S1 S1 S2 S2}}
test three-cdl {the CDL chains the cells in the cell's port order} -body {
    cdl_lines 3
} -result {{.SUBCKT line3 A S0 S1 S2 VGND VPWR X} {Xx0 A S0 S1 S2 VGND VGND VPWR VPWR stage1 scarp__delay3_1} {Xx1 stage1 S0 S1 S2 VGND VGND VPWR VPWR stage2 scarp__delay3_1} {Xx2 stage2 S0 S1 S2 VGND VGND VPWR VPWR X scarp__delay3_1} {.ENDS line3}}
test three-ports {the Verilog module has the signal ports in order} -body {
    regexp -line {^module .*$} [::formats::text $scratch/line3.netlist.v] line
    set line
} -result {module line3 (A, S0, S1, S2, X);}

# rows
test span {28 sites fit between taps 14 um apart} -body {
    delayline::tap_span
} -result 28
test columns-span {a 28-site cell fits between taps} -body {
    delayline::columns 2 28
} -result {{1 30} 59}
test columns-past-span {a 29-site cell does not} -body {
    delayline::columns 2 29
} -returnCodes error -result {a cell of 29 sites does not fit between taps 28 sites apart}
test columns-pairs {cells of 14 sites go two between taps} -body {
    delayline::columns 3 14
} -result {{1 15 30} 45}
test columns-garbled {a cell width that is no whole number is refused} -body {
    delayline::columns 2 wide
} -returnCodes error -result {cell width 'wide' is not a whole number of sites}
test columns-zero {a cell of no sites is refused} -body {
    delayline::columns 2 0
} -returnCodes error -result {cell width '0' is not a whole number of sites}

# shape: the squarest block, whether it is taller or wider than square
test shape-tall {three 17-site cells stand in a column} -body {
    list [delayline::per_row 3 17] [delayline::size 3 17]
} -result {1 {9.12 10.73}}
test shape-wide {eight 17-site cells go two to a row} -body {
    list [delayline::per_row 8 17] [lmap value [delayline::size 8 17] {format %.2f $value}]
} -result {2 {17.76 14.06}}
test shape-square {eight 2-site cells go seven to a row, in two rows} -body {
    list [delayline::per_row 8 2] [lmap value [delayline::size 8 2] {format %.2f $value}]
} -result {7 {7.68 7.40}}

# placement
proc plan_cells {length cell_sites} {
    lmap placement [lsearch -all -inline -index 0 [delayline::plan $length $cell_sites scarp__delay3_1] x*] {
        lassign $placement name master x y orient
        list $name [format %.2f $x] [format %.2f $y] $orient
    }
}
test plan-snake {the chain turns at each row's end} -body {
    plan_cells 5 17
} -result {{x0 0.48 0.37 R0} {x1 9.12 0.37 R0} {x2 9.12 3.70 R180} {x3 0.48 3.70 R180} {x4 0.48 7.03 R0}}
test plan-neighbours {each cell is beside or above the one before} -body {
    set cells [plan_cells 8 17]
    set faults {}
    foreach previous [lrange $cells 0 end-1] next [lrange $cells 1 end] {
        set across [expr {abs([lindex $next 1] - [lindex $previous 1])}]
        set up [expr {[lindex $next 2] - [lindex $previous 2]}]
        if {!(($across < 9.2 && abs($up) < 1e-6) || ($across < 1e-6 && abs($up - 3.33) < 1e-6))} {
            lappend faults [lindex $next 0]
        }
    }
    set faults
} -result {}
proc tap_faults {length cell_sites} {
    set placements [delayline::plan $length $cell_sites scarp__delay3_1]
    set width [lindex [delayline::size $length $cell_sites] 0]
    set faults {}
    foreach y [lsort -unique [lmap placement $placements {lindex $placement 3}]] {
        set centres [lsort -real [lmap placement [lsearch -all -inline -index 3 -real $placements $y] {
            if {![string match tap* [lindex $placement 0]]} continue
            expr {[lindex $placement 2] + $floorplan::site_width / 2.0}
        }]]
        set gaps [list [expr {2 * [lindex $centres 0]}] [expr {2 * ($width - [lindex $centres end])}]]
        foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
            lappend gaps [expr {$right - $left}]
        }
        if {[tcl::mathfunc::max {*}$gaps] > $floorplan::tap_limit + 1e-6} {
            lappend faults $y
        }
    }
    return $faults
}
test taps-rows {every row has taps at most 14 um apart} -body {
    list [tap_faults 8 17] [tap_faults 7 14] [tap_faults 5 28]
} -result {{} {} {}}

# supply stripes
test stripes-thirds {the stripes stand a third of the way in, on the site grid} -body {
    delayline::stripes 17.76
} -result {VGND 5.76 VPWR 11.52}
test stripes-narrowest {a block of 11 sites keeps its stripes 0.32 um apart} -body {
    delayline::stripes 5.28
} -result {VGND 1.44 VPWR 3.36}
test stripes-narrow {a block of 10 sites has no room for two stripes} -body {
    delayline::stripes 4.80
} -returnCodes error -result {a block 4.80 um wide leaves its supply stripes -0.16 um apart}

# pin tracks
proc spread {positions} {
    lmap y [delayline::spread $positions 0.37 0.74] {format %.2f $y}
}
test spread-free {each pin takes its nearest track} -body {
    spread {1.0 2.7}
} -result {1.11 2.59}
test spread-taken {a taken track passes the pin to the nearest free one, the lower first} -body {
    spread {1.85 1.85 1.85}
} -result {1.85 1.11 2.59}
test spread-order {the first pin keeps the track both want} -body {
    list [spread {0.9 1.3}] [spread {1.3 0.9}]
} -result {{1.11 0.37} {1.11 0.37}}
test spread-floor {no track falls below the first} -body {
    spread {0.37 0.37}
} -result {0.37 1.11}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
