namespace eval study {}

# value after a command-line option, or the default when the option is absent
proc study::option {arguments name default} {
    set index [lsearch -exact $arguments $name]
    if {$index < 0} {
        return $default
    }
    if {$index + 1 >= [llength $arguments]} {
        error "$name needs a value"
    }
    lindex $arguments [expr {$index + 1}]
}

# pairs of key and value: the pair of the greatest value, the first on a tie
proc study::greatest {pairs {empty "no results"}} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error $empty
    }
    set best ""
    foreach {key value} $pairs {
        if {![string is double -strict $value]} {
            error "not a number for $key: $value"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# numbers that a deck echoes as "KEYWORD NAME VALUE", each expected name exactly once
proc study::echoed {text keyword names} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^$keyword\\s+(\\S+)\\s*(.*)\$" [string trim $line] -> name value]} continue
        if {[dict exists $found $name]} {
            error "$keyword $name is printed twice"
        }
        if {![string is double -strict $value]} {
            error "garbled $keyword for $name: \"$value\""
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "missing $keyword $name"
        }
    }
    if {[dict size $found] != [llength $names]} {
        error "unexpected ${keyword}s: [dict size $found] for [llength $names] expected"
    }
    return $found
}

# the same from an ngspice log, which must hold no error
proc study::spice_results {text keyword names} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|Timestep too small|simulation\(s\) aborted|no such command|Unable to open|could not find|[Nn]o convergence} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    echoed $text $keyword $names
}
