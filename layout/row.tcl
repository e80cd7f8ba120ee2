namespace eval scarp {
    variable site_width
    variable site_height
    variable cell ""
    variable width 0
    variable cuts {}
    variable workdir ""
}

# site from the technology lef
proc scarp::read_site {lef_path {site_name unit}} {
    variable site_width
    variable site_height
    if {[catch {lef::site [lef::read $lef_path] $site_name $lef_path} size]} {
        fail $size
    }
    lassign $size site_width site_height
    return $size
}

# cell frame: rails, well, implants, boundary
proc scarp::begin_cell {name sites} {
    variable site_width
    variable site_height
    variable rail_width
    variable li_rail_width
    variable cut_half
    variable well_split
    variable well_overhang
    variable lanes
    variable cell
    variable width
    variable devices
    variable cuts
    variable workdir
    if {![info exists site_width]} {
        fail "no site read; call scarp::read_site first"
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        fail "cell width must be a whole number of sites, not '$sites'"
    }
    check_lanes $lanes
    set cell $name
    set width [snap [expr {$sites * $site_width}]]
    set devices {}
    set cuts {}
    set workdir [file join [pwd] build magic $name]
    file mkdir $workdir

    load $name -force
    set height $site_height
    set rail_half [expr {$rail_width / 2.0}]

    # rails
    paint_rect metal1 0 [expr {-$rail_half}] $width $rail_half
    paint_rect metal1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]
    set li_rail_half [expr {$li_rail_width / 2.0}]
    paint_rect locali 0 [expr {-$li_rail_half}] $width $li_rail_half
    paint_rect locali 0 [expr {$height - $li_rail_half}] $width [expr {$height + $li_rail_half}]
    for {set x [expr {$site_width / 2.0}]} {$x < $width} {set x [expr {$x + $site_width}]} {
        set x [snap $x]
        paint_rect viali [snap [expr {$x - $cut_half}]] [expr {-$cut_half}] [snap [expr {$x + $cut_half}]] $cut_half
        paint_rect viali [snap [expr {$x - $cut_half}]] [snap [expr {$height - $cut_half}]] \
            [snap [expr {$x + $cut_half}]] [snap [expr {$height + $cut_half}]]
    }

    # well and implants as the hs cells draw them
    paint_rect nwell [expr {-$well_overhang}] $well_split \
        [snap [expr {$width + $well_overhang}]] [snap [expr {$height + $well_overhang}]]
    property FIXED_BBOX "0 0 [units $width] [units $height]"
    property MASKHINTS_NSDM "0 [units -$well_overhang] [units $width] [units $well_split]"
    property MASKHINTS_PSDM "0 [units $well_split] [units $width] [units [expr {$height + $well_overhang}]]"
    property MASKHINTS_STDCELL "0 0 [units $width] [units $height]"
    property LEFclass CORE
    property LEFsite unit
    property LEFsymmetry "X Y"
    return $width
}

# lanes must clear the rails and each other by met1 spacing with via1 landings on both
proc scarp::check_lanes {lane_table} {
    variable site_height
    variable rail_width
    variable met1_space
    variable via1_half
    set half_rail [expr {$rail_width / 2.0}]
    set names [lsort -real -stride 2 -index 1 $lane_table]
    set previous ""
    foreach {name y} $names {
        if {![string is double -strict $y]} {
            fail "lane $name at '$y' is not a number"
        }
        check_grid $y
        if {$y - $via1_half - $half_rail < $met1_space - 1e-9} {
            fail "lane $name at $y is too close to the ground rail"
        }
        if {$site_height - $half_rail - ($y + $via1_half) < $met1_space - 1e-9} {
            fail "lane $name at $y is too close to the power rail"
        }
        if {$previous ne "" && ($y - $via1_half) - ($previous_y + $via1_half) < $met1_space - 1e-9} {
            fail "lanes $previous and $name are closer than met1 spacing"
        }
        set previous $name
        set previous_y $y
    }
    return 1
}

proc scarp::lane {name} {
    variable lanes
    if {![dict exists $lanes $name]} {
        fail "unknown lane '$name'"
    }
    return [dict get $lanes $name]
}

