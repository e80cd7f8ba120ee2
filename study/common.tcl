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
