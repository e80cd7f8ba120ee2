# sky130hs row template and drawing procedures for the scarp cells
# lengths are in um; magic's internal grid is 5 nm, so every coordinate must be a multiple of 0.005

namespace eval scarp {
    variable grid 0.005
    variable site_width
    variable site_height
    variable rail_width 0.49
    variable well_split 1.66
    variable well_overhang 0.19
    variable li_rail_width 0.17

    # device rows: n diffusion tops and p diffusion bottoms are aligned so that gate pads line up
    variable n_top 0.98
    variable p_bottom 2.23
    variable n_max_width 0.70
    variable p_max_width 0.82

    # met1 lanes inside a cell, spaced for via1 landings on neighbouring lanes
    variable lanes [dict create n1 0.515 n2 0.915 ngate 1.335 pgate 1.875 p1 2.295 p2 2.695]

    variable cell ""
    variable width 0
    variable devices {}
    variable workdir ""
    variable sizes {}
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

# site from the technology lef
proc scarp::read_site {lef_path {site_name unit}} {
    variable site_width
    variable site_height
    if {![file readable $lef_path]} {
        fail "cannot read technology lef $lef_path"
    }
    set handle [open $lef_path]
    set text [read $handle]
    close $handle
    set pattern "SITE\\s+$site_name\\s.*?SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;.*?END\\s+$site_name"
    if {![regexp $pattern $text -> width height]} {
        fail "site $site_name not found in $lef_path"
    }
    set site_width $width
    set site_height $height
    return [list $width $height]
}

proc scarp::units {value} {
    # magic internal units at magscale 1 2
    return [expr {round($value / 0.005)}]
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

# cell frame: rails, well, implants, boundary
proc scarp::begin_cell {name sites} {
    variable site_width
    variable site_height
    variable rail_width
    variable well_split
    variable well_overhang
    variable li_rail_width
    variable cell
    variable width
    variable devices
    variable workdir
    if {![info exists site_width]} {
        fail "no site read; call scarp::read_site first"
    }
    if {![string is integer -strict $sites] || $sites < 1} {
        fail "cell width must be a whole number of sites, not '$sites'"
    }
    variable lanes
    check_lanes $lanes
    set cell $name
    set width [snap [expr {$sites * $site_width}]]
    set devices {}
    set workdir [file join [pwd] build magic $name]
    file mkdir $workdir

    load $name -force
    set height $site_height
    set half [expr {$rail_width / 2.0}]

    # rails
    paint_rect metal1 0 [expr {-$half}] $width $half
    paint_rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    set li_half [expr {$li_rail_width / 2.0}]
    paint_rect locali 0 [expr {-$li_half}] $width $li_half
    paint_rect locali 0 [expr {$height - $li_half}] $width [expr {$height + $li_half}]
    for {set x [expr {$site_width / 2.0}]} {$x < $width} {set x [expr {$x + $site_width}]} {
        set x [snap $x]
        paint_rect viali [snap [expr {$x - 0.085}]] -0.085 [snap [expr {$x + 0.085}]] 0.085
        paint_rect viali [snap [expr {$x - 0.085}]] [snap [expr {$height - 0.085}]] \
            [snap [expr {$x + 0.085}]] [snap [expr {$height + 0.085}]]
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

# generated device geometry, read back from the saved subcell in um
# magic saves a cell on the coarsest grid that holds it: 10 nm units, or 5 nm with "magscale 1 2"
proc scarp::read_mag_layers {path} {
    set handle [open $path]
    set layers [dict create]
    set current ""
    set unit 0.01
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set current $layer
            continue
        }
        if {$current ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $current [lmap value [list $x1 $y1 $x2 $y2] {snap [expr {$value * $unit}]}]
        }
    }
    close $handle
    return $layers
}

proc scarp::extent {layers names} {
    set found 0
    foreach name $names {
        if {![dict exists $layers $name]} continue
        foreach rect [dict get $layers $name] {
            lassign $rect x1 y1 x2 y2
            if {!$found} {
                lassign $rect left bottom right top
                set found 1
            } else {
                set left [expr {min($left, $x1)}]
                set bottom [expr {min($bottom, $y1)}]
                set right [expr {max($right, $x2)}]
                set top [expr {max($top, $y2)}]
            }
        }
    }
    if {!$found} {
        return {}
    }
    return [list $left $bottom $right $top]
}

# place one generated transistor; x is the gate centre, the row sets the diffusion edge
proc scarp::device {name kind w l x {fingers 1}} {
    variable n_top
    variable p_bottom
    variable n_max_width
    variable p_max_width
    variable devices
    variable workdir
    variable cell
    check_grid $w $l $x
    switch -- $kind {
        nfet {
            set generator sky130::sky130_fd_pr__nfet_01v8
            set gate scnfet
            set diffusion {ndiff ndiffc}
            set limit $n_max_width
        }
        pfet {
            set generator sky130::sky130_fd_pr__pfet_01v8
            set gate scpfet
            set diffusion {pdiff pdiffc}
            set limit $p_max_width
        }
        pfet_hvt {
            set generator sky130::sky130_fd_pr__pfet_01v8_hvt
            set gate scpfethvt
            set diffusion {pdiff pdiffc}
            set limit $p_max_width
        }
        default {
            fail "unknown device kind '$kind'"
        }
    }
    set finger_width [snap [expr {double($w) / $fingers}]]
    if {abs($finger_width * $fingers - $w) > 1e-6} {
        fail "$name: width $w does not split into $fingers equal fingers on the grid"
    }
    if {$finger_width > $limit + 1e-9} {
        fail "$name: finger width $finger_width exceeds the row's $limit"
    }
    # generate away from the cell, since magic refuses an instance on an exact copy of another
    set park [expr {200000 + 4000 * [llength $devices]}]
    box values $park $park $park $park
    set before [cellname list children $cell]
    magic::gencell $generator $name w $finger_width l $l nf $fingers m 1 guard 0 \
        gate_type $gate topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        wmin [expr {min(0.36, $finger_width)}]
    set signature [list $kind $finger_width $l $fingers]
    set child ""
    foreach candidate [cellname list children $cell] {
        if {$candidate ni $before} {
            set child $candidate
        }
    }
    variable generated
    if {$child eq ""} {
        if {![info exists generated] || ![dict exists $generated $signature]} {
            fail "$name: generator made no subcell"
        }
        set child [dict get $generated $signature]
    }
    dict set generated $signature $child
    set saved [file join $workdir $child.mag]
    if {![file exists $saved]} {
        load $child
        save $saved
        load $cell
    }
    set layers [read_mag_layers $saved]
    dict unset layers checkpaint
    set diff [extent $layers $diffusion]
    set whole [extent $layers [dict keys $layers]]
    if {$diff eq {} || $whole eq {}} {
        fail "$name: generated device has no diffusion"
    }
    lassign $diff dleft dbottom dright dtop
    lassign $whole wleft wbottom

    # diffusion edge on the row, gate centre on x
    set dcentre [expr {($dleft + $dright) / 2.0}]
    if {$kind eq "nfet"} {
        set dy [expr {$n_top - $dtop}]
    } else {
        set dy [expr {$p_bottom - $dbottom}]
    }
    set dx [expr {$x - $dcentre}]
    if {![on_grid [expr {$dx + $wleft}]] || ![on_grid [expr {$dy + $wbottom}]]} {
        fail "$name: device lands off the 5 nm grid"
    }
    select cell $name
    move to [units [expr {$dx + $wleft}]] [units [expr {$dy + $wbottom}]]
    select clear
    lappend devices [list $name $kind $w $l $x $fingers]
    return [list [snap [expr {$dleft + $dx}]] [snap [expr {$dbottom + $dy}]] [snap [expr {$dright + $dx}]] [snap [expr {$dtop + $dy}]]]
}

# wiring
proc scarp::li {x1 y1 x2 y2} { paint_rect locali $x1 $y1 $x2 $y2 }
proc scarp::m1 {x1 y1 x2 y2} { paint_rect metal1 $x1 $y1 $x2 $y2 }
proc scarp::m2 {x1 y1 x2 y2} { paint_rect metal2 $x1 $y1 $x2 $y2 }
proc scarp::poly {x1 y1 x2 y2} { paint_rect poly $x1 $y1 $x2 $y2 }

# lanes must clear the rails and each other by met1 spacing with via1 landings on both
proc scarp::check_lanes {lane_table} {
    variable site_height
    variable rail_width
    set spacing 0.14
    set landing 0.13
    set half_rail [expr {$rail_width / 2.0}]
    set names [lsort -real -stride 2 -index 1 $lane_table]
    set previous ""
    foreach {name y} $names {
        if {![string is double -strict $y]} {
            fail "lane $name at '$y' is not a number"
        }
        check_grid $y
        if {$y - $landing - $half_rail < $spacing - 1e-9} {
            fail "lane $name at $y is too close to the ground rail"
        }
        if {$site_height - $half_rail - ($y + $landing) < $spacing - 1e-9} {
            fail "lane $name at $y is too close to the power rail"
        }
        if {$previous ne "" && ($y - $landing) - ($previous_y + $landing) < $spacing - 1e-9} {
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

# mcon with its li1 and met1 landing, centred on (x, y)
proc scarp::mcon {x y} {
    check_grid $x $y
    paint_rect viali [snap [expr {$x - 0.085}]] [snap [expr {$y - 0.085}]] [snap [expr {$x + 0.085}]] [snap [expr {$y + 0.085}]]
    paint_rect locali [snap [expr {$x - 0.085}]] [snap [expr {$y - 0.085}]] [snap [expr {$x + 0.085}]] [snap [expr {$y + 0.085}]]
    paint_rect metal1 [snap [expr {$x - 0.145}]] [snap [expr {$y - 0.115}]] [snap [expr {$x + 0.145}]] [snap [expr {$y + 0.115}]]
}

# via1 with met1 and met2 landings
proc scarp::via1 {x y} {
    check_grid $x $y
    # magic's via1 area includes the 0.055 border around the 0.15 cut
    paint_rect via1 [snap [expr {$x - 0.13}]] [snap [expr {$y - 0.13}]] [snap [expr {$x + 0.13}]] [snap [expr {$y + 0.13}]]
    paint_rect metal1 [snap [expr {$x - 0.16}]] [snap [expr {$y - 0.13}]] [snap [expr {$x + 0.16}]] [snap [expr {$y + 0.13}]]
    paint_rect metal2 [snap [expr {$x - 0.13}]] [snap [expr {$y - 0.16}]] [snap [expr {$x + 0.13}]] [snap [expr {$y + 0.16}]]
}

# met1 run along a lane between two x positions, wide enough for the mcons on it
proc scarp::run {lane_name x1 x2} {
    set y [lane $lane_name]
    set left [expr {min($x1, $x2) - 0.145}]
    set right [expr {max($x1, $x2) + 0.145}]
    m1 [snap $left] [snap [expr {$y - 0.13}]] [snap $right] [snap [expr {$y + 0.13}]]
}

# met2 jump between two lanes at x
proc scarp::jump {x lane_a lane_b} {
    set ya [lane $lane_a]
    set yb [lane $lane_b]
    via1 $x $ya
    via1 $x $yb
    m2 [snap [expr {$x - 0.13}]] [snap [expr {min($ya, $yb) - 0.16}]] [snap [expr {$x + 0.13}]] [snap [expr {max($ya, $yb) + 0.16}]]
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
    set centre [pad_centre $row]
    poly [snap [expr {$x - 0.135}]] [snap [expr {$centre - 0.165}]] [snap [expr {$x + 0.135}]] [snap [expr {$centre + 0.165}]]
    paint_rect pc [snap [expr {$x - 0.085}]] [snap [expr {$centre - 0.085}]] [snap [expr {$x + 0.085}]] [snap [expr {$centre + 0.085}]]
    li [snap [expr {$x - 0.085}]] [snap [expr {$centre - 0.165}]] [snap [expr {$x + 0.085}]] [snap [expr {$centre + 0.165}]]
}

# pad for the gate at x, reached by a strip of the gate's own width; an n gate may be lifted to the p lane
proc scarp::gate_pad {x row {device_row ""} {length 0.15}} {
    variable n_top
    variable p_bottom
    if {$device_row eq ""} {
        set device_row $row
    }
    set centre [pad_centre $row]
    if {$device_row eq "n"} {
        set poly_from $n_top
    } elseif {$device_row eq "p"} {
        set poly_from $p_bottom
    } else {
        fail "device row must be n or p, not '$device_row'"
    }
    set pad_bottom [snap [expr {$centre - 0.165}]]
    set pad_top [snap [expr {$centre + 0.165}]]
    pad $x $row
    set half [expr {max(0.075, $length / 2.0)}]
    poly [snap [expr {$x - $half}]] [expr {min($poly_from, $pad_bottom)}] [snap [expr {$x + $half}]] [expr {max($poly_from, $pad_top)}]
}

# pad for a long keeper gate: a pad-wide strip meets the gate's endcap, leaving no notch
proc scarp::keeper_pad {x} {
    variable p_bottom
    pad $x p
    poly [snap [expr {$x - 0.135}]] [snap [expr {[lane pgate] - 0.165}]] [snap [expr {$x + 0.135}]] $p_bottom
}

# n gate joined to the p gate above it by poly
proc scarp::gate_join {x} {
    variable n_top
    variable p_bottom
    poly [snap [expr {$x - 0.075}]] $n_top [snap [expr {$x + 0.075}]] $p_bottom
}

# gate at x carried to a pad at pad_x by a minimum poly strip along the lower edge of the pad lane
# the strip stays a poly space below a keeper's endcap over pgate, where a full pad would not
proc scarp::gate_jog {x pad_x row device_row} {
    variable n_top
    variable p_bottom
    set centre [pad_centre $row]
    set strip_bottom [snap [expr {$centre - 0.165}]]
    set strip_top [snap [expr {$strip_bottom + 0.15}]]
    if {$device_row eq "n"} {
        poly [snap [expr {$x - 0.075}]] $n_top [snap [expr {$x + 0.075}]] $strip_top
    } elseif {$device_row eq "p"} {
        poly [snap [expr {$x - 0.075}]] $strip_bottom [snap [expr {$x + 0.075}]] $p_bottom
    } else {
        fail "device row must be n or p, not '$device_row'"
    }
    poly [snap [expr {min($x - 0.075, $pad_x)}]] $strip_bottom [snap [expr {max($x + 0.075, $pad_x)}]] $strip_top
}

# diffusion contact column: li1 strip from the device's contacts to the lane it meets
proc scarp::tie {x row lane_name} {
    variable n_top
    variable p_bottom
    set y [lane $lane_name]
    if {$row eq "n"} {
        li [snap [expr {$x - 0.085}]] [snap [expr {min($y - 0.085, $n_top - 0.3)}]] [snap [expr {$x + 0.085}]] [snap [expr {max($y + 0.085, $n_top - 0.3)}]]
    } else {
        li [snap [expr {$x - 0.085}]] [snap [expr {min($y - 0.085, $p_bottom + 0.3)}]] [snap [expr {$x + 0.085}]] [snap [expr {max($y + 0.085, $p_bottom + 0.3)}]]
    }
    mcon $x $y
}

# two contacts of one node in merged diffusion, 0.26 apart, joined on li1 to keep li spacing
proc scarp::merge {x1 x2 row width} {
    variable n_top
    variable p_bottom
    if {$row eq "n"} {
        li [snap [expr {$x1 - 0.085}]] [snap [expr {$n_top - $width}]] [snap [expr {$x2 + 0.085}]] $n_top
    } else {
        li [snap [expr {$x1 - 0.085}]] $p_bottom [snap [expr {$x2 + 0.085}]] [snap [expr {$p_bottom + $width}]]
    }
}

# contact column to the li1 rail
proc scarp::rail_tie {x row} {
    variable n_top
    variable p_bottom
    variable site_height
    if {$row eq "n"} {
        li [snap [expr {$x - 0.085}]] 0 [snap [expr {$x + 0.085}]] [snap [expr {$n_top - 0.3}]]
    } else {
        li [snap [expr {$x - 0.085}]] [snap [expr {$p_bottom + 0.3}]] [snap [expr {$x + 0.085}]] $site_height
    }
}

# pin label on a metal rectangle
proc scarp::pin {name layer x1 y1 x2 y2 {direction input} {use signal}} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port use $use
    port class $direction
}

proc scarp::lane_pin {name lane_name x1 x2 {direction input}} {
    set y [lane $lane_name]
    pin $name metal1 [snap [expr {min($x1, $x2) - 0.145}]] [snap [expr {$y - 0.115}]] [snap [expr {max($x1, $x2) + 0.145}]] [snap [expr {$y + 0.115}]] $direction
}

# rails on met1; body pins on the wells, as the kit's cells label them
proc scarp::power_pins {} {
    variable width
    variable site_height
    variable rail_width
    variable well_split
    set half [expr {$rail_width / 2.0}]
    paint_rect pwell 0 0 $width 1.30
    pin VGND metal1 0 [expr {-$half}] $width $half inout ground
    pin VPWR metal1 0 [expr {$site_height - $half}] $width [expr {$site_height + $half}] inout power
    pin VNB pwell 0.145 0.0 0.315 0.17 inout ground
    pin VPB nwell 0.145 [expr {$site_height - 0.17}] 0.315 $site_height inout power
}

# schematic sizes drive the layout
proc scarp::use_schematic {cdl_path subckt} {
    variable sizes
    set sizes [read_sizes $cdl_path $subckt]
}

proc scarp::size_of {name} {
    variable sizes
    if {![dict exists $sizes $name]} {
        fail "device $name is not in the schematic"
    }
    return [dict get $sizes $name]
}

proc scarp::place {name kind x {fingers 1}} {
    lassign [size_of $name] w l
    return [device $name $kind $w $l $x $fingers]
}

# device sizes from the schematic
proc scarp::read_sizes {cdl_path subckt} {
    if {![file readable $cdl_path]} {
        fail "cannot read schematic $cdl_path"
    }
    set handle [open $cdl_path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set sizes [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            continue
        }
        if {$first eq ".ENDS"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match X* $first]} continue
        set w ""
        set l ""
        foreach word $words {
            if {[regexp -nocase {^w=([0-9.]+)$} $word -> value]} { set w $value }
            if {[regexp -nocase {^l=([0-9.]+)$} $word -> value]} { set l $value }
        }
        if {$w eq "" || $l eq ""} {
            fail "$cdl_path: instance [lindex $words 0] has no W or L"
        }
        dict set sizes [lindex $words 0] [list $w $l]
    }
    if {[dict size $sizes] == 0} {
        fail "$cdl_path: no devices in subcircuit $subckt"
    }
    return $sizes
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
    lef write [file join $lef_dir $cell.lef]
}
