source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__bypass4_1.cdl] scarp__bypass4_1

# Rail 1 lies left of the middle and rail 0 is its mirror image. Both feet share the VGND contact
# in the middle, and both precharge pfets share the VPWR contact above it.
set keeper [scarp::rail_keeper]
if {[dict get $keeper form] ne "split" || [dict get $keeper supply] ne "right"} {
    scarp::fail "this layout draws a split keeper with its long device on VPWR"
}

# gates that share a contact sit 0.44 apart, so the generator's contacts coincide
set pitch 0.44
set contact_offset [expr {$pitch / 2.0}]
set gate_reach [expr {$scarp::gate_half + $scarp::diff_extension}]
set poly_space 0.21
set met2_space 0.14
set clearance [expr {$scarp::li_space + 2 * $scarp::li_half}]

# The p row is one diffusion from edge to edge (output pfet, keeper, precharge and the mirror).
# Where a 0.82 pfet shares a contact with the 0.47 keeper, the wide diffusion ends beside the
# narrow gate's endcap, so that gate sits a further poly-to-diffusion space away.
set poly_diff_space 0.075

# positions are distances from the middle of the cell
set clock $contact_offset
set stack_end [expr {$clock + 3 * $pitch + $gate_reach}]
set keeper_left [scarp::snap [expr {$clock + $gate_reach + $poly_diff_space - $scarp::diff_extension}]]
set keeper_right [scarp::snap [expr {$keeper_left + [scarp::keeper_span $keeper]}]]
set long_inner [expr {$keeper_left + 2 * $scarp::diff_extension + [dict get $keeper short_length]}]
set long_outer [expr {$keeper_right - $scarp::diff_extension}]
set keeper_supply [scarp::snap [expr {$keeper_right - $scarp::contact_inset}]]

# stack pads on ngate, as close as poly spacing allows: the first clears the CLK poly, and
# each pad lies over its own gate
set pad_pitch [expr {2 * $scarp::pad_half_width + $poly_space}]
set p_pad [scarp::snap [expr {$clock + $scarp::gate_half + $poly_space + $scarp::pad_half_width}]]
set ci_pad [scarp::snap [expr {$p_pad + $pad_pitch}]]
set cr_pad [scarp::snap [expr {$ci_pad + $pad_pitch}]]

# the long keeper gate drops to VGND in li1 just outside the stack
set ground_drop [scarp::snap [expr {$clock + 3 * $pitch + $contact_offset + $clearance}]]
set ground_pad [scarp::snap [expr {min($ground_drop, $long_outer - $scarp::pad_half_width)}]]
if {$ground_pad < $long_inner + $scarp::pad_half_width - 1e-9} {
    scarp::fail "long keeper of length [dict get $keeper length] is too short for its pad"
}
if {$ground_pad - $cr_pad < $clearance - 1e-9} {
    scarp::fail "the VGND pad at $ground_pad is too close to the CR column"
}

# The output inverter shares the keeper's VPWR contact. A short long gate leaves no room for the
# VGND drop beside the output nfet, so the inverter moves out until its own VPWR contact is a
# contact space from the keeper's, and the diffusion between them is filled.
set output [scarp::snap [expr {$long_outer + $poly_diff_space + $gate_reach}]]
set split_supply 0
if {$output - $contact_offset - $ground_drop < $clearance - 1e-9} {
    set output [scarp::snap [expr {max($ground_drop, $keeper_supply) + $clearance + $contact_offset}]]
    set split_supply 1
}
if {$output - $gate_reach - $stack_end < $scarp::diff_space - 1e-9} {
    scarp::fail "the output nfet at $output is too close to the stack"
}
set d_pad [scarp::snap [expr {$output - $scarp::gate_half - $scarp::pad_half_width}]]

# The CO jump leaves a met2 space to a via on a track one site from the middle, so that P and CLK
# need not share the middle track when the site count is odd.
set co_jump [scarp::snap [expr {$scarp::site_width + 2 * $scarp::via1_half + $met2_space}]]
set ci_end [scarp::snap [expr {$d_pad - $scarp::via1_metal_half_length - $scarp::met1_space - $scarp::mcon_metal_half_length}]]

set half_width [expr {$output + $gate_reach + $scarp::diff_edge}]
set sites [expr {int(ceil(2 * $half_width / $scarp::site_width - 1e-9))}]
set width [scarp::begin_cell scarp__bypass4_1 $sites]
set middle [scarp::snap [expr {$width / 2.0}]]

proc at {side distance} {
    global middle
    if {$side == 1} {
        return [scarp::snap [expr {$middle - $distance}]]
    }
    return [scarp::snap [expr {$middle + $distance}]]
}

# stack gates from the foot out, and the contacts between them from the middle
proc gate {side index} {
    global clock pitch
    return [at $side [expr {$clock + $pitch * $index}]]
}

proc contact {side index} {
    global pitch
    return [at $side [expr {$pitch * $index}]]
}

