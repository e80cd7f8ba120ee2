namespace eval ::char {}

# cell descriptions are Tcl files run in a safe interpreter that knows only
# the commands below
proc ::char::read_description {path} {
    if {![file readable $path]} {
        error "description $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set cell [dict create name "" ports {} power {} ground {} clock "" inputs {} \
        outputs {} functions {} legal 1 precharge "" arcs {} file $path]
    set interp [interp create -safe]
    foreach command {cell ports power ground clock inputs legal precharge output arc} {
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

proc ::char::Describe_cell {name} {
    dict set ::char::described name $name
}

proc ::char::Describe_ports {args} {
    dict set ::char::described ports $args
}

proc ::char::Describe_power {args} {
    dict set ::char::described power $args
}

proc ::char::Describe_ground {args} {
    dict set ::char::described ground $args
}

proc ::char::Describe_clock {name} {
    dict set ::char::described clock $name
}

proc ::char::Describe_inputs {args} {
    dict set ::char::described inputs $args
}

proc ::char::Describe_legal {expression} {
    dict set ::char::described legal $expression
}

proc ::char::Describe_precharge {expression} {
    dict set ::char::described precharge $expression
}

proc ::char::Describe_output {name function} {
    dict lappend ::char::described outputs $name
    dict set ::char::described functions $name $function
}

proc ::char::Describe_arc {from to} {
    dict lappend ::char::described arcs [dict create from $from to $to]
}

proc ::char::check_description {cell} {
    set name [dict get $cell name]
    if {$name eq ""} {
        error "description [dict get $cell file]: no cell name"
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
