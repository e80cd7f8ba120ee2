source [file join [file dirname [file normalize [info script]]] common.tcl]

proc point {state delay} {
    dict create output X slew 0 load 0 state $state values [list rise_delay $delay]
}

test slowest-second {the greater delay wins when it comes second} -body {
    set chosen [::char::slowest_by_point [list [point {A 0} 1e-10] [point {A 1} 2e-10]] X rise_delay]
    dict get $chosen {0 0} state
} -result {A 1}

test slowest-first {the greater delay wins when it comes first} -body {
    set chosen [::char::slowest_by_point [list [point {A 1} 2e-10] [point {A 0} 1e-10]] X rise_delay]
    dict get $chosen {0 0} state
} -result {A 1}

test slowest-state-orders {the side state for pulses is the slowest, in either order} -body {
    list [::char::slowest_state [list [point {A 0} 1e-10] [point {A 1} 3e-10]] X 0 0 rise_delay] \
        [::char::slowest_state [list [point {A 1} 3e-10] [point {A 0} 1e-10]] X 0 0 rise_delay]
} -result {{A 1} {A 1}}

test slowest-state-none {no point at the grid point fails} -body {
    ::char::slowest_state [list [point {A 0} 1e-10]] X 1 1 rise_delay
} -returnCodes error -match glob -result {no rise_delay of X*}

proc pulse {width level} {
    dict create output X phase high width $width values [list level $level]
}

test least-width-order {the least working width, from widths in either order} -body {
    set rising [list [pulse 0.1 1.0] [pulse 0.12 1.7] [pulse 0.144 1.8]]
    list [::char::least_width $rising X high 1.62] [::char::least_width [lreverse $rising] X high 1.62]
} -result {0.12 0.12}

test least-width-limit {a level just short of the limit does not work} -body {
    ::char::least_width [list [pulse 0.1 1.0] [pulse 0.12 1.6199] [pulse 0.144 1.8]] X high 1.62
} -result 0.144

test least-width-gap {a failing width above a working one moves the least up} -body {
    ::char::least_width [list [pulse 0.1 1.7] [pulse 0.12 1.0] [pulse 0.144 1.8] [pulse 0.05 0.2]] X high 1.62
} -result 0.144

test least-width-unbracketed {a shortest candidate that works fails} -body {
    ::char::least_width [list [pulse 0.1 1.7] [pulse 0.12 1.8]] X high 1.62
} -returnCodes error -match glob -result {*not bracketed}

test least-width-none {no working width fails} -body {
    ::char::least_width [list [pulse 0.1 0.2] [pulse 0.12 0.3]] X high 1.62
} -returnCodes error -match glob -result {*no candidate high pulse works}

test least-width-low {a low pulse works at or under its limit} -body {
    set falling [list [dict create output X phase low width 0.1 values {level 0.5}] \
        [dict create output X phase low width 0.12 values {level 0.16}]]
    ::char::least_width $falling X low 0.16
} -result 0.12

finish