proc domino_rail {side} {
    global keeper keeper_left keeper_supply output split_supply contact_offset
    global p_pad ci_pad cr_pad d_pad ci_end ground_pad ground_drop co_jump

    # evaluate stack: GND CLK F P X CI D CR F
    scarp::place XFOOT$side nfet [gate $side 0]
    scarp::place XP$side nfet [gate $side 1]
    scarp::place XCI$side nfet [gate $side 2]
    scarp::place XCR$side nfet [gate $side 3]
    scarp::place XPRE$side pfet [gate $side 0]
    scarp::gate_join [gate $side 0]

    # keeper and output inverter
    set placed [scarp::place_keeper [scarp::keeper $side] $keeper_left left [list at $side]]
    set output_x [at $side $output]
    scarp::place XOUT${side}_N nfet $output_x
    scarp::place XOUT${side}_P pfet $output_x
    scarp::gate_join $output_x
    set source_x [at $side [expr {$output - $contact_offset}]]
    if {$split_supply} {
        set fill_from [at $side [expr {$keeper_supply - $scarp::cut_half}]]
        set fill_to [at $side [expr {$output - $contact_offset + $scarp::cut_half}]]
        scarp::paint_rect pdiff [expr {min($fill_from, $fill_to)}] $scarp::p_bottom [expr {max($fill_from, $fill_to)}] \
            [scarp::snap [expr {$scarp::p_bottom + [dict get $keeper width]}]]
        scarp::rail_tie [dict get $placed supply_contact] p
    }

    # rails
    scarp::rail_tie $source_x n
    scarp::rail_tie $source_x p

    # F
    scarp::tie [contact $side 1] n n1
    scarp::tie [contact $side 4] n n1
    scarp::run n1 [contact $side 1] [contact $side 4]

    # D meets the output pad on one jump, which keeps met2 off the CI pin's tracks
    set d_x [at $side $d_pad]
    scarp::tie [contact $side 3] n n2
    scarp::run n2 [contact $side 3] $d_x
    scarp::tie [contact $side 1] p p1
    scarp::run p1 [contact $side 1] $d_x
    scarp::pad $d_x n
    scarp::mcon $d_x [scarp::lane ngate]
    scarp::jump $d_x n2 p1
    scarp::via1 $d_x [scarp::lane ngate]

    # CO from the output drains to the short keeper gate
    set drain_x [at $side [expr {$output + $contact_offset}]]
    scarp::li [scarp::snap [expr {$drain_x - $scarp::li_half}]] [scarp::snap [expr {$scarp::n_top - $scarp::contact_reach}]] \
        [scarp::snap [expr {$drain_x + $scarp::li_half}]] [scarp::snap [expr {$scarp::p_bottom + $scarp::contact_reach}]]
    scarp::tie $drain_x p p2
    set short_x [dict get $placed short]
    set jump_x [at $side $co_jump]
    scarp::gate_pad $short_x p p
    scarp::mcon $short_x [scarp::lane pgate]
    scarp::run pgate $short_x $jump_x
    scarp::jump $jump_x p2 pgate
    scarp::run p2 $jump_x $drain_x
    scarp::lane_pin CO$side p2 $jump_x $drain_x output

    # long keeper gate to VGND
    set pad_x [at $side $ground_pad]
    set drop_x [at $side $ground_drop]
    scarp::keeper_pad $pad_x
    set pad_bottom [scarp::snap [expr {[scarp::lane pgate] - $scarp::li_contact_half_length}]]
    set join_top [scarp::snap [expr {$pad_bottom + 2 * $scarp::li_half}]]
    scarp::li [scarp::snap [expr {min($pad_x, $drop_x) - $scarp::li_half}]] $pad_bottom \
        [scarp::snap [expr {max($pad_x, $drop_x) + $scarp::li_half}]] $join_top
    scarp::li [scarp::snap [expr {$drop_x - $scarp::li_half}]] 0 [scarp::snap [expr {$drop_x + $scarp::li_half}]] $join_top

    # P
    set p_x [at $side $p_pad]
    scarp::gate_jog [gate $side 1] $p_x n n
    scarp::pad $p_x n
    scarp::mcon $p_x [scarp::lane ngate]

    # CI
    set ci_x [at $side $ci_pad]
    scarp::gate_jog [gate $side 2] $ci_x n n
    scarp::pad $ci_x n
    scarp::mcon $ci_x [scarp::lane ngate]
    scarp::run ngate $ci_x [at $side $ci_end]
    scarp::lane_pin CI$side ngate $ci_x [at $side $ci_end]

    # CR climbs in li1 past the CI run to pgate
    set cr_x [at $side $cr_pad]
    scarp::gate_jog [gate $side 3] $cr_x n n
    scarp::pad $cr_x n
    scarp::li [scarp::snap [expr {$cr_x - $scarp::li_half}]] [scarp::snap [expr {[scarp::lane ngate] - $scarp::li_contact_half_length}]] \
        [scarp::snap [expr {$cr_x + $scarp::li_half}]] [scarp::snap [expr {[scarp::lane pgate] + $scarp::li_half}]]
    scarp::mcon $cr_x [scarp::lane pgate]
    scarp::run pgate $cr_x $output_x
    scarp::lane_pin CR$side pgate $cr_x $output_x
}

domino_rail 1
domino_rail 0

# shared rails
scarp::rail_tie $middle n
scarp::rail_tie $middle p

# CLK on one pad between the precharge gates
set clock_left [at 1 $clock]
set clock_right [at 0 $clock]
scarp::poly [scarp::snap [expr {$clock_left - $scarp::gate_half}]] [scarp::snap [expr {[scarp::lane pgate] - $scarp::pad_half_height}]] \
    [scarp::snap [expr {$clock_right + $scarp::gate_half}]] [scarp::snap [expr {[scarp::lane pgate] + $scarp::pad_half_height}]]
scarp::pad $middle p
scarp::mcon $middle [scarp::lane pgate]
set short [expr {$keeper_left + $scarp::diff_extension + [dict get $keeper short_length] / 2.0}]
set clock_end [scarp::snap [expr {$short - $scarp::met1_space - 2 * $scarp::mcon_metal_half_length}]]
scarp::run pgate [at 1 $clock_end] [at 0 $clock_end]
scarp::lane_pin CLK pgate [at 1 $clock_end] [at 0 $clock_end]

# P
scarp::run ngate [at 1 $p_pad] [at 0 $p_pad]
scarp::lane_pin P ngate [at 1 $p_pad] [at 0 $p_pad]

scarp::power_pins

scarp::finish_cell build/gds build/lef
