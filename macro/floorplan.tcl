source [file join [file dirname [file dirname [file normalize [info script]]]] blocks floorplan.tcl]

namespace eval floorplan {
    # columns from left to right, a tap site before each and at the end; the
    # sums stand left of the carries, where their pins leave on the left edge
    variable columns {propagate sum group carry side done}

    # role, master, column and rows of every cell; the completion tree stands only in a whole block
    variable cells {
        propagate scarp__propagate_1      propagate every
        sum       scarp__sum_1            sum       every
        group     scarp__done4_1          group     group
        tree      scarp__done4_1          group     tree
        last      scarp__done2_1          group     first
        carry     scarp__carry_1          carry     every
        bypass    scarp__bypass4_1        side      group
        false     scarp__sum_1            side      first
        pair      scarp__done2_1          done      pair
    }
    variable group_roles {group bypass}
    variable tree_roles {tree false pair last}
    variable group_size 4
    variable tree_bits 8
    variable tree_row 4

    # met4 supply stripes over the middles of these columns
    variable stripes {VGND propagate VPWR carry VPWR group VGND side VPWR sum VGND done}
}

proc floorplan::group_row {row} {
    variable group_size
    expr {($row + 1) % $group_size == 0}
}

proc floorplan::whole {bits} {
    variable tree_bits
    expr {$bits == $tree_bits}
}

proc floorplan::holds {rows row bits} {
    variable tree_row
    switch -- $rows {
        every { return 1 }
        group { return [group_row $row] }
        tree { return [expr {[whole $bits] && $row == $tree_row}] }
        first { return [expr {[whole $bits] && $row == 0}] }
        pair { return [expr {[whole $bits] && $row % 2 == 1}] }
    }
    error "unknown row set '$rows'"
}

# role, master and column of each cell of a row, from left to right
proc floorplan::row_cells {row bits} {
    variable columns
    variable cells
    set result {}
    foreach column $columns {
        foreach {role master place rows} $cells {
            if {$place eq $column && [holds $rows $row $bits]} {
                lappend result $role $master $column
            }
        }
    }
    return $result
}

# role and master of every cell that some row of a block of this many bits holds
proc floorplan::block_roles {bits} {
    set roles {}
    for {set row 0} {$row < $bits} {incr row} {
        foreach {role master column} [row_cells $row $bits] {
            dict set roles $role $master
        }
    }
    return $roles
}

# width in sites of each column that the block uses, that of its widest cell
proc floorplan::spans {bits widths} {
    set spans {}
    for {set row 0} {$row < $bits} {incr row} {
        foreach {role master column} [row_cells $row $bits] {
            if {![dict exists $widths $master]} {
                error "no width known for $master"
            }
            set width [dict get $widths $master]
            if {![dict exists $spans $column] || [dict get $spans $column] < $width} {
                dict set spans $column $width
            }
        }
    }
    return $spans
}

# site of each column and the row's width in sites
proc floorplan::columns {bits widths {row_width ""}} {
    variable columns
    set spans [spans $bits $widths]
    set sites {}
    set next 1
    foreach column $columns {
        if {![dict exists $spans $column]} continue
        dict set sites $column $next
        incr next [expr {[dict get $spans $column] + 1}]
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
        foreach {role master column} [row_cells $row $bits] {
            set site [dict get $sites $column]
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

# net and centre x of each met4 stripe, over the middle of its column's widest cell
proc floorplan::stripe_centres {bits widths} {
    variable site_width
    variable stripes
    lassign [floorplan::columns $bits $widths] sites
    set spans [spans $bits $widths]
    set centres {}
    foreach {net column} $stripes {
        if {![dict exists $sites $column]} continue
        set middle [expr {[dict get $sites $column] + [dict get $spans $column] / 2.0}]
        lappend centres $net [expr {floor($middle) * $site_width}]
    }
    return $centres
}

# Operand and sum pins at their bit's row, DONE above bit 0's, and CLK on a
# free track near mid height, all on the left edge. With the sum pins on the
# right edge the router had not finished the rows after ten iterations
# (Routed rows, section Ports).
proc floorplan::edge_pins {bits} {
    variable row_height
    variable met3_pitch
    variable margin
    set pins {}
    set used {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set a [met3_track [expr {$margin + $bit * $row_height + 1.2}]]
        set b [expr {$a + $met3_pitch}]
        set sum [expr {$b + $met3_pitch}]
        lappend pins "A\[$bit\]" left $a "B\[$bit\]" left $b "S\[$bit\]" left $sum
        lappend used [format %.3f $a] [format %.3f $b] [format %.3f $sum]
    }
    if {[whole $bits]} {
        set done [expr {[met3_track [expr {$margin + 1.2}]] + 3 * $met3_pitch}]
        lappend pins DONE left $done
        lappend used [format %.3f $done]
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
