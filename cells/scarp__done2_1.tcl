source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__done2_1.cdl] scarp__done2_1

set keeper [scarp::keeper N]
if {[dict get $keeper form] ne "split" || [dict get $keeper supply] ne "right"} {
    scarp::fail "the layout expects a split keeper with its long device on VPWR"
}

set stack {FOOT A1 B1 B0 A0}
set stack_width [lindex [scarp::size_of XFOOT] 0]
foreach name $stack {
    if {abs([lindex [scarp::size_of X$name] 0] - $stack_width) > 1e-9} {
        scarp::fail "the stack shares one diffusion, but X$name is not as wide as XFOOT"
    }
}

# p row: X OUT V PRE DN KEEPS KN KEEPL V PREN N in one diffusion
# gates that share a contact sit 0.44 apart, so the generator's contacts coincide
set pitch 0.44
set contact_offset [expr {$pitch / 2.0}]

# A gate beside a contact shared with a diffusion of another width sits one poly to diffusion
# space further out, so that the endcap of the narrower gate keeps clear of the wider diffusion.
proc width_step {first second} {
    if {abs([lindex [scarp::size_of $first] 0] - [lindex [scarp::size_of $second] 0]) < 1e-9} {
        return 0
    }
    return $scarp::poly_diff_space
}

set x_contact [scarp::snap [expr {$scarp::diff_edge + $scarp::contact_inset}]]
set output_x [scarp::snap [expr {$x_contact + $contact_offset}]]
set supply_x [scarp::snap [expr {$output_x + $contact_offset}]]
set precharge_x [scarp::snap [expr {$output_x + $pitch}]]
set short_x [scarp::snap [expr {$precharge_x + $pitch + [width_step XPRE XKEEPSN]}]]
set node_x [scarp::snap [expr {($precharge_x + $short_x) / 2.0}]]
set keeper_left [scarp::snap [expr {$short_x - $scarp::diff_extension - [dict get $keeper short_length] / 2.0}]]
set long_left [scarp::snap [expr {$keeper_left + 2 * $scarp::diff_extension + [dict get $keeper short_length]}]]
set keeper_right [scarp::snap [expr {$keeper_left + [scarp::keeper_span $keeper]}]]
set keeper_supply [scarp::snap [expr {$keeper_right - $scarp::contact_inset}]]
set stack_precharge_x [scarp::snap [expr {$keeper_supply + $contact_offset + [width_step XKEEPLN XPREN]}]]
set stack_node_p [scarp::snap [expr {$stack_precharge_x + $contact_offset}]]

# jumps keep a via landing and a met2 space apart, and so do their met1 landings on a shared lane
set landing_space [expr {2 * $scarp::via1_metal_half_length + $scarp::met1_space}]
set clearance [expr {$scarp::li_space + 2 * $scarp::li_half}]
set node_jump [scarp::snap [expr {$x_contact + $landing_space}]]
set keeper_jump [scarp::snap [expr {$node_jump + $landing_space}]]
if {$short_x - $scarp::mcon_metal_half_length < $node_jump + $scarp::via1_metal_half_length + $scarp::met1_space - 1e-9} {
    scarp::fail "the DN run on pgate reaches the short keeper gate's pad at $short_x"
}

# n row: X OUT V, then GND FOOT F A1 N B1 DN B0 N A0 F under the keeper
# The stack's ground contact takes the long keeper gate's VGND drop, which clears the short gate's
# pad, and the foot's pad clears the drop. A1 and B1 sit on met2 tracks.
set track_pitch $scarp::site_width
set a1_x [scarp::track_beside [scarp::snap [expr {$short_x + 2 * $clearance + $track_pitch}]] right]
set foot_x [scarp::snap [expr {$a1_x - $track_pitch}]]
set drop_x [scarp::snap [expr {$foot_x - $clearance}]]
set b1_x [scarp::snap [expr {$a1_x + $track_pitch}]]

# DN climbs in li1 from its contact between the B gates, whose pads keep li1 spacing from it.
# The two gates are too close for two contacts, so one contact bridges them.
set dn_x [scarp::snap [expr {$b1_x + $clearance}]]
set b0_x [scarp::snap [expr {$dn_x + $clearance}]]
set a0_x [scarp::snap [expr {$b0_x + $track_pitch}]]
set f_left [scarp::snap [expr {($foot_x + $a1_x) / 2.0}]]
set n_left [scarp::snap [expr {($a1_x + $b1_x) / 2.0}]]
set n_right [scarp::snap [expr {($b0_x + $a0_x) / 2.0}]]
set f_right [scarp::snap [expr {$a0_x + $contact_offset}]]

# B0 and A0 lie off the tracks, so their pins reach out to the tracks on either side, and N
# climbs on the free track between them
set b0_track [scarp::track_beside $b0_x left]
set a0_track [scarp::track_beside $a0_x right]
set n_jump [scarp::track_beside $b0_x right]

# each input pin spans the mcon on its pad and a via landing on its track
set via_reach [expr {$scarp::via1_metal_half_length - $scarp::mcon_metal_half_length}]
set inputs {}
foreach {name x track} [list A1 $a1_x $a1_x B1 $b1_x $b1_x B0 $b0_x $b0_track A0 $a0_x $a0_track] {
    lappend inputs $name $x [scarp::snap [expr {min($x, $track - $via_reach)}]] [scarp::snap [expr {max($x, $track + $via_reach)}]]
}

# long keeper gate to VGND: a pad at its left end, joined along the pad lane to the drop
set ground_x [scarp::snap [expr {$long_left + $scarp::pad_half_width}]]
if {$ground_x + $scarp::pad_half_width > $long_left + [dict get $keeper length] + 1e-9} {
    scarp::fail "long keeper of length [dict get $keeper length] is too short for its pad"
}

