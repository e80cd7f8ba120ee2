#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study crosscheck crosscheck.tcl]

namespace eval crosscheck::pulse {
    variable factors {0.9 1.1}
}

proc crosscheck::pulse::main {arguments} {
    variable factors
    set root $crosscheck::root
    set name [crosscheck::option $arguments -cell scarp__carry_1]
    set corner_name [crosscheck::option $arguments -corner tt_027C_1v80]
    set library [crosscheck::option $arguments -lib [file join $root lib domino_$corner_name.lib]]
    set netlist [crosscheck::option $arguments -netlist [file join $root build extracted $name.spice]]
    set work [crosscheck::option $arguments -work [file join $root build crosscheck pulse]]

    set cell [::char::read_description [file join $root cells $name.char.tcl]]
    set corner [crosscheck::corner $corner_name]
    set vdd [dict get $corner vdd]
    set clock [dict get $cell clock]
    set template [::formats::text [file join $root study crosscheck pulse.sp]]
    crosscheck::check_ports $template $netlist $cell
    set clock_file [crosscheck::option $arguments -clock \
        [file join $root build char $corner_name $name.$clock.tcl]]
    set results [::char::read_results_file $clock_file]
    foreach {key value} [list cell $name corner $corner_name group $clock] {
        if {![dict exists $results $key] || [dict get $results $key] ne $value} {
            error "$clock_file: not the $key $value results"
        }
    }

    if {[crosscheck::library_corner $library] ne $corner_name} {
        error "$library is characterised at [crosscheck::library_corner $library], not $corner_name"
    }
    set width [crosscheck::pin_attribute $library $name $clock min_pulse_width_high]
    lassign $::char::pulse_point i j
    set ramp [::char::ramp_time [lindex $::char::slews $i]]
    set load [lindex $::char::loads $j]
    set start $::char::precharge_time
    puts "$clock high pulses of $name at $corner_name, min_pulse_width_high $width ns from [file tail $library]"
    puts [format "ramp %.6g ns (slew index %d), load %g pF (index %d), works from %.4f V" \
        $ramp $i $load $j [expr {(1 - $::char::settled) * $vdd}]]
    puts [format "%-6s %-24s %-6s %-9s %-9s %-6s %s" output state factor "width ns" "level V" VDD verdict]

    set outputs {}
    foreach output [dict get $cell outputs] {
        if {![::char::has_clock_arc $cell $output]} continue
        set state [::char::slowest_state [dict get $results points] $output $i $j rise_delay]
        set levels {}
        foreach factor $factors {
            set pulse [expr {$factor * $width}]
            if {$pulse < $ramp} {
                error "a pulse of $pulse ns is shorter than its ramp"
            }
            set end [expr {$start + $pulse + $ramp + $::char::reset_time}]
            set values [dict create \
                MODELS [join [::char::model_lines $corner] \n] TEMP [dict get $corner temp] \
                NETLIST [file normalize $netlist] VDD $vdd OUTPUT $output LOAD $load \
                START $start RAMP [format %.6g $ramp] FLAT [format %.6g [expr {$pulse - $ramp}]] \
                END [format %.6g $end]]
            foreach pin [dict get $cell inputs] {
                dict set values $pin [dict get $state $pin]
            }
            set folder [file join $work [string tolower $output]_$factor]
            lassign [crosscheck::run [crosscheck::fill $template $values] $folder] text seconds
            set level [dict get [crosscheck::figures $text level] level]
            lappend levels $level
            puts [format "%-6s %-24s %-6s %-9.4f %-9.4f %-6.4f %s (%.1f s)" $output \
                [join [lmap {pin value} $state {string cat $pin=$value}] ,] $factor $pulse $level \
                [expr {$level / $vdd}] [expr {[crosscheck::pulse_works $level $vdd] ? "works" : "fails"}] $seconds]
        }
        dict set outputs $output $levels
    }
    crosscheck::pulse_verdict $outputs $vdd
}

crosscheck::finish pulse {crosscheck::pulse::main $argv}
