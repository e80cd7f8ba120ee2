source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__done4_1.cdl] scarp__done4_1

set keeper [scarp::keeper N]
if {[dict get $keeper form] ne "split" || [dict get $keeper supply] ne "right"} {
    scarp::fail "the layout expects a split keeper with its long device on VPWR"
}

# p row: X OUT V PRE DN KEEPS KN KEEPL V, then N3 PRE3 V PRE2 N2 in a diffusion of its own
# gates that share a contact sit 0.44 apart, so the generator's contacts coincide
set pitch 0.44
set contact_offset [expr {$pitch / 2.0}]

# The keeper is narrower than the precharge that shares its DN contact. Its short gate sits one
# poly to diffusion space further out, which its endcap must keep from the wider diffusion.
set width_step 0.075

set x_contact [scarp::snap [expr {$scarp::diff_edge + $scarp::contact_inset}]]
set output_x [scarp::snap [expr {$x_contact + $contact_offset}]]
set supply_x [scarp::snap [expr {$output_x + $contact_offset}]]
set precharge_x [scarp::snap [expr {$output_x + $pitch}]]
set short_x [scarp::snap [expr {$precharge_x + $pitch + $width_step}]]
set node_x [scarp::snap [expr {($precharge_x + $short_x) / 2.0}]]
set keeper_left [scarp::snap [expr {$short_x - $scarp::diff_extension - [dict get $keeper short_length] / 2.0}]]
set long_left [scarp::snap [expr {$keeper_left + 2 * $scarp::diff_extension + [dict get $keeper short_length]}]]
set keeper_right [scarp::snap [expr {$keeper_left + [scarp::keeper_span $keeper]}]]
set n3_p [scarp::snap [expr {$keeper_right + $scarp::diff_space + $scarp::contact_inset}]]
set pre3_x [scarp::snap [expr {$n3_p + $contact_offset}]]
set pre_supply [scarp::snap [expr {$pre3_x + $contact_offset}]]
set pre2_x [scarp::snap [expr {$pre_supply + $contact_offset}]]
set n2_p [scarp::snap [expr {$pre2_x + $contact_offset}]]

# jumps keep a via landing and a met2 space apart, and so do their met1 landings on a shared lane
set via_space [expr {2 * $scarp::via1_half + $scarp::met1_space}]
set landing_space [expr {2 * $scarp::via1_metal_half_length + $scarp::met1_space}]
set node_jump [scarp::snap [expr {$x_contact + $landing_space}]]
set keeper_jump [scarp::snap [expr {$node_jump + $landing_space}]]
if {$short_x - $scarp::mcon_metal_half_length < $node_jump + $scarp::via1_metal_half_length + $scarp::met1_space - 1e-9} {
    scarp::fail "the DN run on pgate reaches the short keeper gate's pad at $short_x"
}
set clk_jump [scarp::snap [expr {max($keeper_jump + $via_space,
    $node_x + $scarp::mcon_metal_half_length + $scarp::met1_space + $scarp::via1_metal_half_length)}]]
set n3_jump [scarp::snap [expr {$clk_jump + $via_space}]]

# long keeper gate to VGND, straight down in li1 between the output inverter and the stack
set ground_x [scarp::snap [expr {$long_left + $scarp::pad_half_width}]]
if {$ground_x + $scarp::pad_half_width > $long_left + [dict get $keeper length] + 1e-9} {
    scarp::fail "long keeper of length [dict get $keeper length] is too short for its pad"
}

# The stack's gates sit on met2 tracks, an input pin to a track, so no jump may pass a pin
# within a landing and a space. The stack starts clear of the VGND drop and the N3 jump.
set clearance [expr {$scarp::li_space + 2 * $scarp::li_half}]

# met2 tracks
set track_pitch $scarp::site_width
set track_offset [expr {$track_pitch / 2.0}]
set first_gate [expr {max($n3_jump + $via_space, $ground_x + $clearance + $contact_offset)}]
set first_track [expr {ceil(($first_gate - $track_offset) / $track_pitch - 1e-9)}]
set stack {D C B A FOOT}
foreach name $stack {
    set gate($name) [scarp::snap [expr {$track_offset + $track_pitch * ($first_track + [lsearch $stack $name])}]]
}
set dn_n [scarp::snap [expr {$gate(D) - $contact_offset}]]
set n3_n [scarp::snap [expr {($gate(D) + $gate(C)) / 2.0}]]
set n2_n [scarp::snap [expr {($gate(C) + $gate(B)) / 2.0}]]
set ground_n [scarp::snap [expr {$gate(FOOT) + $contact_offset}]]
set n2_jump [expr {max($gate(FOOT) + $via_space, $n2_p)}]

