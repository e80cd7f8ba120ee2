namespace eval ::char {}

# cell descriptions are Tcl files run in a safe interpreter that knows only
# the commands below
proc ::char::read_description {path} {
    if {[catch {::formats::text $path} text]} {
        error "description $text"
    }

    set cell [dict create name "" library "" nearest "" ports {} power {} ground {} clock "" \
        inputs {} outputs {} functions {} legal 1 precharge "" dynamic {} arcs {} file $path]
    set interp [interp create -safe]
    $interp alias cell ::char::Describe_value name
    foreach command {library nearest clock legal precharge} {
        $interp alias $command ::char::Describe_value $command
    }
    foreach command {ports power ground inputs} {
        $interp alias $command ::char::Describe_list $command
    }
    foreach command {output dynamic arc} {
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
    if {[dict get $cell clock] eq ""} {
        error "$name: no clock pin"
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
