# magic internal units at magscale 1 2
proc scarp::units {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc scarp::box_um {x1 y1 x2 y2} {
    check_grid $x1 $y1 $x2 $y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "empty rectangle $x1 $y1 $x2 $y2"
    }
    box values [units $x1] [units $y1] [units $x2] [units $y2]
}

proc scarp::paint_rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# a rectangle centred on (x, y)
proc scarp::centred {layer x y half_width half_height} {
    paint_rect $layer [snap [expr {$x - $half_width}]] [snap [expr {$y - $half_height}]] \
        [snap [expr {$x + $half_width}]] [snap [expr {$y + $half_height}]]
}

# layers
proc scarp::li {x1 y1 x2 y2} { paint_rect locali $x1 $y1 $x2 $y2 }
proc scarp::m1 {x1 y1 x2 y2} { paint_rect metal1 $x1 $y1 $x2 $y2 }
proc scarp::m2 {x1 y1 x2 y2} { paint_rect metal2 $x1 $y1 $x2 $y2 }
proc scarp::poly {x1 y1 x2 y2} { paint_rect poly $x1 $y1 $x2 $y2 }

# mcon with its li1 and met1 landing, centred on (x, y)
proc scarp::mcon {x y} {
    variable cut_half
    variable li_half
    variable mcon_metal_half_length
    variable mcon_metal_half_height
    check_grid $x $y
    centred viali $x $y $cut_half $cut_half
    centred locali $x $y $li_half $li_half
    centred metal1 $x $y $mcon_metal_half_length $mcon_metal_half_height
}

# via1 with met1 and met2 landings
proc scarp::via1 {x y} {
    variable via1_half
    variable via1_metal_half_length
    variable cuts
    check_grid $x $y
    lappend cuts [list $x $y]
    centred via1 $x $y $via1_half $via1_half
    centred metal1 $x $y $via1_metal_half_length $via1_half
    centred metal2 $x $y $via1_half $via1_metal_half_length
}

# met1 run along a lane between two x positions, covering the mcon and via1 landings on it
proc scarp::run {lane_name x1 x2} {
    variable mcon_metal_half_length
    variable via1_half
    set y [lane $lane_name]
    set left [expr {min($x1, $x2) - $mcon_metal_half_length}]
    set right [expr {max($x1, $x2) + $mcon_metal_half_length}]
    m1 [snap $left] [snap [expr {$y - $via1_half}]] [snap $right] [snap [expr {$y + $via1_half}]]
}

# met2 jump between two lanes at x
proc scarp::jump {x lane_a lane_b} {
    variable via1_half
    variable via1_metal_half_length
    set ya [lane $lane_a]
    set yb [lane $lane_b]
    via1 $x $ya
    via1 $x $yb
    m2 [snap [expr {$x - $via1_half}]] [snap [expr {min($ya, $yb) - $via1_metal_half_length}]] \
        [snap [expr {$x + $via1_half}]] [snap [expr {max($ya, $yb) + $via1_metal_half_length}]]
}

# centre of the n or p pad lane
proc scarp::pad_centre {row} {
    if {$row eq "n"} {
        return [lane ngate]
    } elseif {$row eq "p"} {
        return [lane pgate]
    }
    fail "pad row must be n or p, not '$row'"
}

# poly pad with contact on the n or p pad lane
proc scarp::pad {x row} {
    pad_at $x [pad_centre $row]
}

proc scarp::pad_at {x y} {
    variable pad_half_width
    variable pad_half_height
    variable cut_half
    variable li_half
    variable li_contact_half_length
    check_grid $x $y
    centred poly $x $y $pad_half_width $pad_half_height
    centred pc $x $y $cut_half $cut_half
    centred locali $x $y $li_half $li_contact_half_length
}

# pad for the gate at x, reached by a strip of the gate's own length
# an n gate may take its pad on the p lane
proc scarp::gate_pad {x row {device_row ""} {length ""}} {
    variable n_top
    variable p_bottom
    variable poly_width
    variable gate_half
    variable pad_half_height
    if {$device_row eq ""} {
        set device_row $row
    }
    if {$length eq ""} {
        set length $poly_width
    }
    set centre [pad_centre $row]
    if {$device_row eq "n"} {
        set poly_from $n_top
    } elseif {$device_row eq "p"} {
        set poly_from $p_bottom
    } else {
        fail "device row must be n or p, not '$device_row'"
    }
    set pad_bottom [snap [expr {$centre - $pad_half_height}]]
    set pad_top [snap [expr {$centre + $pad_half_height}]]
    pad $x $row
    set half [expr {max($gate_half, $length / 2.0)}]
    poly [snap [expr {$x - $half}]] [expr {min($poly_from, $pad_bottom)}] [snap [expr {$x + $half}]] [expr {max($poly_from, $pad_top)}]
}

