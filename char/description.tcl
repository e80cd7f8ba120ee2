namespace eval ::char {}

# cell descriptions are Tcl files run in a safe interpreter that knows only
# the commands below
proc ::char::read_description {path} {
    if {[catch {::formats::text $path} text]} {
        error "description $text"
    }

    set cell [dict create name "" library "" summary "" nearest "" nearest_count 1 nearest_arcs {} ports {} \
        power {} ground {} clock "" inputs {} outputs {} functions {} legal 1 precharge "" \
        dynamic {} arcs {} file $path]
    set interp [interp create -safe]
    $interp alias cell ::char::Describe_value name
    foreach command {library summary clock legal precharge} {
        $interp alias $command ::char::Describe_value $command
    }
    foreach command {ports power ground inputs} {
        $interp alias $command ::char::Describe_list $command
    }
    foreach command {nearest nearest_arc output dynamic arc} {
        $interp alias $command ::char::Describe_$command
    }
    set ::char::described $cell
    set failed [catch {$interp eval $text} message]
    interp delete $interp
    set cell $::char::described
    unset ::char::described
    if {$failed} {
        error "description $path: $message"
    }
    check_description $cell
    return $cell
}

proc ::char::Describe_value {key value} {
    dict set ::char::described $key $value
}

proc ::char::Describe_list {key args} {
    dict set ::char::described $key $args
}

# a cell that stands for more than one kit cell gives their count
proc ::char::Describe_nearest {name {count 1}} {
    dict set ::char::described nearest $name
    dict set ::char::described nearest_count $count
}

# own arc FROM to TO with the output's EDGE, set beside the kit cell's arc
proc ::char::Describe_nearest_arc {from to edge kit_from kit_to kit_edge} {
    dict lappend ::char::described nearest_arcs [dict create from $from to $to edge $edge \
        kit_from $kit_from kit_to $kit_to kit_edge $kit_edge]
}

proc ::char::Describe_output {name function} {
    dict lappend ::char::described outputs $name
    dict set ::char::described functions $name $function
}

proc ::char::Describe_dynamic {node output} {
    dict set ::char::described dynamic $node $output
}

proc ::char::Describe_arc {from to} {
    dict lappend ::char::described arcs [dict create from $from to $to]
}

proc ::char::check_description {cell} {
    set name [dict get $cell name]
    if {$name eq ""} {
        error "description [dict get $cell file]: no cell name"
    }
    foreach key {library nearest} {
        if {[dict get $cell $key] eq ""} {
            error "$name: no $key"
        }
    }
    if {[string first \n [dict get $cell summary]] >= 0} {
        error "$name: the summary runs over more than one line"
    }
    set count [dict get $cell nearest_count]
    if {![string is integer -strict $count] || $count < 1} {
        error "$name: nearest count \"$count\" is no whole number above 0"
    }
    set signals [concat [dict get $cell inputs] [dict get $cell clock]]
    set known [concat $signals [dict get $cell outputs] [dict get $cell power] [dict get $cell ground]]
    foreach port [dict get $cell ports] {
        if {$port ni $known} {
            error "$name: port $port is neither signal nor supply"
        }
    }
    foreach pin $known {
        if {$pin ni [dict get $cell ports]} {
            error "$name: $pin is not among the ports"
        }
    }
    # a cell without a clock is static
    if {[dict get $cell clock] eq ""} {
        if {[dict size [dict get $cell dynamic]] > 0 || [dict get $cell precharge] ne ""} {
            error "$name: dynamic nodes or a precharge need a clock pin"
        }
    }
    if {[llength [dict get $cell outputs]] == 0} {
        error "$name: no output"
    }
    foreach output [dict get $cell outputs] {
        check_expression [dict get $cell functions $output] $signals "$name $output"
    }
    check_expression [dict get $cell legal] $signals "$name legal"
    dict for {node output} [dict get $cell dynamic] {
        if {$output ni [dict get $cell outputs]} {
            error "$name: dynamic node $node drives $output, which is no output"
        }
    }
    foreach arc [dict get $cell arcs] {
        dict with arc {
            if {$from ni $signals || $to ni [dict get $cell outputs]} {
                error "$name: arc $from $to names no input and output of the cell"
            }
        }
        if {[llength [arc_cases $cell $arc]] == 0} {
            error "$name: arc [dict get $arc from] [dict get $arc to] has no side state that raises the output"
        }
    }
    set described [lmap arc [dict get $cell arcs] {list [dict get $arc from] [dict get $arc to]}]
    if {[dict get $cell clock] ne ""} {
        foreach output [dict get $cell outputs] {
            lappend described [list [dict get $cell clock] $output]
        }
    }
    set compared {}
    foreach arc [dict get $cell nearest_arcs] {
        set own [list [dict get $arc from] [dict get $arc to]]
        if {$own ni $described} {
            error "$name: nearest_arc [join $own] names no arc of the cell"
        }
        foreach key {edge kit_edge} {
            if {[dict get $arc $key] ni {rise fall}} {
                error "$name: nearest_arc [join $own] has edge \"[dict get $arc $key]\", neither rise nor fall"
            }
        }
        lappend own [dict get $arc edge]
        if {$own in $compared} {
            error "$name: nearest_arc [join $own] is given twice"
        }
        lappend compared $own
    }
}

# libraries named by the descriptions in a folder
proc ::char::libraries {folder} {
    set libraries [lmap path [glob -nocomplain -directory $folder *.char.tcl] {
        dict get [read_description $path] library
    }]
    if {[llength $libraries] == 0} {
        error "no description in $folder"
    }
    lsort -unique $libraries
}

# described cells of one library, by name, from the descriptions in a folder
proc ::char::library_cells {folder library} {
    set cells {}
    foreach path [lsort [glob -nocomplain -directory $folder *.char.tcl]] {
        set cell [read_description $path]
        if {[dict get $cell library] ne $library} continue
        if {[file tail $path] ne "[dict get $cell name].char.tcl"} {
            error "description $path: describes [dict get $cell name]"
        }
        lappend cells [dict get $cell name]
    }
    if {[llength $cells] == 0} {
        error "no description in $folder names library $library"
    }
    return $cells
}