# DN reaches p1 under the long gate, stepping left above the B pads where the keeper's supply
# contact would come within li1 spacing
set dn_top [scarp::snap [expr {min($dn_x, $keeper_supply - $clearance)}]]
if {$dn_top - $ground_x < $clearance - 1e-9} {
    scarp::fail "long keeper of length [dict get $keeper length] leaves DN no room to reach p1"
}
if {$stack_precharge_x - $dn_x < $clearance - 1e-9} {
    scarp::fail "long keeper of length [dict get $keeper length] brings the PREN pad within li1 spacing of the DN column"
}

# width from the longer row, the N jump and the A0 pin, which keeps half a met1 space from the edge
set right_edge [expr {max($f_right, $stack_node_p) + $scarp::contact_inset + $scarp::diff_edge}]
set right_edge [expr {max($right_edge, $n_jump + $scarp::via1_half + $scarp::met1_space,
    $a0_track + $scarp::via1_metal_half_length + $scarp::met1_space / 2.0)}]
set sites [expr {int(ceil($right_edge / $scarp::site_width - 1e-9))}]
scarp::begin_cell scarp__done2_1 $sites

# output inverter, sharing its supply contact with the precharge
scarp::place XOUT_N nfet $output_x
scarp::place XOUT_P pfet $output_x
scarp::gate_join $output_x
scarp::place XPRE pfet $precharge_x
set placed [scarp::place_keeper $keeper $keeper_left right]
scarp::place XPREN pfet $stack_precharge_x

# evaluate stack
foreach name $stack x [list $foot_x $a1_x $b1_x $b0_x $a0_x] {
    scarp::place X$name nfet $x
}
scarp::contact_bridge n [scarp::snap [expr {$b1_x + $contact_offset}]] [scarp::snap [expr {$b0_x - $contact_offset}]] $stack_width

# rails
scarp::rail_tie $supply_x n
scarp::rail_tie $supply_x p
scarp::rail_tie $keeper_supply p

# X
scarp::output_to_keeper $x_contact $keeper_jump $short_x

# DN from the output gate along p1 to the precharge and keeper drains and the stack
scarp::gate_pad $output_x p p
scarp::mcon $output_x [scarp::lane pgate]
scarp::run pgate $output_x $node_jump
scarp::jump $node_jump pgate p1
scarp::tie $node_x p p1
set column_bottom [scarp::snap [expr {$scarp::n_top - $scarp::contact_reach}]]
set step_bottom [scarp::snap [expr {[scarp::lane ngate] + $scarp::li_contact_half_length + $scarp::li_space}]]
set step_top [scarp::snap [expr {$step_bottom + 2 * $scarp::li_half}]]
set column_top [scarp::snap [expr {[scarp::lane p1] + $scarp::li_half}]]
scarp::li [scarp::snap [expr {$dn_x - $scarp::li_half}]] $column_bottom [scarp::snap [expr {$dn_x + $scarp::li_half}]] $step_top
scarp::li [scarp::snap [expr {$dn_top - $scarp::li_half}]] $step_bottom [scarp::snap [expr {$dn_x + $scarp::li_half}]] $step_top
scarp::li [scarp::snap [expr {$dn_top - $scarp::li_half}]] $step_bottom [scarp::snap [expr {$dn_top + $scarp::li_half}]] $column_top
scarp::mcon $dn_top [scarp::lane p1]
scarp::run p1 $node_jump $dn_top

# VGND to the long keeper gate and the stack's ground contact
scarp::keeper_pad $ground_x
set join_bottom [scarp::snap [expr {[scarp::lane pgate] - $scarp::li_contact_half_length}]]
set join_top [scarp::snap [expr {$join_bottom + 2 * $scarp::li_half}]]
scarp::li [scarp::snap [expr {$drop_x - $scarp::li_half}]] $join_bottom [scarp::snap [expr {$ground_x + $scarp::li_half}]] $join_top
scarp::li [scarp::snap [expr {$drop_x - $scarp::li_half}]] 0 [scarp::snap [expr {$drop_x + $scarp::li_half}]] $join_top

# CLK: precharge pad along ngate to the foot, then up to pgate and along it to the stack precharge
scarp::gate_pad $precharge_x n p
scarp::mcon $precharge_x [scarp::lane ngate]
scarp::gate_pad $foot_x n
scarp::mcon $foot_x [scarp::lane ngate]
scarp::run ngate $precharge_x $foot_x
scarp::jump $foot_x ngate pgate
scarp::gate_pad $stack_precharge_x p
scarp::mcon $stack_precharge_x [scarp::lane pgate]
scarp::run pgate $foot_x $stack_precharge_x

# F
scarp::tie $f_left n n1
scarp::tie $f_right n n1
scarp::run n1 $f_left $f_right

# N
scarp::tie $n_left n n2
scarp::tie $n_right n n2
scarp::run n2 $n_left [expr {max($n_right, $n_jump)}]
scarp::jump $n_jump n2 p2
scarp::tie $stack_node_p p p2
scarp::run p2 $n_jump $stack_node_p

# inputs, each on its own track
foreach {name x left right} $inputs {
    scarp::gate_pad $x n
    scarp::mcon $x [scarp::lane ngate]
    scarp::run ngate $left $right
    scarp::lane_pin $name ngate $left $right
}

# pins
scarp::lane_pin CLK pgate $foot_x $stack_precharge_x
scarp::lane_pin X p2 $x_contact [expr {max($keeper_jump, $short_x)}] output
scarp::power_pins

scarp::finish_cell build/gds build/lef
