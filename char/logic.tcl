namespace eval ::char {}

# boolean expressions in Liberty syntax with explicit operators: ! & | ^ ( )
proc ::char::expression_names {expression} {
    regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression
}

proc ::char::check_expression {expression signals what} {
    if {![regexp {^[A-Za-z0-9_!&|^()\s]*$} $expression] || [string trim $expression] eq ""} {
        error "$what: expression \"$expression\" is not of the form ! & | ^ ( ) over pin names"
    }
    foreach name [expression_names $expression] {
        if {[string is integer $name]} continue
        if {$name ni $signals} {
            error "$what: expression names $name, which is no input"
        }
    }
    if {[catch {evaluate $expression [join [lmap signal $signals {list $signal 0}]]} message]} {
        error "$what: expression \"$expression\" can't be read: $message"
    }
}

# values is a flat dict of pin values
proc ::char::evaluate {expression values} {
    set tcl ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $expression] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $values $token]} {
                    error "no value for $token"
                }
                append tcl [dict get $values $token]
            }
            {^&$} {append tcl " && "}
            {^\|$} {append tcl " || "}
            default {append tcl " $token "}
        }
    }
    expr {[expr $tcl] ? 1 : 0}
}

# every assignment of the signals, in binary order of the list
proc ::char::assignments {signals} {
    set count [llength $signals]
    set all {}
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set values {}
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend values [lindex $signals $bit] [expr {($number >> ($count - 1 - $bit)) & 1}]
        }
        lappend all $values
    }
    return $all
}

proc ::char::legal_states {cell} {
    set signals [concat [dict get $cell inputs] [dict get $cell clock]]
    lmap values [assignments $signals] {
        if {![evaluate [dict get $cell legal] $values]} continue
        set values
    }
}

# the input edges and side states under which the output rises: for the
# clock its rising edge, for a data input either edge while the clock is high
# (always, in a static cell)
proc ::char::arc_cases {cell arc} {
    set from [dict get $arc from]
    set to [dict get $arc to]
    set clock [dict get $cell clock]
    set function [dict get $cell functions $to]
    set legal [dict get $cell legal]
    set cases {}
    foreach edge {rise fall} {
        if {$from eq $clock && $edge eq "fall"} continue
        set before [expr {$edge eq "rise" ? 0 : 1}]
        foreach values [legal_states $cell] {
            if {[dict get $values $from] != $before} continue
            if {$clock ne "" && $from ne $clock && [dict get $values $clock] != 1} continue
            set after [dict replace $values $from [expr {1 - $before}]]
            if {![evaluate $legal $after]} continue
            if {[evaluate $function $values] == 0 && [evaluate $function $after] == 1} {
                lappend cases [list $edge [dict remove $values $from $clock]]
            }
        }
    }
    return $cases
}

# timing sense from the input edges that raise the output
proc ::char::arc_sense {cases} {
    set edges [lsort -unique [lmap case $cases {lindex $case 0}]]
    switch -- $edges {
        rise {return positive_unate}
        fall {return negative_unate}
        {fall rise} {return non_unate}
    }
    error "no input edge raises the output"
}

proc ::char::is_static {cell} {
    expr {[dict get $cell clock] eq ""}
}

# side state as a code, the last pin of the state the most significant, as
# in S0 S1 S2
proc ::char::state_code {state} {
    set code 0
    set bit 0
    foreach {pin value} $state {
        incr code [expr {$value << $bit}]
        incr bit
    }
    return $code
}

# the cases of an arc in order of their side state's code
proc ::char::coded_cases {cell arc} {
    lsort -command [list apply {{first second} {
        expr {[::char::state_code [lindex $first 1]] - [::char::state_code [lindex $second 1]]}
    }}] [arc_cases $cell $arc]
}
