source [file join [file dirname [file dirname [file normalize [info script]]]] blocks floorplan.tcl]

namespace eval floorplan {
    # columns from left to right, a tap site before each and at the end; the
    # group columns stand only in the last row of each bypass group
    variable columns {
        propagate scarp__propagate_1
        group     scarp__done4_1
        carry     scarp__carry_1
        bypass    scarp__bypass4_1
    }
    variable group_roles {group bypass}
    variable group_size 4

    # met4 supply stripes over the middles of these columns, clear of the carry columns
    variable stripes {VGND propagate VPWR carry VPWR group VGND bypass}
}

proc floorplan::group_row {row} {
    variable group_size
    expr {($row + 1) % $group_size == 0}
}

# role and master of each cell of a row
proc floorplan::row_columns {row} {
    variable columns
    variable group_roles
    set result {}
    foreach {role master} $columns {
        if {$role ni $group_roles || [group_row $row]} {
            lappend result $role $master
        }
    }
    return $result
}

# the columns that some row of a block of this many bits uses
proc floorplan::block_columns {bits} {
    variable columns
    set used {}
    for {set row 0} {$row < $bits} {incr row} {
        foreach {role master} [row_columns $row] {
            dict set used $role $master
        }
    }
    set result {}
    foreach {role master} $columns {
        if {[dict exists $used $role]} {
            lappend result $role $master
        }
    }
    return $result
}

# site of each column and the row's width in sites
proc floorplan::columns {bits widths {row_width ""}} {
    set sites {}
    set next 1
    foreach {role master} [block_columns $bits] {
        if {![dict exists $widths $master]} {
            error "no width known for $master"
        }
        dict set sites $role $next
        incr next [expr {[dict get $widths $master] + 1}]
    }
    if {$row_width ne ""} {
        set count [sites $row_width]
        if {$count < $next} {
            error "row of $count sites is narrower than its $next sites of cells and taps"
        }
        set next $count
    }
    list $sites $next
}

# instance master x y orient, in um, for every cell and tap of the block
proc floorplan::plan {bits widths {row_width ""}} {
    variable site_width
    variable row_height
    variable tap_master
    variable margin
    lassign [floorplan::columns $bits $widths $row_width] sites count

    set placements {}
    for {set row 0} {$row < $bits} {incr row} {
        set occupied {}
        set y [expr {$margin + $row * $row_height}]
        foreach {role master} [row_columns $row] {
            set site [dict get $sites $role]
            lappend occupied $site [dict get $widths $master]
            lappend placements [list $role$row $master \
                [expr {$site * $site_width}] $y [orient $row]]
        }
        set index 0
        foreach site [taps $count $occupied] {
            lappend placements [list tap${row}_$index $tap_master \
                [expr {$site * $site_width}] $y [orient $row]]
            incr index
        }
    }
    return $placements
}

proc floorplan::size {bits widths {row_width ""}} {
    variable site_width
    variable row_height
    variable margin
    lassign [floorplan::columns $bits $widths $row_width] sites count
    list [expr {$count * $site_width}] [expr {$bits * $row_height + 2 * $margin}]
}

# net and centre x of each met4 stripe
proc floorplan::stripe_centres {bits widths} {
    variable site_width
    variable stripes
    set masters [block_columns $bits]
    lassign [floorplan::columns $bits $widths] sites
    set centres {}
    foreach {net role} $stripes {
        if {![dict exists $masters $role]} continue
        set middle [expr {[dict get $sites $role] + [dict get $widths [dict get $masters $role]] / 2.0}]
        lappend centres $net [expr {floor($middle) * $site_width}]
    }
    return $centres
}

# operand pins at their bit's row, CLK on a free track near mid height
proc floorplan::edge_pins {bits} {
    variable row_height
    variable met3_pitch
    variable margin
    set pins {}
    set used {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set a [met3_track [expr {$margin + $bit * $row_height + 1.2}]]
        set b [expr {$a + $met3_pitch}]
        lappend pins "A\[$bit\]" left $a "B\[$bit\]" left $b
        lappend used [format %.3f $a] [format %.3f $b]
    }
    set middle [met3_track [expr {$margin + $bits * $row_height / 2.0}]]
    for {set step 0} {$step < 2 * $bits} {incr step} {
        foreach sign {-1 1} {
            set y [expr {$middle + $sign * $step * $met3_pitch}]
            if {[format %.3f $y] ni $used && $y > 0} {
                lappend pins CLK left $y
                return $pins
            }
        }
    }
    error "no free met3 track for CLK"
}
