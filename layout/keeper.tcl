# A keeper is read from the schematic: one long hvt device XKEEP<s> gated by the output, or a
# short device XKEEPS<s> gated by the output in series with a long always-on device XKEEPL<s>
# whose gate is on VGND. The short device is drawn on the left, and the nets of the schematic
# decide which end is the supply.

proc scarp::keeper {suffix} {
    set single [in_schematic XKEEP$suffix]
    set split [expr {[in_schematic XKEEPS$suffix] && [in_schematic XKEEPL$suffix]}]
    if {$single && ([in_schematic XKEEPS$suffix] || [in_schematic XKEEPL$suffix])} {
        fail "keeper $suffix: XKEEP$suffix and a split keeper are both in the schematic"
    }
    if {$single} {
        lassign [size_of XKEEP$suffix] width length
        return [dict create form single long XKEEP$suffix width $width length $length]
    }
    if {!$split} {
        fail "keeper $suffix: the schematic has neither XKEEP$suffix nor XKEEPS$suffix with XKEEPL$suffix"
    }

    lassign [size_of XKEEPS$suffix] width short_length
    lassign [size_of XKEEPL$suffix] long_width length
    # the generator rounds a gate to 10 nm, so a finer length lands 5 nm off the placement
    foreach value [list $short_length $length] {
        if {abs(round($value * 100) - $value * 100) > 1e-6} {
            fail "keeper $suffix: length $value is not a whole number of 10 nm"
        }
    }
    if {abs($width - $long_width) > 1e-9} {
        fail "keeper $suffix: XKEEPS$suffix is $width wide and XKEEPL$suffix $long_width"
    }
    lassign [nets_of XKEEPS$suffix] short_drain - short_source
    lassign [nets_of XKEEPL$suffix] long_drain long_gate long_source
    if {$long_gate ne "VGND"} {
        fail "keeper $suffix: XKEEPL$suffix has its gate on $long_gate, not VGND"
    }
    if {"VPWR" in [list $short_drain $short_source]} {
        set supply left
        set middle [expr {$short_drain eq "VPWR" ? $short_source : $short_drain}]
        set other [list $long_drain $long_source]
    } elseif {"VPWR" in [list $long_drain $long_source]} {
        set supply right
        set middle [expr {$long_drain eq "VPWR" ? $long_source : $long_drain}]
        set other [list $short_drain $short_source]
    } else {
        fail "keeper $suffix: neither device reaches VPWR"
    }
    if {$middle ni $other} {
        fail "keeper $suffix: XKEEPS$suffix and XKEEPL$suffix share no net"
    }
    dict create form split short XKEEPS$suffix long XKEEPL$suffix width $width \
        short_length $short_length length $length supply $supply
}

# the keeper of a dual-rail cell, which both rails must share
proc scarp::rail_keeper {} {
    set keeper [keeper 1]
    if {[dict remove [keeper 0] short long] ne [dict remove $keeper short long]} {
        fail "the keepers of the two rails differ"
    }
    return $keeper
}

# diffusion length from the left edge to the right edge
proc scarp::keeper_span {keeper} {
    variable diff_extension
    if {[dict get $keeper form] eq "single"} {
        return [snap [expr {[dict get $keeper length] + 2 * $diff_extension}]]
    }
    snap [expr {[dict get $keeper short_length] + [dict get $keeper length] + 3 * $diff_extension}]
}

# The split devices sit so that their inner contacts coincide. Positions are worked out from
# the left diffusion edge and passed through map, a command prefix that turns them into cell
# coordinates, so a mirrored rail keeps its short device beside the output. Returns the gate
# centres and the contacts to the supply and to the node, in cell coordinates.
proc scarp::place_keeper {keeper left {single_supply left} {map ""}} {
    variable diff_extension
    variable contact_inset
    set right [snap [expr {$left + [keeper_span $keeper]}]]
    set left_contact [snap [expr {$left + $contact_inset}]]
    set right_contact [snap [expr {$right - $contact_inset}]]
    if {[dict get $keeper form] eq "single"} {
        set supply $single_supply
        set gates [dict create long [snap [expr {$left + $diff_extension + [dict get $keeper length] / 2.0}]]]
    } else {
        set supply [dict get $keeper supply]
        set short_length [dict get $keeper short_length]
        set gates [dict create short [snap [expr {$left + $diff_extension + $short_length / 2.0}]] \
            long [snap [expr {$left + 2 * $diff_extension + $short_length + [dict get $keeper length] / 2.0}]]]
    }
    if {$supply eq "left"} {
        set contacts [dict create supply_contact $left_contact node_contact $right_contact]
    } else {
        set contacts [dict create supply_contact $right_contact node_contact $left_contact]
    }

    set geometry {}
    dict for {key x} [dict merge $gates $contacts] {
        dict set geometry $key [expr {$map eq "" ? $x : [snap [{*}$map $x]]}]
    }
    dict for {role x} $gates {
        place [dict get $keeper $role] pfet_hvt [dict get $geometry $role]
    }
    return $geometry
}
