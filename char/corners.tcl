namespace eval ::char {}

# the [[corner]] tables of a limits file; other tables are passed over
proc ::char::read_corners {path} {
    if {![file readable $path]} {
        error "corners: $path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set inside 0
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> table]} {
            if {$inside} {lappend corners [Finish_corner $current $path]}
            set inside [expr {$table eq "corner"}]
            set current {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "corners: $path:$number: can't read \"$line\""
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "corners: $path:$number: $key = $value is neither number nor string"
        }
        dict set current $key $value
    }
    if {$inside} {lappend corners [Finish_corner $current $path]}
    if {[llength $corners] == 0} {
        error "corners: $path holds no \[\[corner\]\]"
    }
    return $corners
}

proc ::char::Finish_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path: a corner lacks $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corners: $path: [dict get $corner name] has process [dict get $corner process]"
    }
    foreach part {res cap} {
        if {![dict exists $corner $part]} {dict set corner $part typ}
        if {[dict get $corner $part] ni {typ low high}} {
            error "corners: $path: [dict get $corner name] has $part [dict get $corner $part]"
        }
    }
    if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
        error "corners: $path: [dict get $corner name] moves res and cap apart"
    }
    return $corner
}

proc ::char::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "corners: no corner $name"
}
