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
    set path [file join [temporaryDirectory] compare own_1.char.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [list "cell own_1" "library study" "nearest own_1" "ports A B CLK Y" "clock CLK" \
        "inputs A B" "output Y {CLK & A}" "arc A Y" "nearest_arc $nearest_arc"] \n]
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

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
