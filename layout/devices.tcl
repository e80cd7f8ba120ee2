namespace eval scarp {
    variable devices {}
    variable sizes {}
    variable nets {}

    # generator, gate type, diffusion layers and row of each device kind
    variable kinds {
        nfet {generator sky130::sky130_fd_pr__nfet_01v8 gate scnfet diffusion {ndiff ndiffc} row n}
        pfet {generator sky130::sky130_fd_pr__pfet_01v8 gate scpfet diffusion {pdiff pdiffc} row p}
        pfet_hvt {generator sky130::sky130_fd_pr__pfet_01v8_hvt gate scpfethvt diffusion {pdiff pdiffc} row p}
    }
}

proc scarp::kind {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        fail "unknown device kind '$kind'"
    }
    return [dict get $kinds $kind]
}

# finger width of a device, which must fit its row
proc scarp::finger_width {name kind w fingers} {
    variable n_max_width
    variable p_max_width
    if {[dict get [kind $kind] row] eq "n"} {
        set limit $n_max_width
    } else {
        set limit $p_max_width
    }
    set finger_width [snap [expr {double($w) / $fingers}]]
    if {abs($finger_width * $fingers - $w) > 1e-6} {
        fail "$name: width $w does not split into $fingers equal fingers on the grid"
    }
    if {$finger_width > $limit + 1e-9} {
        fail "$name: finger width $finger_width exceeds the row's $limit"
    }
    return $finger_width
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

# one generated transistor with its gate centre at x and its diffusion edge on the row
proc scarp::device {name kind w l x {fingers 1}} {
    variable n_top
    variable p_bottom
    variable devices
    variable workdir
    variable cell
    check_grid $w $l $x
    set finger_width [finger_width $name $kind $w $fingers]
    set spec [kind $kind]
    dict with spec {}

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
    if {$row eq "n"} {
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

# Gates of the given lengths along one diffusion from its left edge, each contact shared by
# the gates beside it. Returns the contact and gate centres, left to right, and the right edge.
proc scarp::chain {left lengths} {
    variable diff_extension
    variable contact_inset
    check_grid $left
    if {[llength $lengths] == 0} {
        fail "a chain needs at least one gate"
    }
    set contacts [list [snap [expr {$left + $contact_inset}]]]
    set gates {}
    set edge $left
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} {
            fail "gate length '$length' is not a positive number"
        }
        # the generator rounds a gate to 10 nm
        if {abs(round($length * 100) - $length * 100) > 1e-6} {
            fail "gate length $length is not a whole number of 10 nm"
        }
        set edge [expr {$edge + $diff_extension}]
        lappend gates [snap [expr {$edge + $length / 2.0}]]
        set edge [expr {$edge + $length}]
        lappend contacts [snap [expr {$edge + $contact_inset}]]
    }
    dict create contacts $contacts gates $gates right [snap [expr {$edge + $diff_extension}]]
}

# schematic sizes drive the layout
proc scarp::use_schematic {cdl_path subckt} {
    variable sizes
    variable nets
    set sizes [read_sizes $cdl_path $subckt]
    set nets {}
    dict for {name device} [dict get [cdl::subckt [cdl::read $cdl_path] $subckt $cdl_path] devices] {
        dict set nets $name [dict get $device nodes]
    }
}

proc scarp::nets_of {name} {
    variable nets
    if {![dict exists $nets $name]} {
        fail "device $name is not in the schematic"
    }
    return [dict get $nets $name]
}

proc scarp::in_schematic {name} {
    variable sizes
    dict exists $sizes $name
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

# transistor sizes by instance name, passing over capacitors and resistors
proc scarp::read_sizes {cdl_path subckt} {
    if {[catch {cdl::subckt [cdl::read $cdl_path] $subckt $cdl_path} circuit]} {
        fail $circuit
    }
    set sizes [dict create]
    dict for {name device} [dict get $circuit devices] {
        if {[dict get $device model] eq ""} continue
        if {[catch {cdl::size $device $name} size]} {
            fail "$cdl_path: $size"
        }
        dict set sizes $name $size
    }
    if {[dict size $sizes] == 0} {
        fail "$cdl_path: no devices in subcircuit $subckt"
    }
    return $sizes
}

# One diffusion contact over the gap between the generated contacts at x1 and x2 of a row, for
# gates set further apart than a shared contact allows and closer than two contacts' spacing.
proc scarp::contact_bridge {row x1 x2 width} {
    variable n_top
    variable p_bottom
    variable cut_half
    variable contact_end
    variable contact_overhang
    check_grid $x1 $x2 $width
    if {$row eq "n"} {
        set layer ndiffc
        set bottom [snap [expr {$n_top - $width}]]
        set top $n_top
    } elseif {$row eq "p"} {
        set layer pdiffc
        set bottom $p_bottom
        set top [snap [expr {$p_bottom + $width}]]
    } else {
        fail "contact row must be n or p, not '$row'"
    }
    set left [snap [expr {min($x1, $x2) - $cut_half}]]
    set right [snap [expr {max($x1, $x2) + $cut_half}]]
    paint_rect $layer $left [snap [expr {$bottom + $contact_end}]] $right [snap [expr {$top - $contact_end}]]
    li $left [snap [expr {$bottom - $contact_overhang}]] $right [snap [expr {$top + $contact_overhang}]]
}