# met2 tracks, on the site centres, whose via1 landings fit along a met1 span
proc scarp::tracks_within {x1 x2} {
    variable site_width
    variable via1_metal_half_length
    check_grid $x1 $x2
    set tracks {}
    set index [expr {max(0, int(floor(($x1 + $via1_metal_half_length) / $site_width - 0.5)))}]
    for {} {1} {incr index} {
        set x [snap [expr {$site_width * ($index + 0.5)}]]
        if {$x + $via1_metal_half_length > $x2 + 1e-9} {
            break
        }
        if {$x - $via1_metal_half_length >= $x1 - 1e-9} {
            lappend tracks $x
        }
    }
    return $tracks
}

# met2 tracks of a pin, refused when they are fewer than least
proc scarp::pin_tracks {name x1 x2 least} {
    set tracks [tracks_within $x1 $x2]
    if {[llength $tracks] < $least} {
        fail "pin $name reaches [llength $tracks] met2 tracks, fewer than $least"
    }
    return $tracks
}

# the met2 track at or to one side of x
proc scarp::track_beside {x side} {
    variable site_width
    check_grid $x
    set index [expr {$x / $site_width - 0.5}]
    if {$side eq "left"} {
        set index [expr {floor($index + 1e-9)}]
    } elseif {$side eq "right"} {
        set index [expr {ceil($index - 1e-9)}]
    } else {
        fail "track side must be left or right, not '$side'"
    }
    snap [expr {$site_width * ($index + 0.5)}]
}

# pin label on a metal rectangle
proc scarp::pin {name layer x1 y1 x2 y2 {direction input} {use signal}} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port use $use
    port class $direction
}

# pin over the mcon landings along a lane
proc scarp::lane_pin {name lane_name x1 x2 {direction input}} {
    variable mcon_metal_half_length
    variable mcon_metal_half_height
    set y [lane $lane_name]
    pin $name metal1 [snap [expr {min($x1, $x2) - $mcon_metal_half_length}]] [snap [expr {$y - $mcon_metal_half_height}]] \
        [snap [expr {max($x1, $x2) + $mcon_metal_half_length}]] [snap [expr {$y + $mcon_metal_half_height}]] $direction
}

# met1 rails, and body pins on the wells as the kit's cells label them
proc scarp::power_pins {} {
    variable width
    variable site_height
    variable rail_width
    variable pwell_top
    variable body_pin_left
    variable body_pin_right
    variable body_pin_height
    set half [expr {$rail_width / 2.0}]
    paint_rect pwell 0 0 $width $pwell_top
    pin VGND metal1 0 [expr {-$half}] $width $half inout ground
    pin VPWR metal1 0 [expr {$site_height - $half}] $width [expr {$site_height + $half}] inout power
    pin VNB pwell $body_pin_left 0.0 $body_pin_right $body_pin_height inout ground
    pin VPB nwell $body_pin_left [expr {$site_height - $body_pin_height}] $body_pin_right $site_height inout power
}

# flatten the devices in place, then write gds and lef
proc scarp::finish_cell {gds_dir lef_dir} {
    variable cell
    variable devices
    file mkdir $gds_dir $lef_dir
    load $cell
    foreach device $devices {
        flatten -doinplace [lindex $device 0]
    }
    if {[llength [cellname list children $cell]] != 0} {
        fail "$cell: subcells left after flattening"
    }
    gds write [file join $gds_dir $cell.gds]
    set path [file join $lef_dir $cell.lef]
    lef write $path
    obstruct_cuts $path
}

# Magic's LEF leaves out the via1 cuts, and the router then drops its own via1
# on a pin's met2 within cut spacing of them, so every cut is written as an
# obstruction on the via layer.
proc scarp::obstruct_cuts {path} {
    variable cuts
    variable via1_cut_half
    if {[llength $cuts] == 0} return
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines "      LAYER via ;\n"
    foreach cut [lsort -unique $cuts] {
        lassign $cut x y
        append lines [format "        RECT %.3f %.3f %.3f %.3f ;\n" [expr {$x - $via1_cut_half}] [expr {$y - $via1_cut_half}] \
            [expr {$x + $via1_cut_half}] [expr {$y + $via1_cut_half}]]
    }
    if {[regexp -indices {\n  OBS\n.*?(\n  END\n)} $text -> end]} {
        set text [string replace $text [lindex $end 0] [lindex $end 0] "\n$lines"]
    } elseif {[regexp -indices "\nEND [file rootname [file tail $path]]\n" $text end]} {
        set text [string replace $text [lindex $end 0] [lindex $end 0] "\n  OBS\n$lines  END\n"]
    } else {
        fail "$path: no OBS section and no end of the macro"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
