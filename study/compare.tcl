namespace eval compare {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $compare::root formats liberty.tcl]
foreach part {logic description} {
    source [file join $compare::root char $part.tcl]
}

proc compare::numbers {text} {
    set values {}
    foreach word [split [string map {"\"" " " , " "} $text]] {
        if {$word eq ""} continue
        if {![string is double -strict $word]} {
            error "table value '$word' is not a number"
        }
        lappend values $word
    }
    return $values
}

# delay table of one timing group: index_1 input transition, index_2 load, rows by index_1
proc compare::table_of {group label} {
    set first [numbers [join [::liberty::attribute $group index_1]]]
    set second [numbers [join [::liberty::attribute $group index_2]]]
    set values [numbers [join [::liberty::attribute $group values]]]
    if {[llength $values] != [llength $first] * [llength $second]} {
        error "$label: [llength $values] values for a [llength $first] by [llength $second] table"
    }
    return [list $first $second $values]
}

# timing groups of one arc
proc compare::timings {cell pin related} {
    set found {}
    foreach pin_group [::liberty::groups $cell pin] {
        if {[lindex $pin_group 1] ne $pin} continue
        foreach timing [::liberty::groups $pin_group timing] {
            if {[::liberty::attribute $timing related_pin] eq $related} {
                lappend found $timing
            }
        }
    }
    return $found
}

proc compare::table {cell pin related kind {when ""}} {
    foreach timing [timings $cell $pin $related] {
        if {$when ne "" && [::liberty::attribute $timing when] ne $when} continue
        foreach group [::liberty::groups $timing $kind] {
            return [table_of $group "$kind of $related to $pin"]
        }
    }
    error "no $kind table from $related to $pin"
}

proc compare::bracket {axis value} {
    set count [llength $axis]
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$value lies outside the table's range [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $axis [expr {$index + 1}]]} break
    }
    set low [lindex $axis $index]
    set high [lindex $axis [expr {$index + 1}]]
    return [list $index [expr {($value - $low) / ($high - $low)}]]
}

proc compare::lookup {table slew load} {
    lassign $table first second values
    lassign [bracket $first $slew] row row_share
    lassign [bracket $second $load] column column_share
    set width [llength $second]
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            lappend corners [lindex $values [expr {$r * $width + $c}]]
        }
    }
    lassign $corners v00 v01 v10 v11
    set near [expr {$v00 + ($v01 - $v00) * $column_share}]
    set far [expr {$v10 + ($v11 - $v10) * $column_share}]
    return [expr {$near + ($far - $near) * $row_share}]
}

# the slowest table of an arc over its side states
proc compare::slowest {cell pin related kind slew load} {
    set worst ""
    foreach timing [timings $cell $pin $related] {
        foreach group [::liberty::groups $timing $kind] {
            set delay [lookup [table_of $group "$kind of $related to $pin"] $slew $load]
            if {$worst eq "" || $delay > $worst} {
                set worst $delay
            }
        }
    }
    if {$worst eq ""} {
        error "no $kind table from $related to $pin"
    }
    return $worst
}

# the table of an arc whose when holds in one side state, a dict of pins and values
proc compare::selected {cell pin related kind state slew load} {
    set delays {}
    foreach timing [timings $cell $pin $related] {
        set when [::liberty::attribute $timing when]
        if {$when eq "" || ![::char::evaluate $when $state]} continue
        foreach group [::liberty::groups $timing $kind] {
            lappend delays [lookup [table_of $group "$kind of $related to $pin"] $slew $load]
        }
    }
    if {[llength $delays] != 1} {
        error "[llength $delays] $kind tables from $related to $pin at code [::char::state_code $state]\
            of [join [lreverse [dict keys $state]]], not one"
    }
    lindex $delays 0
}

# side states of a static cell's arc at its lowest and highest code, none for
# a domino cell or an arc without side inputs
proc compare::end_codes {description arc} {
    if {![::char::is_static $description]} {
        return {}
    }
    set states [lmap case [::char::coded_cases $description $arc] {lindex $case 1}]
    if {[llength $states] == 0 || [dict size [lindex $states 0]] == 0} {
        return {}
    }
    lsort -unique [list [lindex $states 0] [lindex $states end]]
}

# cell groups already read, since the kit's Liberty is large; a file that
# changes is read again
proc compare::cell_group {path name} {
    variable groups
    set key [list [file normalize $path] $name]
    if {[file exists $path]} {
        lappend key [file mtime $path] [file size $path]
    }
    if {![info exists groups] || ![dict exists $groups $key]} {
        dict set groups $key [::liberty::read_cell $path $name]
    }
    dict get $groups $key
}

# own and kit delays of every nearest_arc of the described cells, in ns; a
# static cell's arc under a code gives a row at its lowest and highest code
proc compare::rows {descriptions own kit slew load} {
    set rows {}
    foreach description $descriptions {
        set name [dict get $description name]
        set kit_name [dict get $description nearest]
        set own_cell [cell_group $own $name]
        set kit_cell [cell_group $kit $kit_name]
        foreach arc [dict get $description nearest_arcs] {
            dict with arc {
                set kit_delay [slowest $kit_cell $kit_to $kit_from cell_$kit_edge $slew $load]
                set states [end_codes $description $arc]
                if {[llength $states] == 0} {
                    set delays [list "" [slowest $own_cell $to $from cell_$edge $slew $load]]
                } else {
                    set delays [concat {*}[lmap state $states {
                        list $state [selected $own_cell $to $from cell_$edge $state $slew $load]
                    }]]
                }
            }
            foreach {state own_delay} $delays {
                lappend rows [dict create cell $name kit_cell $kit_name arc $arc state $state \
                    own_delay $own_delay kit_delay $kit_delay]
            }
        }
    }
    return $rows
}

proc compare::main {arguments} {
    set options [dict create -slew 0.1 -load 0.005 -cells [file join $compare::root cells] -library domino]
    set rest {}
    foreach {name value} $arguments {
        if {[dict exists $options $name]} {
            dict set options $name $value
        } else {
            lappend rest $name $value
        }
    }
    if {[llength $rest] != 4 || ![dict exists $rest -own] || ![dict exists $rest -kit]} {
        error "usage: compare.tcl -own LIB -kit LIB ?-slew NS? ?-load PF? ?-cells FOLDER? ?-library NAME?"
    }
    set folder [dict get $options -cells]
    set descriptions [lmap name [::char::library_cells $folder [dict get $options -library]] {
        ::char::read_description [file join $folder $name.char.tcl]
    }]
    set rows [rows $descriptions [dict get $rest -own] [dict get $rest -kit] \
        [dict get $options -slew] [dict get $options -load]]

    puts [format "%-20s %-12s %-10s %9s   %-24s %-12s %9s" cell arc edge ps "kit cell" arc ps]
    foreach row $rows {
        set arc [dict get $row arc]
        set state [dict get $row state]
        dict with arc {
            if {$state ne ""} {
                append edge " code [::char::state_code $state]"
            }
            puts [format "%-20s %-12s %-10s %9.1f   %-24s %-12s %9.1f" [dict get $row cell] "$from-$to" $edge \
                [expr {[dict get $row own_delay] * 1000}] [dict get $row kit_cell] "$kit_from-$kit_to" \
                [expr {[dict get $row kit_delay] * 1000}]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
