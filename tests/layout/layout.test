package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout scarp.tcl]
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

proc microns {values} {
    lmap value $values {format %.3f $value}
}

# site
test site-read {the hs site is 0.48 by 3.33} {
    scarp::read_site $tech_lef
} {0.48 3.33}

test site-missing-file {a missing technology lef is refused} {
    fails {scarp::read_site [file join $cases absent.tlef]} "*absent.tlef: no such file*"
} refused

test site-wrong-kit {a lef of another kit has no site unit} {
    fails {scarp::read_site [file join $cases nokit.tlef]} "*nokit.tlef: no SITE unit*"
} refused

test site-garbled {a site whose size has no height is refused with its line} {
    fails {scarp::read_site [file join $cases garbled.tlef]} "*garbled.tlef:3: site SIZE*"
} refused

test site-kept {the site read is kept for the cell frame and the cell scripts} {
    scarp::read_site $tech_lef
    list $scarp::site_width $scarp::site_height
} {0.48 3.33}

# rules
test rules-on-grid {every length in the namespace is a multiple of 5 nm} {
    set off {}
    foreach name [lsort [info vars scarp::*]] {
        if {![info exists $name] || [array exists $name]} continue
        set value [set $name]
        if {[string is double -strict $value] && ![scarp::on_grid $value]} {
            lappend off $name
        }
    }
    set off
} {}

test rules-halves {the derived halves come out exactly} {
    list [expr {$scarp::gate_half == 0.075}] [expr {$scarp::diff_edge == 0.135}]
} {1 1}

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

test lanes-power-rail-limit {a lane exactly at met1 spacing from the power rail passes} {
    scarp::check_lanes {p2 2.815}
} 1

test lanes-apart-either-order {two lanes 5 nm too close are refused in either order} {
    list [fails {scarp::check_lanes {a 0.915 b 1.31}} "*closer than met1 spacing*"] \
        [fails {scarp::check_lanes {b 1.31 a 0.915}} "*closer than met1 spacing*"]
} {refused refused}

test lanes-apart-limit {two lanes exactly at met1 spacing pass in either order} {
    list [scarp::check_lanes {a 0.915 b 1.315}] [scarp::check_lanes {b 1.315 a 0.915}]
} {1 1}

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

test finger-limits {fingers exactly as wide as their rows pass} {
    microns [list [scarp::finger_width XN nfet 0.70 1] [scarp::finger_width XP pfet 0.82 1] \
        [scarp::finger_width XK pfet_hvt 1.64 2]]
} {0.700 0.820 0.820}

test finger-past-limits {fingers 5 nm wider than their rows are refused} {
    list [fails {scarp::finger_width XN nfet 0.705 1} "*exceeds the row's 0.70*"] \
        [fails {scarp::finger_width XP pfet 0.825 1} "*exceeds the row's 0.82*"] \
        [fails {scarp::finger_width XK pfet_hvt 1.65 2} "*exceeds the row's 0.82*"]
} {refused refused refused}

test device-kind {an unknown device kind is refused} {
    fails {scarp::device XN nfet_lvt 0.42 0.15 0.72} "*unknown device kind*"
} refused

test device-fingers {a width that does not split into equal fingers on the grid is refused} {
    fails {scarp::device XP pfet 0.835 0.15 0.72 2} "*equal fingers*"
} refused

# schematic sizes
test sizes-read {sizes come by instance, across a continued line, and the capacitor is passed over} {
    scarp::read_sizes [file join $cases sizes.cdl] sizes
} {XN {0.42 0.15} XK {0.47 2.10}}

test sizes-missing-width {a device without W is refused} {
    fails {scarp::read_sizes [file join $cases broken.cdl] broken} "*broken.cdl: device XN (line 3) has no W"
} refused

test sizes-missing-subckt {a subcircuit that is not in the file is refused} {
    fails {scarp::read_sizes [file join $cases sizes.cdl] scarp__nothing_1} "*no .SUBCKT scarp__nothing_1"
} refused

test sizes-no-devices {a subcircuit without transistors is refused} {
    fails {scarp::read_sizes [file join $cases sizes.cdl] empty} "*no devices in subcircuit empty"
} refused

test sizes-missing-file {a missing schematic is refused} {
    fails {scarp::read_sizes [file join $cases absent.cdl] x} "*absent.cdl: no such file"
} refused

