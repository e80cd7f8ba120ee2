source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__carry_1.cdl] scarp__carry_1

# rail 1 runs from the left edge to the operand inverters in the middle, and rail 0 is its mirror image
set keeper [scarp::rail_keeper]
set keeper_span [scarp::keeper_span $keeper]

# gates that share a contact sit 0.44 apart, so the generator's contacts coincide
set pitch 0.44
set contact_offset [expr {$pitch / 2.0}]

# gate centre to the far edge of a contacted diffusion, for a gate of minimum length
set gate_reach [expr {$scarp::gate_half + $scarp::diff_extension}]

# the output inverter takes the edge and the keeper lies over its own stack, one diffusion space from
# the output pfet and from the precharge pfet over the foot
proc rail_layout {edge} {
    global keeper keeper_span pitch gate_reach contact_offset
    set output [scarp::snap [expr {$edge + $gate_reach}]]
    set keeper_left [scarp::snap [expr {$output + $gate_reach + $scarp::diff_space}]]
    set foot [scarp::snap [expr {$keeper_left + $keeper_span + $scarp::diff_space + $gate_reach}]]

    # a long keeper takes its pad under its gate between the D jump and the first operand's strip
    if {[dict get $keeper form] eq "single"} {
        set stack [scarp::snap [expr {$foot - 5 * $pitch}]]
        set keeper_pad [scarp::snap [expr {$stack - 0.25}]]
        if {$keeper_pad - $scarp::pad_half_width < $keeper_left + $scarp::diff_extension} {
            scarp::fail "keeper of length [dict get $keeper length] is too short to take its pad over the stack"
        }
        return [dict create output $output keeper_left $keeper_left stack $stack foot $foot \
            keeper_pad $keeper_pad d_jump [scarp::snap [expr {$keeper_pad - 0.50}]]]
    }

    # a split keeper takes the output on its short gate's own pad, and VGND on a pad under the
    # long gate, which drops in li1 past the carry-in pad and through the gap left of the stack;
    # a short long gate pushes the stack out to make room for that drop
    set short_length [dict get $keeper short_length]
    set keeper_pad [scarp::snap [expr {$keeper_left + $scarp::diff_extension + $short_length / 2.0}]]
    set long_left [expr {$keeper_left + 2 * $scarp::diff_extension + $short_length}]
    set ground_pad [scarp::snap [expr {$long_left + $scarp::pad_half_width}]]
    set ground_drop [scarp::snap [expr {$keeper_pad - 0.15}]]
    set clearance [expr {$scarp::li_space + 2 * $scarp::li_half}]
    set foot [scarp::snap [expr {max($foot, $ground_pad + $clearance + 5 * $pitch)}]]
    set stack [scarp::snap [expr {$foot - 5 * $pitch}]]
    if {$ground_pad + $scarp::pad_half_width > $long_left + [dict get $keeper length] + 1e-9} {
        scarp::fail "long keeper of length [dict get $keeper length] is too short for its pad"
    }
    if {$stack - $contact_offset - $ground_drop < $clearance - 1e-9} {
        scarp::fail "the VGND drop at $ground_drop is too close to the stack at $stack"
    }
    if {$ground_drop - ($output + $contact_offset) < $clearance - 1e-9} {
        scarp::fail "the VGND drop at $ground_drop is too close to the output drain"
    }
    dict create output $output keeper_left $keeper_left stack $stack foot $foot keeper_pad $keeper_pad \
        ground_pad $ground_pad ground_drop $ground_drop d_jump [scarp::snap [expr {$keeper_pad - 0.55}]]
}

# operand inverters, measured from the rail 1 foot
# B leaves ngate one met1 space clear of the CLK via, and the NA jump is one met2 space further on
set b_jump_offset 0.46
set na_offset [expr {$b_jump_offset + 0.40}]
set a_offset [expr {$na_offset + $contact_offset}]
set b_offset [expr {$a_offset + $pitch}]
set middle_span [expr {$b_offset + 1.00}]

# width from the tightest packing, then the spare shared out to both edges
set tight [rail_layout $scarp::diff_edge]
set tight_width [expr {2 * [dict get $tight foot] + $middle_span}]
set sites [expr {int(ceil($tight_width / $scarp::site_width - 1e-9))}]

# the middle pins and jumps meet the met2 tracks only when the feet sit as in an even site count
if {$sites % 2} {
    incr sites
}
set spare [expr {$sites * $scarp::site_width - $tight_width}]
set edge [expr {$scarp::diff_edge + floor($spare / 2.0 / $scarp::grid + 1e-6) * $scarp::grid}]
set geometry [rail_layout $edge]
set width [scarp::begin_cell scarp__carry_1 $sites]

