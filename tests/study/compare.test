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

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
