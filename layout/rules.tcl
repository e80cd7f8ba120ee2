# lengths are in um, and every coordinate must lie on magic's 5 nm internal grid

namespace eval scarp {
    variable grid 0.005

    # contacts
    # licon and mcon cuts are 0.17 square, and li1 is 0.17 wide at its minimum
    variable cut_half 0.085
    variable li_half 0.085
    variable li_space 0.17
    # li1 along a licon reaches 0.08 past the cut at both ends
    variable li_contact_half_length 0.165
    # met1 over an mcon is 0.29 by 0.23
    variable mcon_metal_half_length 0.145
    variable mcon_metal_half_height 0.115

    # via1
    # magic's via1 area is the 0.15 cut with its 0.055 border. The met1 and met2 landings are as wide
    # as that area and reach 0.085 past the cut at their ends.
    variable via1_half 0.13
    variable via1_cut_half 0.075
    variable via1_metal_half_length 0.16
    variable met1_space 0.14

    # poly
    variable poly_width 0.15
    variable poly_space 0.21
    variable poly_diff_space 0.075
    variable gate_half [expr {$poly_width / 2.0}]
    # poly pad around a licon, 0.27 by 0.33
    variable pad_half_width 0.135
    variable pad_half_height 0.165

    # diffusion
    variable diff_space 0.27
    # diffusion is kept half a spacing inside the cell edge, so that abutted cells keep the full spacing
    variable diff_edge [expr {$diff_space / 2.0}]
    # diffusion past a gate edge that holds a contact, and the contact's centre from the diffusion edge
    variable diff_extension 0.29
    variable contact_inset 0.145
    # an li1 column reaches this far into a row from its diffusion edge, to meet the generated contacts
    variable contact_reach 0.3
    # the li1 over a generated device's contacts reaches this far past its diffusion
    variable contact_overhang 0.02
    # a generated device's contacts stop this far inside the ends of its diffusion
    variable contact_end 0.06

    # rails and wells
    variable rail_width 0.49
    variable li_rail_width 0.17
    variable well_split 1.66
    variable well_overhang 0.19
    variable pwell_top 1.30
    variable body_pin_left 0.145
    variable body_pin_right 0.315
    variable body_pin_height 0.17

    # device rows
    # n diffusion tops and p diffusion bottoms are aligned so that gate pads line up
    variable n_top 0.98
    variable p_bottom 2.23
    variable n_max_width 0.70
    variable p_max_width 0.82

    # met1 lanes inside a cell, spaced for via1 landings on neighbouring lanes
    variable lanes [dict create n1 0.515 n2 0.915 ngate 1.335 pgate 1.875 p1 2.295 p2 2.695]
}

proc scarp::fail {message} {
    return -code error "scarp: $message"
}

proc scarp::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc scarp::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc scarp::check_grid {args} {
    foreach value $args {
        if {![string is double -strict $value]} {
            fail "coordinate '$value' is not a number"
        }
        if {![on_grid $value]} {
            fail "coordinate $value is off the 5 nm grid"
        }
    }
}
