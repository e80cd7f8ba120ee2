package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study compare.tcl]
set cases [file join $root tests cases study]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return refused
}

proc ps {value} {
    format %.1f [expr {$value * 1000}]
}

set own [::liberty::read_cell [file join $cases two_states.lib] own_1]
set table [compare::table $own Y A cell_rise B]

test lookup-grid {a grid point reads its own entry} {
    ps [compare::lookup $table 0.3 0.003]
} 400.0

test lookup-middle {the centre of a cell is the mean of its four corners, by hand 250 ps} {
    ps [compare::lookup $table 0.2 0.002]
} 250.0

test lookup-load-edge {a load 1 fF past the table's end is refused} {
    fails {compare::lookup $table 0.2 0.004} "*outside the table's range*"
} refused

test lookup-slew-edge {a slew 0.01 ns below the table's start is refused} {
    fails {compare::lookup $table 0.09 0.002} "*outside the table's range*"
} refused

test slowest-order {the slower side state is taken in either order} {
    list [ps [compare::slowest $own Y A cell_rise 0.2 0.002]] \
        [ps [compare::slowest [::liberty::read_cell [file join $cases swapped.lib] own_1] Y A cell_rise 0.2 0.002]]
} {300.0 300.0}

test garbled-value {a table value that is not a number is refused} {
    fails {compare::slowest [::liberty::read_cell [file join $cases two_states.lib] garbled_1] Y A cell_rise 0.2 0.002} "*not a number*"
} refused

test short-table {a table with a value missing is refused} {
    fails {compare::slowest [::liberty::read_cell [file join $cases two_states.lib] short_1] Y A cell_rise 0.2 0.002} "*3 values for a 2 by 2 table*"
} refused

test missing-arc {an arc that is not in the cell is refused} {
    fails {compare::slowest $own Y C cell_rise 0.2 0.002} "*no cell_rise table from C to Y*"
} refused

test missing-cell {a cell that is not in the library is refused} {
    fails {::liberty::read_cell [file join $cases two_states.lib] nokit_1} "*no cell nokit_1*"
} refused

test missing-file {a missing library is refused} {
    fails {::liberty::read_cell [file join $cases absent.lib] own_1} "*no such file*"
} refused

# a description of own_1 with one nearest_arc, written to the scratch folder
proc described {nearest_arc} {
    description_of own_1 [list "ports A B CLK Y" "clock CLK" "inputs A B" "output Y {CLK & A}" "arc A Y" \
        "nearest_arc $nearest_arc"]
}

# a description of CELL in library study, compared with itself, from its other lines
proc description_of {cell lines} {
    set path [file join [temporaryDirectory] compare $cell.char.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [linsert $lines 0 "cell $cell" "library study" "nearest $cell"] \n]
    close $channel
    ::char::read_description $path
}

test rows-description {the arcs compared are the description's, the slowest side state on either side} {
    set row [lindex [compare::rows [list [described "A Y rise A Y rise"]] [file join $cases two_states.lib] \
        [file join $cases swapped.lib] 0.2 0.002] 0]
    list [dict get $row cell] [dict get $row kit_cell] [ps [dict get $row own_delay]] [ps [dict get $row kit_delay]]
} {own_1 own_1 300.0 300.0}

test rows-kit-arc {a kit arc that the kit cell lacks is refused} {
    fails {compare::rows [list [described "A Y rise C Y rise"]] [file join $cases two_states.lib] \
        [file join $cases two_states.lib] 0.2 0.002} "*no cell_rise table from C to Y*"
} refused

test rows-own-edge {an own edge that the library has no table for is refused} {
    fails {compare::rows [list [described "A Y fall A Y rise"]] [file join $cases two_states.lib] \
        [file join $cases two_states.lib] 0.2 0.002} "*no cell_fall table from A to Y*"
} refused

# codes of a static cell

set coded [file join $cases coded.lib]

# a static description of CELL, A to X under the code S2 S1 S0, compared with itself
proc static_description {cell} {
    description_of $cell {"ports A S0 S1 S2 X" "inputs A S0 S1 S2" "output X {A}" "arc A X" "nearest_arc A X rise A X rise"}
}

proc code_rows {cell} {
    lmap row [compare::rows [list [static_description $cell]] $::coded $::coded 0.1 0.001] {
        list [::char::state_code [dict get $row state]] [ps [dict get $row own_delay]] [ps [dict get $row kit_delay]]
    }
}

test codes-up {codes 0 and 7 are taken by their when, not by the least and greatest delay (100 ps at code 1, 800 ps at code 6)} {
    code_rows up_1
} {{0 300.0 800.0} {7 600.0 800.0}}

test codes-down {codes 0 and 7 are the same with the groups in the reverse order} {
    code_rows down_1
} {{0 300.0 800.0} {7 600.0 800.0}}

test codes-missing {a code whose timing group is missing is refused} {
    fails {code_rows gap_1} "0 cell_rise tables from A to X at code 7 of S2 S1 S0, not one"
} refused

test codes-garbled {a when over a pin that the cell lacks is refused} {
    fails {code_rows stray_1} "no value for S3"
} refused

test codes-domino {a domino cell's arcs are not read by code} {
    compare::end_codes [described "A Y rise A Y rise"] {from A to Y}
} {}

test codes-no-side {a static arc without side inputs has no code} {
    compare::end_codes [description_of own_1 {"ports A Y" "inputs A" "output Y {A}" "arc A Y"}] {from A to Y}
} {}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
