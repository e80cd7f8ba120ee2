source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__sum_1.cdl] scarp__sum_1

set keeper [scarp::keeper ""]
if {[dict get $keeper form] ne "split" || [dict get $keeper supply] ne "right"} {
    scarp::fail "the layout expects a split keeper with its long device on VPWR"
}
set short_length [dict get $keeper short_length]
set long_length [dict get $keeper length]

# Devices of different widths share a contact only when the narrower gate sits one
# poly-to-diffusion space further out, so each shared contact needs the pair in this order.
foreach {narrow wide} {XKEEPS XPRE XKEEPL XOUT_PB XPRE0 XPRE XNB_N XFOOT} {
    if {[lindex [scarp::size_of $narrow] 0] >= [lindex [scarp::size_of $wide] 0]} {
        scarp::fail "$narrow must be narrower than $wide, with which it shares a contact"
    }
}

set pitch 0.44
set contact_offset [expr {$pitch / 2.0}]
set width_step $scarp::poly_diff_space
set clearance [expr {$scarp::li_space + 2 * $scarp::li_half}]

# n row as distances from the first xor strip, with ~ for a gap that li1 bridges between two
# contacts of one net:
# X1 CI1 D ~ D CI0 X0 | YN A0 X0 NA0 YB ~ YB A1 X1 NA1 YN | NA A VGND | YN NB F B YB | F CLK VGND B NB
set ci1_x1 -3.00
set ci1_gate -2.78
set ci1_d -2.56
set d_column -2.20
set ci0_d -2.00
set ci0_gate -1.78
set ci0_x0 -1.56
set xl_yn -1.00
set a0_gate -0.78
set xl_x0 -0.56
set na0_gate -0.34
set xl_yb -0.12
set xr_yb 0.44
set a1_gate 0.66
set xr_x1 0.88
set na1_gate 1.10
set xr_yn 1.32
set na_contact 1.88
set ainv_gate 2.10
set a_ground 2.32
set f_yn 2.88
set nb_gate 3.10
set f_f 3.32
set b_gate 3.54
set f_yb 3.76
set foot_f 4.32
set foot_gate 4.54
set foot_ground 4.76

# The B inverter shares the foot's VGND contact. Its gate sits 0.06 beyond the usual step for a
# narrower device, which leaves room for its pad beside the NB column and, unlike smaller steps,
# still lets Magic cut a contact in the merged contact area.
set binv_gate [expr {$foot_gate + $pitch + $width_step + 0.06}]
set nb_contact [expr {$binv_gate + $contact_offset}]
set b_supply [expr {$binv_gate - $contact_offset}]

# p row over the carry-in strips: the keeper, precharge and X0 precharge share their contacts
set pre_gate -2.06
set pre_drain [expr {$pre_gate - $contact_offset}]
set pre_supply -1.84
set pre0_gate [expr {$pre_supply + $contact_offset + $width_step}]
set pre0_x0 [expr {$pre0_gate + $contact_offset}]
set pre1_supply 0.44
set pre1_gate 0.66

# keeper mirrored, short gate beside D and long gate to the left
set keeper_mirror [expr {$pre_drain - $scarp::contact_inset - $width_step + $scarp::diff_extension}]
set long_right [expr {$keeper_mirror - 2 * $scarp::diff_extension - $short_length}]
set long_left [expr {$long_right - $long_length}]

# output inverter shares VPWR with the long keeper device
set pb_gate [expr {$long_left - $width_step - $scarp::diff_extension - $scarp::gate_half}]
set output_drain [expr {$pb_gate - $contact_offset}]
set output_gate [expr {$output_drain - $contact_offset}]
set output_supply [expr {$output_gate - $contact_offset}]
set output_pad [expr {$output_gate - 0.21}]

# long gate to VGND through the gap left of the carry-in strips
set ground_drop [expr {$ci1_x1 - $clearance}]
if {$ground_drop + $scarp::pad_half_width > $long_right + 1e-9 || $ground_drop - $scarp::pad_half_width < $long_left - 1e-9} {
    scarp::fail "long keeper of length $long_length is too short to reach its VGND pad left of the carry-in strips"
}
if {$ground_drop - $output_drain < $clearance - 1e-9} {
    scarp::fail "the VGND drop is too close to the output drain"
}

# The network keeps one place against the met2 tracks whatever the keeper's length, with a track
# over each carry-in pad, and any spare width goes to the left.
set track_phase 0.105
set left_edge [expr {$output_supply - $scarp::contact_inset - $scarp::diff_edge}]
set right_edge [expr {$nb_contact + $scarp::contact_inset + $scarp::diff_edge}]
set track_offset [expr {$scarp::site_width / 2.0}]
set origin [expr {$track_offset - $track_phase + $scarp::site_width * ceil((-$left_edge + $track_phase - $track_offset) / $scarp::site_width - 1e-9)}]
set origin [scarp::snap $origin]
set sites [expr {int(ceil(($origin + $right_edge) / $scarp::site_width - 1e-9))}]
scarp::begin_cell scarp__sum_1 $sites