dict with geometry {}
set foot_0 [scarp::snap [expr {$width - $foot}]]
set b_jump [scarp::snap [expr {$foot + $b_jump_offset}]]
set na_x [scarp::snap [expr {$foot + $na_offset}]]
set a_x [scarp::snap [expr {$foot + $a_offset}]]
set b_x [scarp::snap [expr {$foot + $b_offset}]]
set nb_x [scarp::snap [expr {$b_x + $contact_offset}]]
set supply_x [scarp::snap [expr {$a_x + $pitch / 2.0}]]
set na_jump [scarp::snap [expr {$foot_0 - 0.23}]]

proc at {side x} {
    global width
    if {$side == 1} {
        return [scarp::snap $x]
    }
    return [scarp::snap [expr {$width - $x}]]
}

# stack gates from the carry-in to the foot, contacts between and at both ends
proc gate {side index} {
    global stack pitch
    return [at $side [expr {$stack + $pitch * (6 - $index)}]]
}

proc contact {side index} {
    global stack pitch contact_offset
    if {$index == 6} {
        return [at $side [expr {$stack - $contact_offset}]]
    }
    if {$index == 0} {
        return [at $side [expr {$stack + 5 * $pitch + $contact_offset}]]
    }
    return [at $side [expr {$stack + $pitch * (6 - $index) - $pitch / 2.0}]]
}

# long keeper gate to VGND: its pad drops in li1 to a jog above the n row, then to the rail in
# the gap between the output inverter and the stack
proc ground_tie {side} {
    global ground_pad ground_drop
    set pad_x [at $side $ground_pad]
    set drop_x [at $side $ground_drop]
    scarp::keeper_pad $pad_x
    set jog_bottom [scarp::snap [expr {$scarp::n_top + $scarp::contact_overhang + $scarp::li_space}]]
    set jog_top [scarp::snap [expr {$jog_bottom + 2 * $scarp::li_half}]]
    set pad_bottom [scarp::snap [expr {[scarp::lane pgate] - $scarp::li_contact_half_length}]]
    scarp::li [scarp::snap [expr {$pad_x - $scarp::li_half}]] $jog_bottom [scarp::snap [expr {$pad_x + $scarp::li_half}]] $pad_bottom
    scarp::li [scarp::snap [expr {min($pad_x, $drop_x) - $scarp::li_half}]] $jog_bottom \
        [scarp::snap [expr {max($pad_x, $drop_x) + $scarp::li_half}]] $jog_top
    scarp::li [scarp::snap [expr {$drop_x - $scarp::li_half}]] 0 [scarp::snap [expr {$drop_x + $scarp::li_half}]] $jog_top
}

