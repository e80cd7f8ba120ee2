namespace eval ::char {}

# what every simulated point must show before its values are used
proc ::char::check_results {cell corner results} {
    variable settled
    set vdd [dict get $corner vdd]
    set low [expr {$settled * $vdd}]
    set high [expr {(1 - $settled) * $vdd}]
    set name [dict get $cell name]
    foreach point $results {
        set values [dict get $point values]
        set where "$name [dict get $corner name] [Describe_point $point]"
        switch -- [dict get $point kind] {
            clock - data {
                if {[dict get $values pre] >= $low} {
                    error "$where: [dict get $point output] reached [dict get $values pre] V before its edge"
                }
                if {[dict get $values top] < $high} {
                    error "$where: [dict get $point output] rose only to [dict get $values top] V"
                }
                foreach field {rise_delay rise_slew} {
                    if {[dict get $values $field] <= 0} {
                        error "$where: $field [dict get $values $field] is not positive"
                    }
                }
            }
        }
        if {[dict get $point kind] eq "combinational"} {
            Check_edges $where $point $low $high
        }
        if {[dict get $point kind] eq "clock"} {
            if {[dict get $values bottom] >= $low} {
                error "$where: [dict get $point output] fell only to [dict get $values bottom] V"
            }
            foreach field {fall_delay fall_slew} {
                if {[dict get $values $field] <= 0} {
                    error "$where: $field [dict get $values $field] is not positive"
                }
            }
        }
        if {[dict get $point kind] eq "leakage" && [dict get $values leakage] <= 0} {
            error "$where: leakage [dict get $values leakage] W is not positive"
        }
    }
    return $results
}

# both output edges of a static arc, each settled before the leakage at the
# end of its window is taken
proc ::char::Check_edges {where point low high} {
    set values [dict get $point values]
    set output [dict get $point output]
    if {[dict get $values pre] >= $low} {
        error "$where: $output reached [dict get $values pre] V before its edge"
    }
    if {[dict get $values top] < $high} {
        error "$where: $output was only at [dict get $values top] V when the rise window's leakage was taken, so the window is too short"
    }
    if {[dict get $values bottom] >= $low} {
        error "$where: $output was still at [dict get $values bottom] V when the fall window's leakage was taken, so the window is too short"
    }
    foreach field {rise_delay rise_slew fall_delay fall_slew} {
        if {[dict get $values $field] <= 0} {
            error "$where: $field [dict get $values $field] is not positive"
        }
    }
}

proc ::char::Describe_point {point} {
    set words [list [dict get $point kind]]
    foreach key {pin output phase width slew load} {
        if {[dict exists $point $key]} {lappend words $key [dict get $point $key]}
    }
    if {[dict exists $point state]} {lappend words state [dict get $point state]}
    join $words
}