test sizes-garbled {a schematic whose subcircuit is never ended is refused with its line} {
    fails {scarp::read_sizes [file join $cases garbled.cdl] garbled} "*garbled.cdl:2: .SUBCKT garbled has no .ENDS"
} refused

test sizes-lookup {a device that is not in the schematic is refused} {
    scarp::use_schematic [file join $cases sizes.cdl] sizes
    list [scarp::size_of XK] [fails {scarp::size_of XM} "*XM is not in the schematic"]
} {{0.47 2.10} refused}

# saved subcells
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

# keepers
proc keeper_of {subckt} {
    scarp::use_schematic [file join $::cases keepers.cdl] $subckt
    scarp::keeper ""
}

test keeper-single {one long device is the single form} {
    keeper_of single
} {form single long XKEEP width 0.47 length 2.10}

test keeper-at-supply {the short device on VPWR puts the supply on the left} {
    dict get [keeper_of at_supply] supply
} left

test keeper-at-node {the long device on VPWR puts the supply on the right} {
    dict get [keeper_of at_node] supply
} right

test keeper-spans {a single keeper spans its gate and two contacts, a split one a third contact and the short gate} {
    microns [list [scarp::keeper_span [keeper_of single]] [scarp::keeper_span [keeper_of at_supply]]]
} {2.680 2.820}

test keeper-both {a schematic with both forms is refused} {
    fails {keeper_of both} "*both in the schematic"
} refused

test keeper-half {a short device without its long one is refused} {
    fails {keeper_of half} "*has neither XKEEP*"
} refused

test keeper-widths {split devices of unequal width are refused} {
    fails {keeper_of unequal} "*XKEEPS is 0.47 wide and XKEEPL 0.52"
} refused

test keeper-gate {a long device not gated by VGND is refused} {
    fails {keeper_of gated} "*gate on Y, not VGND"
} refused

test keeper-supply {a split keeper that never reaches VPWR is refused} {
    fails {keeper_of floating} "*neither device reaches VPWR"
} refused

test keeper-series {split devices that share no net are refused} {
    fails {keeper_of apart} "*share no net"
} refused

test keeper-fine {a long device 5 nm off the 10 nm grid is refused} {
    fails {keeper_of fine} "*length 1.135 is not a whole number of 10 nm"
} refused

proc rail_keeper_of {subckt} {
    scarp::use_schematic [file join $::cases keepers.cdl] $subckt
    scarp::rail_keeper
}

test keeper-rails {two rails with equal keepers give rail 1's} {
    dict get [rail_keeper_of rails] long
} XKEEPL1

test keeper-rails-uneven {rails whose long devices differ by 0.05 um are refused} {
    fails {rail_keeper_of uneven_rails} "*the keepers of the two rails differ"
} refused

# gates along one diffusion
test chain-shared {two gates of 0.35 share the middle contact} {
    set chain [scarp::chain 0.135 {0.35 0.35}]
    list [microns [dict get $chain contacts]] [microns [dict get $chain gates]] [microns [dict get $chain right]]
} {{0.280 0.920 1.560} {0.600 1.240} 1.705}

test chain-mixed {gates of unequal length sit half their lengths and a contact apart} {
    microns [dict get [scarp::chain 0 {0.15 0.51}] gates]
} {0.365 0.985}

test chain-fine {a length 5 nm off the 10 nm grid is refused and the next whole step passes} {
    list [fails {scarp::chain 0 {0.35 0.155}} "*length 0.155 is not a whole number of 10 nm"] \
        [microns [dict get [scarp::chain 0 {0.16}] right]]
} {refused 0.740}

test chain-empty {a chain of no gates is refused} {
    fails {scarp::chain 0 {}} "*at least one gate"
} refused

test chain-garbled {a length that is not a number and a left edge off the grid are refused} {
    list [fails {scarp::chain 0 {0.35 0.3x}} "*'0.3x' is not a positive number"] \
        [fails {scarp::chain 0.1325 {0.35}} "*off the 5 nm grid*"]
} {refused refused}

# met2 tracks
test tracks-within {a span from 0.08 to 1.84 takes landings on four tracks} {
    microns [scarp::tracks_within 0.08 1.84]
} {0.240 0.720 1.200 1.680}

test tracks-within-limits {a span 5 nm shorter at either end loses that end's track} {
    list [microns [scarp::tracks_within 0.085 1.84]] [microns [scarp::tracks_within 0.08 1.835]]
} {{0.720 1.200 1.680} {0.240 0.720 1.200}}

