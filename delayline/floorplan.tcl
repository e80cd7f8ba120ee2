source [file join [file dirname [file dirname [file normalize [info script]]]] blocks floorplan.tcl]

namespace eval delayline {
    variable met4_space 0.3
}

# most cell sites between two neighbouring taps
proc delayline::tap_span {} {
    expr {int(floor($floorplan::tap_limit / $floorplan::site_width + 1e-6)) - 1}
}

# A row is a tap site, then as many cells as fit before the next tap, and
# so on, ending with a tap site. Returns the first site of each cell and the
# row's width in sites.
proc delayline::columns {per_row cell_sites} {
    if {![string is integer -strict $cell_sites] || $cell_sites < 1} {
        error "cell width '$cell_sites' is not a whole number of sites"
    }
    set group [expr {[tap_span] / $cell_sites}]
    if {$group == 0} {
        error "a cell of $cell_sites sites does not fit between taps [tap_span] sites apart"
    }
    set starts {}
    set site 1
    for {set index 0} {$index < $per_row} {incr index} {
        if {$index > 0 && $index % $group == 0} {
            incr site
        }
        lappend starts $site
        incr site $cell_sites
    }
    list $starts [expr {$site + 1}]
}

proc delayline::rows {length per_row} {
    expr {($length + $per_row - 1) / $per_row}
}

proc delayline::extent {length per_row cell_sites} {
    set sites [lindex [columns $per_row $cell_sites] 1]
    list [expr {$sites * $floorplan::site_width}] \
        [expr {[rows $length $per_row] * $floorplan::row_height + 2 * $floorplan::margin}]
}

# Cells in a row for the squarest block. A tie goes to fewer rows.
proc delayline::per_row {length cell_sites} {
    set best ""
    for {set count $length} {$count >= 1} {incr count -1} {
        lassign [extent $length $count $cell_sites] width height
        set aspect [expr {max($width / $height, $height / $width)}]
        if {$best eq "" || $aspect < $best - 1e-9} {
            set best $aspect
            set chosen $count
        }
    }
    return $chosen
}

proc delayline::size {length cell_sites} {
    extent $length [per_row $length $cell_sites] $cell_sites
}

# The chain snakes: even rows run left to right in R0, odd rows right to
# left in R180, so that each cell's output meets the next cell's input.
proc delayline::plan {length cell_sites master} {
    set per_row [per_row $length $cell_sites]
    lassign [columns $per_row $cell_sites] starts row_sites
    set placements {}
    set occupied {}
    for {set index 0} {$index < $length} {incr index} {
        set row [expr {$index / $per_row}]
        set column [expr {$index % $per_row}]
        if {$row % 2} {
            set column [expr {$per_row - 1 - $column}]
        }
        set site [lindex $starts $column]
        lappend placements [list x$index $master [expr {$site * $floorplan::site_width}] \
            [expr {$floorplan::margin + $row * $floorplan::row_height}] [floorplan::orient $row]]
        dict lappend occupied $row $site $cell_sites
    }

    dict for {row cells} $occupied {
        set y [expr {$floorplan::margin + $row * $floorplan::row_height}]
        set index 0
        foreach site [floorplan::taps $row_sites $cells] {
            lappend placements [list tap${row}_$index $floorplan::tap_master \
                [expr {$site * $floorplan::site_width}] $y [floorplan::orient $row]]
            incr index
        }
    }
    return $placements
}

# one met4 stripe of each supply, a third of the way in from either side, on the site grid
proc delayline::stripes {width} {
    variable met4_space
    set result {}
    foreach {net share} {VGND 1 VPWR 2} {
        lappend result $net [expr {floor($width * $share / 3.0 / $floorplan::site_width) * $floorplan::site_width}]
    }
    set gap [expr {[lindex $result 3] - [lindex $result 1] - $floorplan::stripe_width}]
    if {$gap < $met4_space - 1e-6} {
        error [format "a block %.2f um wide leaves its supply stripes %.2f um apart" $width $gap]
    }
    return $result
}

# Each position goes to its nearest free track, and a taken track passes it
# on to the nearest free one, the lower first.
proc delayline::spread {positions offset pitch} {
    set taken {}
    set result {}
    foreach position $positions {
        set nearest [expr {round(($position - $offset) / $pitch)}]
        for {set step 0} {1} {incr step} {
            set found ""
            foreach track [list [expr {$nearest - $step}] [expr {$nearest + $step}]] {
                if {$track >= 0 && $track ni $taken} {
                    set found $track
                    break
                }
            }
            if {$found ne ""} break
        }
        lappend taken $found
        lappend result [expr {$offset + $found * $pitch}]
    }
    return $result
}