# pad for a long keeper gate: a pad-wide strip meets the gate's endcap, leaving no notch
proc scarp::keeper_pad {x} {
    variable p_bottom
    variable pad_half_width
    variable pad_half_height
    pad $x p
    poly [snap [expr {$x - $pad_half_width}]] [snap [expr {[lane pgate] - $pad_half_height}]] \
        [snap [expr {$x + $pad_half_width}]] $p_bottom
}

# n gate joined to the p gate above it by poly, as wide as the gate
proc scarp::gate_join {x {length ""}} {
    variable n_top
    variable p_bottom
    variable gate_half
    set half [expr {$length eq "" ? $gate_half : max($gate_half, $length / 2.0)}]
    poly [snap [expr {$x - $half}]] $n_top [snap [expr {$x + $half}]] $p_bottom
}

# gate at x carried to a pad at pad_x by a minimum poly strip along the lower edge of the pad lane
# the strip stays a poly space below a keeper's endcap over pgate, where a full pad would not
proc scarp::gate_jog {x pad_x row device_row} {
    variable n_top
    variable p_bottom
    variable poly_width
    variable gate_half
    variable pad_half_height
    set centre [pad_centre $row]
    set strip_bottom [snap [expr {$centre - $pad_half_height}]]
    set strip_top [snap [expr {$strip_bottom + $poly_width}]]
    if {$device_row eq "n"} {
        poly [snap [expr {$x - $gate_half}]] $n_top [snap [expr {$x + $gate_half}]] $strip_top
    } elseif {$device_row eq "p"} {
        poly [snap [expr {$x - $gate_half}]] $strip_bottom [snap [expr {$x + $gate_half}]] $p_bottom
    } else {
        fail "device row must be n or p, not '$device_row'"
    }
    poly [snap [expr {min($x - $gate_half, $pad_x)}]] $strip_bottom [snap [expr {max($x + $gate_half, $pad_x)}]] $strip_top
}

# diffusion contact column: li1 strip from the device's contacts to the lane it meets
proc scarp::tie {x row lane_name} {
    variable n_top
    variable p_bottom
    variable li_half
    variable contact_reach
    set y [lane $lane_name]
    if {$row eq "n"} {
        set reach [expr {$n_top - $contact_reach}]
    } else {
        set reach [expr {$p_bottom + $contact_reach}]
    }
    li [snap [expr {$x - $li_half}]] [snap [expr {min($y - $li_half, $reach)}]] \
        [snap [expr {$x + $li_half}]] [snap [expr {max($y + $li_half, $reach)}]]
    mcon $x $y
}

# contact column to the li1 rail
proc scarp::rail_tie {x row} {
    variable n_top
    variable p_bottom
    variable site_height
    variable li_half
    variable contact_reach
    if {$row eq "n"} {
        li [snap [expr {$x - $li_half}]] 0 [snap [expr {$x + $li_half}]] [snap [expr {$n_top - $contact_reach}]]
    } else {
        li [snap [expr {$x - $li_half}]] [snap [expr {$p_bottom + $contact_reach}]] [snap [expr {$x + $li_half}]] $site_height
    }
}

# li1 column from the n contacts at x to the p contacts above them
proc scarp::drain_column {x} {
    variable n_top
    variable p_bottom
    variable li_half
    variable contact_reach
    li [snap [expr {$x - $li_half}]] [snap [expr {$n_top - $contact_reach}]] \
        [snap [expr {$x + $li_half}]] [snap [expr {$p_bottom + $contact_reach}]]
}

# minimum li1 strip along y between two x positions
proc scarp::li_strip {y x1 x2} {
    variable li_half
    li [snap [expr {min($x1, $x2) - $li_half}]] [snap [expr {$y - $li_half}]] \
        [snap [expr {max($x1, $x2) + $li_half}]] [snap [expr {$y + $li_half}]]
}

# output drain from the n row up to p2, and along it to the short keeper gate, which takes it on pgate
proc scarp::output_to_keeper {drain_x jump_x gate_x} {
    tie $drain_x n n1
    tie $drain_x p p2
    jump $drain_x n1 p2
    run p2 $drain_x [expr {max($jump_x, $gate_x)}]
    gate_pad $gate_x p p
    mcon $gate_x [lane pgate]
    run pgate $jump_x $gate_x
    jump $jump_x p2 pgate
}
