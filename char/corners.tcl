namespace eval ::char {}

# the [[corner]] tables of a limits file
proc ::char::read_corners {path} {
    set document [::toml::read $path]
    if {![dict exists $document corner] || [llength [dict get $document corner]] == 0} {
        error "corners: $path holds no \[\[corner\]\]"
    }
    lmap corner [dict get $document corner] {Check_corner $corner $path}
}

proc ::char::Check_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path: a corner lacks $key"
        }
    }
    set name [dict get $corner name]
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corners: $path: $name has $key [dict get $corner $key], which is no number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corners: $path: $name has process [dict get $corner process]"
    }
    foreach part {res cap} {
        if {![dict exists $corner $part]} {dict set corner $part typ}
        if {[dict get $corner $part] ni {typ low high}} {
            error "corners: $path: $name has $part [dict get $corner $part]"
        }
    }
    if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
        error "corners: $path: $name moves res and cap apart"
    }
    return $corner
}

proc ::char::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {return $corner}
    }
    error "corners: no corner $name"
}
