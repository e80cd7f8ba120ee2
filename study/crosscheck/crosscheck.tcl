namespace eval crosscheck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable limits signoff/domino.limits.toml
}

foreach part {formats/cdl.tcl formats/toml.tcl formats/liberty.tcl char/settings.tcl char/logic.tcl
    char/description.tcl char/corners.tcl char/models.tcl char/simulate.tcl study/common.tcl} {
    source [file join $crosscheck::root $part]
}

# decks

# every @NAME@ of a template filled in, and none left over or unused
proc crosscheck::fill {template values} {
    set map {}
    dict for {name value} $values {
        if {[string first @$name@ $template] < 0} {
            error "the template has no @$name@"
        }
        lappend map @$name@ $value
    }
    set deck [string map $map $template]
    if {[regexp {@[A-Z0-9_]+@} $deck left]} {
        error "the template's $left is not filled in"
    }
    return $deck
}

# the ports of the template's instance of a cell, as the deck connects them
proc crosscheck::deck_ports {template cell} {
    foreach line [split $template \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $cell} {
            return [lrange $words 1 end-1]
        }
    }
    error "the template has no instance of $cell"
}

# the netlist, the description and the deck must agree on the cell's ports
proc crosscheck::check_ports {template netlist cell} {
    set name [dict get $cell name]
    set ports [::cdl::ports [::cdl::read $netlist] $name $netlist]
    if {$ports ne [dict get $cell ports]} {
        error "$netlist: ports of $name {$ports} differ from the description's {[dict get $cell ports]}"
    }
    set connected [deck_ports $template $name]
    if {[string tolower $ports] ne [string tolower $connected]} {
        error "the deck connects {$connected} to the ports {$ports} of $name"
    }
}

# levels of the pins that the deck holds constant, as shares of VDD
proc crosscheck::deck_levels {template pins} {
    set levels {}
    foreach pin $pins {
        set found {}
        foreach line [split $template \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 4 && [string match -nocase v* [lindex $words 0]]
                    && [string equal -nocase [lindex $words 1] $pin] && [lindex $words 2] eq "0"} {
                lappend found [lindex $words 3]
            }
        }
        if {[llength $found] != 1} {
            error "the deck has [llength $found] sources on $pin, not one"
        }
        set value [lindex $found 0]
        if {$value eq "0"} {
            dict set levels $pin 0
        } elseif {$value eq "{vdd}"} {
            dict set levels $pin 1
        } elseif {[regexp {^\{([0-9.]+)\*vdd\}$} $value -> share] && [string is double -strict $share]} {
            dict set levels $pin $share
        } else {
            error "can't read the level $value of $pin"
        }
    }
    return $levels
}

proc crosscheck::corner {name} {
    variable root
    variable limits
    ::char::find_corner [::char::read_corners [file join $root $limits]] $name
}

# the netlist with every hvt device at twice its multiplier
proc crosscheck::double_keepers {text} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*\ssky130_fd_pr__pfet_01v8_hvt\s} $line]} {
            if {[regexp -nocase {\sm(ult)?=} $line]} {
                error "keeper line already has a multiplier: $line"
            }
            append line " m=2"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "the netlist has no pfet_01v8_hvt keeper"
    }
    join $lines \n
}

# running

proc crosscheck::run {deck folder} {
    array unset ::auto_execs ngspice
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set ::env(OMP_NUM_THREADS) 1
    set started [clock milliseconds]
    set text [::char::run_ngspice $deck $folder]
    list $text [expr {([clock milliseconds] - $started) / 1000.0}]
}

# figure lines that a deck echoes, each name once and a number
proc crosscheck::figures {text names} {
    study::spice_results $text figure $names
}

# judging

proc crosscheck::agree {first second tolerance} {
    foreach value [list $first $second $tolerance] {
        if {![string is double -strict $value]} {
            error "not a number: \"$value\""
        }
    }
    expr {abs($first - $second) <= $tolerance + 1e-12}
}

# the characteriser's criterion for a high pulse: the output reaches (1 - settled) VDD
proc crosscheck::pulse_works {level vdd} {
    foreach value [list $level $vdd] {
        if {![string is double -strict $value]} {
            error "not a number: \"$value\""
        }
    }
    expr {$level >= (1 - $::char::settled) * $vdd}
}

# The width belongs to the clock pin, so a pulse fails the cell when any output misses its level.
# levels: output, then its levels on the shorter and the longer pulse. Returns why the check
# fails, empty when the shorter pulse fails the cell and the longer one works for every output.
proc crosscheck::pulse_verdict {levels vdd} {
    if {[dict size $levels] == 0} {
        error "no pulse levels"
    }
    set reasons {}
    set short_fails 0
    dict for {output pair} $levels {
        if {[llength $pair] != 2} {
            error "$output: needs a shorter and a longer level, got \"$pair\""
        }
        lassign $pair short long
        if {![pulse_works $short $vdd]} {
            set short_fails 1
        }
        if {![pulse_works $long $vdd]} {
            lappend reasons [format "%s reaches only %.4f VDD on the longer pulse" $output [expr {$long / $vdd}]]
        }
    }
    if {!$short_fails} {
        set shares [lmap {output pair} $levels {format "%s %.4f" $output [expr {[lindex $pair 0] / $vdd}]}]
        set reasons [linsert $reasons 0 "every output works on the shorter pulse ([join $shares {, }] VDD)"]
    }
    join $reasons ", "
}

interp alias {} crosscheck::pin_attribute {} ::liberty::pin_number

# the corner that a Liberty file was characterised at
proc crosscheck::library_corner {path} {
    set text [::formats::text $path]
    if {![regexp -line {^\s*default_operating_conditions\s*:\s*"?([^";\s]+)"?\s*;} $text -> corner]} {
        error "$path: no default_operating_conditions"
    }
    return $corner
}

proc crosscheck::same_state {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {pin value} $first {
        if {![dict exists $second $pin] || [dict get $second $pin] != $value} {
            return 0
        }
    }
    return 1
}

# the study's level for one node and state, as a share of VDD
proc crosscheck::study_level {results keys node state vdd} {
    set found {}
    foreach {key info} $keys {
        if {[dict get $info node] ne $node || ![same_state [dict get $info state] $state]} continue
        if {![dict exists $results $key]} {
            error "the study printed no $key"
        }
        lappend found [dict get $results $key]
    }
    if {[llength $found] != 1} {
        error "the study's bench has [llength $found] copies of $node in that state, not one"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "the study's level is \"$value\", no number"
    }
    expr {$value / $vdd}
}

interp alias {} crosscheck::option {} study::option

# last line of a runner, and its exit status
proc crosscheck::finish {name script} {
    set code [catch {uplevel 1 $script} reason]
    if {$code == 0 || $code == 2} {
        if {$reason eq ""} {
            puts "crosscheck $name: pass"
            return
        }
    }
    puts "crosscheck $name: FAIL ($reason)"
    exit 1
}