test tracks-garbled {a span that is not a number is refused} {
    fails {scarp::tracks_within 0.08 x} "*not a number*"
} refused

test pin-tracks-limit {a pin on exactly three tracks passes and one 5 nm shorter is refused} {
    list [llength [scarp::pin_tracks A 0.08 1.36 3]] [fails {scarp::pin_tracks A 0.08 1.355 3} "*A reaches 2 met2 tracks, fewer than 3"]
} {3 refused}

test track-beside {the track at or beside a point, on a track and 5 nm past it} {
    microns [list [scarp::track_beside 3.56 left] [scarp::track_beside 5.14 right] \
        [scarp::track_beside 3.60 left] [scarp::track_beside 3.60 right] \
        [scarp::track_beside 3.605 left] [scarp::track_beside 3.605 right]]
} {3.120 5.520 3.600 3.600 3.600 4.080}

test track-beside-garbled {an unknown side and a point that is not a number are refused} {
    list [fails {scarp::track_beside 3.6 up} "*left or right*"] [fails {scarp::track_beside 3.6x left} "*not a number*"]
} {refused refused}

# pads
test pad-off-grid {a pad centre off the 5 nm grid is refused} {
    fails {scarp::pad_at 0.72 1.6025} "*off the 5 nm grid*"
} refused

test pad-row {a gate pad on an unknown row is refused} {
    fails {scarp::gate_pad 0.72 m} "*must be n or p*"
} refused

# contact bridge
test bridge-row {a bridging contact on an unknown row is refused} {
    fails {scarp::contact_bridge m 3.34 3.58 0.64} "*must be n or p*"
} refused

test bridge-off-grid {a bridging contact off the 5 nm grid is refused} {
    fails {scarp::contact_bridge n 3.34 3.5825 0.64} "*off the 5 nm grid*"
} refused


# via cuts as obstructions in the lef
proc lef_case {name text} {
    set path [file join [temporaryDirectory] $name.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set macro_head "MACRO scarp__test_1\n  CLASS CORE ;\n  PIN A\n    PORT\n      LAYER met1 ;\n        RECT 0.000 0.000 1.000 1.000 ;\n    END\n  END A\n"

test cuts-into-obs {cuts join the obstructions that magic wrote, each once} {
    set scarp::cuts {{1.140 2.700} {0.300 1.200} {1.140 2.700}}
    set path [lef_case scarp__test_1 "$macro_head  OBS\n      LAYER met2 ;\n        RECT 0.100 0.100 0.360 2.800 ;\n  END\nEND scarp__test_1\nEND LIBRARY\n"]
    scarp::obstruct_cuts $path
    regexp -inline {OBS\n.*END scarp__test_1} [read_text $path]
} {{OBS
      LAYER met2 ;
        RECT 0.100 0.100 0.360 2.800 ;
      LAYER via ;
        RECT 0.225 1.125 0.375 1.275 ;
        RECT 1.065 2.625 1.215 2.775 ;
  END
END scarp__test_1}}

test cuts-new-obs {a lef without obstructions gets a section for the cuts} {
    set scarp::cuts {{0.300 1.200}}
    set path [lef_case scarp__test_1 "${macro_head}END scarp__test_1\nEND LIBRARY\n"]
    scarp::obstruct_cuts $path
    regexp -inline {  END A\n.*END LIBRARY} [read_text $path]
} {{  END A
  OBS
      LAYER via ;
        RECT 0.225 1.125 0.375 1.275 ;
  END
END scarp__test_1
END LIBRARY}}

test cuts-none {a cell without via1 keeps its lef as written} {
    set scarp::cuts {}
    set text "${macro_head}END scarp__test_1\nEND LIBRARY\n"
    set path [lef_case scarp__test_1 $text]
    scarp::obstruct_cuts $path
    expr {[read_text $path] eq $text}
} 1

test cuts-garbled {a lef without the end of its macro is refused} {
    set scarp::cuts {{0.300 1.200}}
    fails {scarp::obstruct_cuts [lef_case scarp__test_1 "MACRO scarp__test_1\n  CLASS CORE ;\n"]} "*no OBS section and no end of the macro"
} refused

file delete -force [file join [temporaryDirectory] scarp__test_1.lef]

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