# width from the longer row and the N2 jump
set right_edge [expr {max($n2_p, $ground_n) + $scarp::contact_inset + $scarp::diff_edge}]
set right_edge [expr {max($right_edge, $n2_jump + $scarp::via1_half + $scarp::met1_space)}]
set sites [expr {int(ceil($right_edge / $scarp::site_width - 1e-9))}]
scarp::begin_cell scarp__done4_1 $sites

# output inverter, sharing its supply contact with the precharge
scarp::place XOUT_N nfet $output_x
scarp::place XOUT_P pfet $output_x
scarp::gate_join $output_x
scarp::place XPRE pfet $precharge_x
set placed [scarp::place_keeper $keeper $keeper_left right]
scarp::place XPRE3 pfet $pre3_x
scarp::place XPRE2 pfet $pre2_x

# evaluate stack: DN D N3 C N2 B N1 A F CLK GND
foreach name $stack {
    scarp::place X$name nfet $gate($name)
}

# rails
scarp::rail_tie $supply_x n
scarp::rail_tie $supply_x p
scarp::rail_tie [dict get $placed supply_contact] p
scarp::rail_tie $pre_supply p
scarp::rail_tie $ground_n n

# X
scarp::output_to_keeper $x_contact $keeper_jump $short_x

# DN to the output gate, the precharge and keeper drains, and the top of the stack
scarp::gate_pad $output_x p p
scarp::mcon $output_x [scarp::lane pgate]
scarp::run pgate $output_x $node_jump
scarp::jump $node_jump n1 p1
scarp::via1 $node_jump [scarp::lane pgate]
scarp::tie $node_x p p1
scarp::run p1 $node_jump $node_x
scarp::tie $dn_n n n1
scarp::run n1 $node_jump $dn_n

# VGND to the long keeper gate
scarp::keeper_pad $ground_x
scarp::li [scarp::snap [expr {$ground_x - $scarp::li_half}]] 0 [scarp::snap [expr {$ground_x + $scarp::li_half}]] \
    [scarp::snap [expr {[scarp::lane pgate] - $scarp::li_contact_half_length}]]

# CLK: precharge pad on ngate, then along p1 to the foot, which takes the stack precharges on pgate
scarp::gate_pad $precharge_x n p
scarp::mcon $precharge_x [scarp::lane ngate]
scarp::run ngate $precharge_x $clk_jump
scarp::jump $clk_jump ngate p1
scarp::run p1 $clk_jump $gate(FOOT)
scarp::gate_pad $gate(FOOT) n
scarp::mcon $gate(FOOT) [scarp::lane ngate]
scarp::jump $gate(FOOT) ngate p1
scarp::via1 $gate(FOOT) [scarp::lane pgate]

# the stack precharge pads are a pitch apart, closer than poly spacing, so they are drawn as one
foreach x [list $pre3_x $pre2_x] {
    scarp::gate_pad $x p
    scarp::mcon $x [scarp::lane pgate]
}
set pad_bottom [scarp::snap [expr {[scarp::lane pgate] - $scarp::pad_half_height}]]
scarp::poly $pre3_x $pad_bottom $pre2_x [scarp::snap [expr {$pad_bottom + 2 * $scarp::pad_half_height}]]
scarp::run pgate [expr {min($pre3_x, $gate(FOOT))}] [expr {max($pre2_x, $gate(FOOT))}]

# N3
scarp::tie $n3_n n n2
scarp::run n2 $n3_jump $n3_n
scarp::jump $n3_jump n2 p2
scarp::tie $n3_p p p2
scarp::run p2 $n3_jump $n3_p

# N2
scarp::tie $n2_n n n1
scarp::run n1 $n2_n $n2_jump
scarp::jump $n2_jump n1 p2
scarp::tie $n2_p p p2
scarp::run p2 $n2_p $n2_jump

# inputs, each on its own track
foreach name {A B C D} {
    set x $gate($name)
    scarp::gate_pad $x n
    scarp::mcon $x [scarp::lane ngate]
    set left [scarp::snap [expr {$x + $scarp::mcon_metal_half_length - $scarp::via1_metal_half_length}]]
    set right [scarp::snap [expr {$x - $scarp::mcon_metal_half_length + $scarp::via1_metal_half_length}]]
    scarp::run ngate $left $right
    scarp::lane_pin $name ngate $left $right
}

# pins
scarp::lane_pin CLK p1 $clk_jump $gate(FOOT)
scarp::lane_pin X p2 $x_contact [expr {max($keeper_jump, $short_x)}] output
scarp::power_pins

scarp::finish_cell build/gds build/lef