proc at {distance} {
    global origin
    scarp::snap [expr {$origin + $distance}]
}

# n gate pad on the p1 or p2 lane, over a stretch of the p row that holds no diffusion
proc high_pad {x lane {from ""}} {
    if {$from eq ""} {
        set from $scarp::n_top
    }
    set centre [scarp::lane $lane]
    set bottom [scarp::snap [expr {$centre - $scarp::pad_half_height}]]
    scarp::poly [scarp::snap [expr {$x - $scarp::gate_half}]] $from [scarp::snap [expr {$x + $scarp::gate_half}]] $bottom
    scarp::pad_at $x $centre
    scarp::mcon $x $centre
}

# li1 over the facing end contacts of two stack strips and the gap between them
proc bridge {x1 x2} {
    set width [lindex [scarp::size_of XCI1] 0]
    scarp::li [scarp::snap [expr {$x1 - $scarp::li_half}]] [scarp::snap [expr {$scarp::n_top - $width - $scarp::contact_overhang}]] \
        [scarp::snap [expr {$x2 + $scarp::li_half}]] [scarp::snap [expr {$scarp::n_top + $scarp::contact_overhang}]]
}

# evaluate network
scarp::place XCI1 nfet [at $ci1_gate]
scarp::place XCI0 nfet [at $ci0_gate]
scarp::place XA0 nfet [at $a0_gate]
scarp::place XNA0 nfet [at $na0_gate]
scarp::place XA1 nfet [at $a1_gate]
scarp::place XNA1 nfet [at $na1_gate]
scarp::place XNB nfet [at $nb_gate]
scarp::place XB nfet [at $b_gate]
scarp::place XFOOT nfet [at $foot_gate]

# operand inverters
scarp::place XNA_N nfet [at $ainv_gate]
scarp::place XNA_P pfet [at $ainv_gate]
scarp::place XNB_N nfet [at $binv_gate]
scarp::place XNB_P pfet [at $binv_gate]
scarp::gate_join [at $ainv_gate]
scarp::gate_join [at $binv_gate]

# precharge
scarp::place XPRE pfet [at $pre_gate]
scarp::place XPRE0 pfet [at $pre0_gate]
scarp::place XPRE1 pfet [at $pre1_gate]
set placed [scarp::place_keeper $keeper 0 right [list apply {{mirror x} {expr {$mirror - $x}}} [at $keeper_mirror]]]

# output inverter
scarp::place XOUT_N nfet [at $output_gate]
scarp::place XOUT_PA pfet [at $output_gate]
scarp::place XOUT_PB pfet [at $pb_gate]
scarp::gate_join [at $output_gate]

# rails
foreach x [list $output_supply $a_ground $foot_ground] {
    scarp::rail_tie [at $x] n
}
foreach x [list $output_supply $pre_supply $pre1_supply $a_ground $b_supply] {
    scarp::rail_tie [at $x] p
}
scarp::rail_tie [dict get $placed supply_contact] p

# D
bridge [at $ci1_d] [at $ci0_d]
scarp::drain_column [at $d_column]
scarp::tie [at $d_column] p p2
scarp::run p2 [at $output_pad] [at $d_column]
scarp::jump [at $output_pad] ngate p2

# output gate, the second pfet joined under the S column
scarp::gate_jog [at $output_gate] [at $output_pad] n n
scarp::pad [at $output_pad] n
scarp::mcon [at $output_pad] [scarp::lane ngate]
scarp::gate_jog [at $pb_gate] [at $output_gate] p p

# S to the short keeper gate
set keeps_pad [expr {$d_column - $clearance}]
scarp::drain_column [at $output_drain]
scarp::mcon [at $output_drain] [scarp::lane pgate]
scarp::gate_jog [dict get $placed short] [at $keeps_pad] p p
scarp::pad [at $keeps_pad] p
scarp::mcon [at $keeps_pad] [scarp::lane pgate]
scarp::run pgate [at $output_drain] [at $keeps_pad]

# long keeper gate to VGND
scarp::keeper_pad [at $ground_drop]
scarp::li [scarp::snap [expr {[at $ground_drop] - $scarp::li_half}]] 0 [scarp::snap [expr {[at $ground_drop] + $scarp::li_half}]] \
    [scarp::snap [expr {[scarp::lane pgate] - $scarp::li_contact_half_length}]]

# X1 climbs between the carry-in pins' tracks
set x1_jump -2.32
scarp::tie [at $ci1_x1] n n1
scarp::run n1 [at $ci1_x1] [at $x1_jump]
scarp::jump [at $x1_jump] n1 p1
scarp::drain_column [at $xr_x1]
scarp::tie [at $xr_x1] p p1
scarp::run p1 [at $x1_jump] [at $xr_x1]