proc domino_rail {side} {
    global output keeper keeper_left keeper_pad d_jump stack contact_offset

    # evaluate stack: X CI D A Y B F B X A F CLK GND
    scarp::place XCI$side nfet [gate $side 6]
    scarp::place XAS$side nfet [gate $side 5]
    scarp::place XBS$side nfet [gate $side 4]
    scarp::place XBP$side nfet [gate $side 3]
    scarp::place XAP$side nfet [gate $side 2]
    scarp::place XFOOT$side nfet [gate $side 1]
    scarp::place XPRE$side pfet [gate $side 1]
    scarp::gate_join [gate $side 1]

    # output inverter and keeper
    set output_x [at $side $output]
    scarp::place XOUT${side}_N nfet $output_x
    scarp::place XOUT${side}_P pfet $output_x
    scarp::gate_join $output_x
    set placed [scarp::place_keeper [scarp::keeper $side] $keeper_left left [list at $side]]

    # rails
    set source_x [at $side [expr {$output - $contact_offset}]]
    scarp::rail_tie [contact $side 0] n
    scarp::rail_tie [contact $side 0] p
    scarp::rail_tie $source_x n
    scarp::rail_tie $source_x p
    scarp::rail_tie [dict get $placed supply_contact] p

    # X
    scarp::tie [contact $side 6] n n1
    scarp::tie [contact $side 2] n n1
    scarp::run n1 [contact $side 6] [contact $side 2]

    # F
    scarp::tie [contact $side 3] n n2
    scarp::tie [contact $side 1] n n2
    scarp::run n2 [contact $side 3] [contact $side 1]

    # D to the precharge, keeper and output gates
    set jump_x [at $side $d_jump]
    scarp::tie [contact $side 5] n n2
    scarp::run n2 $jump_x [contact $side 5]
    scarp::jump $jump_x n2 p1
    scarp::via1 $jump_x [scarp::lane pgate]
    scarp::tie [contact $side 1] p p1
    scarp::tie [dict get $placed node_contact] p p1
    scarp::run p1 $jump_x [contact $side 1]

    # the output pad abuts its gate on the source side, because the drains are joined by an li1 column
    set output_pad [at $side [expr {$output - 0.21}]]
    scarp::gate_jog $output_x $output_pad p p
    scarp::pad $output_pad p
    scarp::mcon $output_pad [scarp::lane pgate]
    scarp::run pgate $output_pad $jump_x

    # CO to the keeper gate
    set drain_x [at $side [expr {$output + $contact_offset}]]
    scarp::li [scarp::snap [expr {$drain_x - $scarp::li_half}]] [scarp::snap [expr {$scarp::n_top - $scarp::contact_reach}]] \
        [scarp::snap [expr {$drain_x + $scarp::li_half}]] [scarp::snap [expr {$scarp::p_bottom + $scarp::contact_reach}]]
    scarp::tie $drain_x p p2
    set pad_x [at $side $keeper_pad]
    if {[dict get $keeper form] eq "single"} {
        # the column is drawn as wide as the pad, so that no notch is left under the keeper's endcap
        scarp::gate_pad $pad_x p p 0.27
    } else {
        scarp::gate_pad $pad_x p p
        ground_tie $side
    }
    scarp::mcon $pad_x [scarp::lane pgate]
    scarp::jump $pad_x p2 pgate
    scarp::run p2 $drain_x $pad_x
    scarp::lane_pin CO$side p2 $drain_x $pad_x output

    # CI
    set carry_x [gate $side 6]
    scarp::gate_pad $carry_x n
    scarp::mcon $carry_x [scarp::lane ngate]
    set carry_end [at $side [expr {$stack - 0.50}]]
    scarp::run ngate $carry_end $carry_x
    scarp::lane_pin CI$side ngate $carry_end $carry_x

    # CLK drops to n1 to pass under the operand inverters
    set foot_x [gate $side 1]
    scarp::gate_pad $foot_x n
    scarp::mcon $foot_x [scarp::lane ngate]
    scarp::jump $foot_x ngate n1

    # second operand arrives on p2
    foreach index {3 4} {
        scarp::gate_pad [gate $side $index] n
        scarp::mcon [gate $side $index] [scarp::lane ngate]
    }
    scarp::run ngate [gate $side 4] [gate $side 3]

    # pads one pitch apart are closer than poly spacing, so they are drawn as one
    set pad_bottom [scarp::snap [expr {[scarp::lane ngate] - $scarp::pad_half_height}]]
    scarp::poly [expr {min([gate $side 4], [gate $side 3])}] $pad_bottom \
        [expr {max([gate $side 4], [gate $side 3])}] [scarp::snap [expr {$pad_bottom + 2 * $scarp::pad_half_height}]]
    scarp::jump [gate $side 3] ngate p2

    # first operand on pgate
    # a pad under the keeper would be within poly spacing of its endcap, so that gate is carried to the other pad
    scarp::gate_pad [gate $side 2] p n
    scarp::mcon [gate $side 2] [scarp::lane pgate]
    scarp::gate_jog [gate $side 5] [gate $side 2] p n
}

domino_rail 1
domino_rail 0

# operand inverters between the rails
scarp::place XNA_N nfet $a_x
scarp::place XNA_P pfet $a_x
scarp::place XNB_N nfet $b_x
scarp::place XNB_P pfet $b_x
scarp::gate_join $a_x
scarp::gate_join $b_x
scarp::rail_tie $supply_x n
scarp::rail_tie $supply_x p

# CLK
scarp::run n1 [gate 1 1] [gate 0 1]
scarp::lane_pin CLK n1 [gate 1 1] [gate 0 1]

# A
scarp::gate_pad $a_x p
scarp::mcon $a_x [scarp::lane pgate]
scarp::run pgate [gate 1 2] $a_x
scarp::lane_pin A pgate [gate 1 2] $a_x

# B
scarp::gate_pad $b_x n
scarp::mcon $b_x [scarp::lane ngate]
scarp::run ngate $b_jump $b_x
scarp::jump $b_jump ngate p2
scarp::run p2 [gate 1 3] $b_jump
scarp::lane_pin B ngate $b_jump $b_x

# NA crosses on p1 and climbs to pgate beside rail 0's foot
scarp::tie $na_x n n2
scarp::tie $na_x p p1
scarp::jump $na_x n2 p1
scarp::run p1 $na_x $na_jump
scarp::jump $na_jump p1 pgate
scarp::run pgate $na_jump [gate 0 2]

# NB
scarp::tie $nb_x n n2
scarp::tie $nb_x p p2
scarp::jump $nb_x n2 p2
scarp::run p2 $nb_x [gate 0 3]

scarp::power_pins

scarp::finish_cell build/gds build/lef
