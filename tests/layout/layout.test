package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout template.tcl]
set tech_lef [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
set cases [file join $root tests cases layout]

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return refused
}

# site
test site-read {the hs site is 0.48 by 3.33} {
    scarp::read_site $tech_lef
} {0.48 3.33}

test site-missing-file {a missing technology lef is refused} {
    fails {scarp::read_site [file join $cases absent.tlef]} "*cannot read*"
} refused

test site-wrong-kit {a lef of another kit has no site unit} {
    fails {scarp::read_site [file join $cases nokit.tlef]} "*site unit not found*"
} refused

# grid
test grid-on {a multiple of 5 nm passes} {
    scarp::check_grid 0.48 1.335 -0.085
} {}

test grid-off {a coordinate 2.5 nm off the grid is refused} {
    fails {scarp::check_grid 0.4825} "*off the 5 nm grid*"
} refused

test grid-garbled {a coordinate that is not a number is refused} {
    fails {scarp::check_grid 0.4x} "*not a number*"
} refused

# cell width
test width-fraction {a width that is not a whole number of sites is refused} {
    fails {scarp::begin_cell test 12.5} "*whole number of sites*"
} refused

test width-zero {a cell of no sites is refused} {
    fails {scarp::begin_cell test 0} "*whole number of sites*"
} refused

# rails and lanes
test lanes-as-drawn {the cells' lanes clear the rails and each other} {
    scarp::check_lanes $scarp::lanes
} 1

test lanes-ground-rail {a lane 5 nm closer to the ground rail than met1 spacing allows is refused} {
    fails {scarp::check_lanes {n1 0.51 n2 0.915}} "*too close to the ground rail*"
} refused

test lanes-ground-rail-limit {a lane exactly at met1 spacing from the ground rail passes} {
    scarp::check_lanes {n1 0.515 n2 0.915}
} 1

test lanes-power-rail {a lane 5 nm too close to the power rail is refused} {
    fails {scarp::check_lanes {p2 2.82}} "*too close to the power rail*"
} refused

test lanes-apart-either-order {two lanes 5 nm too close are refused in either order} {
    list [fails {scarp::check_lanes {a 0.915 b 1.31}} "*closer than met1 spacing*"] \
        [fails {scarp::check_lanes {b 1.31 a 0.915}} "*closer than met1 spacing*"]
} {refused refused}

test lanes-unknown {an unknown lane name is refused} {
    fails {scarp::lane n3} "*unknown lane*"
} refused

# device rows
test device-too-wide {an nfet 10 nm wider than its row allows is refused} {
    fails {scarp::device XN nfet 0.71 0.15 0.72} "*exceeds the row*"
} refused

test device-pfet-too-wide {a pfet 10 nm wider than its row allows is refused} {
    fails {scarp::device XP pfet 0.83 0.15 0.72} "*exceeds the row*"
} refused

test device-kind {an unknown device kind is refused} {
    fails {scarp::device XN nfet_lvt 0.42 0.15 0.72} "*unknown device kind*"
} refused

test device-fingers {a width that does not split into equal fingers on the grid is refused} {
    fails {scarp::device XP pfet 0.835 0.15 0.72 2} "*equal fingers*"
} refused

# schematic sizes
test sizes-read {sizes come from the schematic by instance, across a continued line} {
    dict get [scarp::read_sizes [file join $cases sizes.cdl] sizes] XK
} {0.47 2.10}

test sizes-missing-width {a device without W is refused} {
    fails {scarp::read_sizes [file join $cases broken.cdl] broken} "*has no W or L*"
} refused

test sizes-missing-subckt {a subcircuit that is not in the file is refused} {
    fails {scarp::read_sizes [file join $cases sizes.cdl] scarp__nothing_1} "*no devices*"
} refused

test sizes-missing-file {a missing schematic is refused} {
    fails {scarp::read_sizes [file join $cases absent.cdl] x} "*cannot read*"
} refused

# saved subcells
proc microns {values} {
    lmap value $values {format %.3f $value}
}

test mag-fine {a subcell saved at magscale 1 2 is read in 5 nm units} {
    microns [scarp::extent [scarp::read_mag_layers [file join $cases fine.mag]] pdiff]
} {-0.465 -0.235 0.465 0.235}

test mag-coarse {a subcell saved without magscale is read in 10 nm units} {
    microns [scarp::extent [scarp::read_mag_layers [file join $cases coarse.mag]] pdiff]
} {-1.340 -0.210 1.340 0.210}

test extent-either-order {the extent is the same whichever rectangle comes first} {
    list [scarp::extent {d {{0 0 1 1} {-2 0.5 0.5 3}}} d] [scarp::extent {d {{-2 0.5 0.5 3} {0 0 1 1}}} d]
} {{-2 0 1 3} {-2 0 1 3}}

test extent-missing {a layer that is not in the subcell gives no extent} {
    scarp::extent [scarp::read_mag_layers [file join $cases fine.mag]] ndiff
} {}

test pad-row {a gate pad on an unknown row is refused} {
    fails {scarp::gate_pad 0.72 m} "*must be n or p*"
} refused

set total [expr {$::tcltest::numTests(Passed) + $::tcltest::numTests(Failed)}]
puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
