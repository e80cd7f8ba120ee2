namespace eval floorplan {
    variable site_name unit
    variable site_width
    variable row_height
    variable tap_limit 14.0
    variable tap_master sky130_fd_sc_hs__tapvpwrvgnd_1
    variable met3_pitch 0.74
    variable met3_offset 0.37
    variable stripe_width 1.6

    # The die reaches one met1 pitch past the outer rails, because pdngen drops
    # the via stack on a rail that straddles the die edge. One pitch keeps the
    # platform's met1 and li1 tracks aligned with the rows.
    variable margin 0.37
}

source [file join [file dirname [file dirname [file normalize [info script]]]] formats lef.tcl]

# site width and row height from the platform's tech LEF, read before any plan
proc floorplan::read_site {path} {
    variable site_name
    variable site_width
    variable row_height
    lassign [::lef::site [::lef::read $path] $site_name $path] site_width row_height
    list $site_width $row_height
}

proc floorplan::sites {width} {
    variable site_width
    if {![string is double -strict $width] || $width <= 0} {
        error "row width '$width' is not a positive number"
    }
    set count [expr {round($width / $site_width)}]
    if {abs($count * $site_width - $width) > 1e-6} {
        error "row width $width um is not a whole number of $site_width um sites"
    }
    return $count
}

proc floorplan::orient {row} {
    expr {$row % 2 ? "R180" : "R0"}
}

# Taps are placed from the left, each on the free site farthest from the
# previous one within the limit, and the row ends count as half a limit.
proc floorplan::taps {row_sites occupied} {
    variable site_width
    variable tap_limit
    set busy [lrepeat $row_sites 0]
    foreach {start width} $occupied {
        if {$start < 0 || $start + $width > $row_sites} {
            error "cell at site $start, $width sites wide, does not fit a row of $row_sites sites"
        }
        for {set site $start} {$site < $start + $width} {incr site} {
            if {[lindex $busy $site]} {
                error "cells overlap at site $site"
            }
            lset busy $site 1
        }
    }

    set taps {}
    set reach [expr {$tap_limit / 2.0}]
    set last_centre 0.0
    while {1} {
        set best -1
        for {set site 0} {$site < $row_sites} {incr site} {
            if {[lindex $busy $site]} continue
            set centre [expr {($site + 0.5) * $site_width}]
            if {$centre <= $last_centre} continue
            if {$centre - $last_centre > $reach + 1e-6} break
            if {[llength $taps] == 0} {
                set best $site
                break
            }
            set best $site
        }
        if {$best < 0} {
            error [format "no free site for a tap within %.2f um of x = %.2f um" $reach $last_centre]
        }
        lappend taps $best
        lset busy $best 1
        set last_centre [expr {($best + 0.5) * $site_width}]
        set reach $tap_limit
        if {$row_sites * $site_width - $last_centre <= $tap_limit / 2.0 + 1e-6} {
            return $taps
        }
    }
}

proc floorplan::met3_track {y} {
    variable met3_pitch
    variable met3_offset
    expr {$met3_offset + $met3_pitch * round(($y - $met3_offset) / $met3_pitch)}
}