# X0
set x0_jump -0.79
scarp::tie [at $ci0_x0] n n2
scarp::tie [at $xl_x0] n n2
scarp::run n2 [at $ci0_x0] [at $xl_x0]
scarp::jump [at $x0_jump] n2 p2
scarp::tie [at $pre0_x0] p p2
scarp::run p2 [at $pre0_x0] [at $x0_jump]

# YN, YB and F
bridge [at $xl_yb] [at $xr_yb]
foreach x [list $xl_yn $xr_yn $f_yn] {
    scarp::tie [at $x] n n1
}
scarp::run n1 [at $xl_yn] [at $f_yn]
foreach x [list $xl_yb $f_yb] {
    scarp::tie [at $x] n n2
}
scarp::run n2 [at $xl_yb] [at $f_yb]
foreach x [list $f_f $foot_f] {
    scarp::tie [at $x] n n1
}
scarp::run n1 [at $f_f] [at $foot_f]

# CLK
set pre_pad $pre0_gate
scarp::gate_jog [at $pre_gate] [at $pre_pad] p p
scarp::gate_jog [at $pre0_gate] [at $pre_pad] p p
scarp::pad [at $pre_pad] p
set pre1_pad [expr {$xr_x1 - $clearance}]
scarp::gate_jog [at $pre1_gate] [at $pre1_pad] p p
scarp::pad [at $pre1_pad] p
scarp::gate_pad [at $foot_gate] p n
foreach x [list $pre_pad $pre1_pad $foot_gate] {
    scarp::mcon [at $x] [scarp::lane pgate]
}
scarp::run pgate [at $pre_pad] [at $foot_gate]

# carry-in pins over two or more tracks
scarp::gate_pad [at $ci1_gate] n
scarp::mcon [at $ci1_gate] [scarp::lane ngate]
set ci1_end -3.75
set ci1_inner -2.76
scarp::run ngate [at $ci1_end] [at $ci1_inner]
scarp::gate_pad [at $ci0_gate] n
scarp::mcon [at $ci0_gate] [scarp::lane ngate]
set ci0_end -1.32
set ci0_inner -2.31
scarp::run ngate [at $ci0_inner] [at $ci0_end]

# A, stepping away from the X1 and NA columns
set a1_pad [expr {$xr_x1 - $clearance}]
set ainv_pad [expr {$na_contact + $clearance}]
scarp::gate_pad [at $a0_gate] n
scarp::gate_jog [at $a1_gate] [at $a1_pad] n n
scarp::pad [at $a1_pad] n
scarp::gate_jog [at $ainv_gate] [at $ainv_pad] n n
scarp::pad [at $ainv_pad] n
foreach x [list $a0_gate $a1_pad $ainv_pad] {
    scarp::mcon [at $x] [scarp::lane ngate]
}
scarp::run ngate [at $a0_gate] [at $ainv_pad]

# NA from pads where the p row is open
scarp::drain_column [at $na_contact]
scarp::tie [at $na_contact] p p2
high_pad [at $na0_gate] p2

# NA1 steps right before it rises, clear of the X1 precharge diffusion
set na1_pad 1.35
set step_bottom [scarp::snap [expr {[scarp::lane ngate] - $scarp::pad_half_height}]]
set step_top [scarp::snap [expr {$step_bottom + $scarp::poly_width}]]
scarp::poly [scarp::snap [expr {[at $na1_gate] - $scarp::gate_half}]] $scarp::n_top [scarp::snap [expr {[at $na1_gate] + $scarp::gate_half}]] $step_top
scarp::poly [scarp::snap [expr {[at $na1_gate] - $scarp::gate_half}]] $step_bottom [scarp::snap [expr {[at $na1_pad] + $scarp::gate_half}]] $step_top
high_pad [at $na1_pad] p2 $step_bottom
scarp::run p2 [at $na0_gate] [at $na_contact]

# B
set binv_pad [expr {$nb_contact - $clearance}]
scarp::gate_jog [at $binv_gate] [at $binv_pad] n n
scarp::pad [at $binv_pad] n
scarp::gate_pad [at $b_gate] n
foreach x [list $binv_pad $b_gate] {
    scarp::mcon [at $x] [scarp::lane ngate]
}
scarp::run ngate [at $binv_pad] [at $b_gate]

# NB
scarp::drain_column [at $nb_contact]
scarp::tie [at $nb_contact] p p1
high_pad [at $nb_gate] p1
scarp::run p1 [at $nb_contact] [at $nb_gate]

# pins
scarp::lane_pin A ngate [at $a0_gate] [at $ainv_pad]
scarp::lane_pin B ngate [at $binv_pad] [at $b_gate]
scarp::lane_pin CI0 ngate [at $ci0_inner] [at $ci0_end]
scarp::lane_pin CI1 ngate [at $ci1_end] [at $ci1_inner]
scarp::lane_pin CLK pgate [at $pre_pad] [at $foot_gate]
scarp::lane_pin S pgate [at $output_drain] [at $keeps_pad] output
scarp::power_pins

scarp::finish_cell build/gds build/lef
