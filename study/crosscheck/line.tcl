#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study crosscheck crosscheck.tcl]
source [file join $root benches line line.tcl]

namespace eval crosscheck::line {
    variable code 4
    variable tolerance 0.1
}

# timing

proc crosscheck::line::sta_script {library verilog spef top code} {
    set lines [list "read_liberty {$library}" "read_verilog {$verilog}" "link_design $top" "read_spef {$spef}"]
    foreach pin {S0 S1 S2} bit [::line::bits $code] {
        lappend lines "set_case_analysis $bit \[get_ports $pin\]"
    }
    lappend lines "set_input_transition $::line::slew_ns \[get_ports A\]" \
        "set_load [expr {$::line::load_ff / 1000.0}] \[get_ports X\]" \
        report_units \
        "report_checks -unconstrained -rise_from \[get_ports A\] -rise_to \[get_ports X\] -format full -digits 4"
    join $lines \n
}

# arrival of the rising edge at X, ns, from the output of sta_script
proc crosscheck::line::sta_delay {text} {
    foreach line [split $text \n] {
        if {[regexp {^\s*Error\y} $line]} {
            error "sta: [string trim $line]"
        }
    }
    foreach {quantity unit} {time 1ns capacitance 1pF} {
        if {![regexp -line "^\\s*$quantity\\s+(\\S+)\\s*\$" $text -> found]} {
            error "sta printed no $quantity unit"
        }
        if {$found ne $unit} {
            error "sta's $quantity unit is $found, not $unit"
        }
    }
    if {![regexp -line {^Startpoint: A\y} $text] || ![regexp -line {^Endpoint: X\y} $text]} {
        error "sta reports no path from A to X"
    }
    if {![regexp -line {\^ X \(out\)\s*$} $text]} {
        error "sta's path does not end on a rising X"
    }
    set arrivals [regexp -all -inline -line {^\s*(\S+)\s+data arrival time\s*$} $text]
    if {[llength $arrivals] != 2} {
        error "sta reports [expr {[llength $arrivals] / 2}] data arrival times, not one"
    }
    set arrival [lindex $arrivals 1]
    if {![string is double -strict $arrival] || $arrival <= 0} {
        error "sta's data arrival time \"$arrival\" is no positive number"
    }
    return $arrival
}

proc crosscheck::line::run_sta {script folder} {
    array unset ::auto_execs sta
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    file mkdir $folder
    set path [file join $folder sta.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $path 2>@1} text]} {
        error "sta on $path: [lindex [split $text \n] 0]"
    }
    set channel [open [file join $folder sta.log] w]
    puts $channel $text
    close $channel
    return $text
}

# judging

# OpenSTA's delay over ngspice's, which must lie within tolerance of 1
proc crosscheck::line::ratio {sta spice} {
    foreach value [list $sta $spice] {
        if {![string is double -strict $value] || $value <= 0} {
            error "not a positive delay: \"$value\""
        }
    }
    expr {$sta / $spice}
}

proc crosscheck::line::verdict {ratio tolerance} {
    if {[crosscheck::agree $ratio 1.0 $tolerance]} {
        return ""
    }
    format "OpenSTA and ngspice differ by %.1f%%, more than %g%%" [expr {($ratio - 1) * 100}] [expr {$tolerance * 100}]
}

# command

proc crosscheck::line::main {arguments} {
    variable code
    variable tolerance
    set root $crosscheck::root
    set corner_name [crosscheck::option $arguments -corner tt_027C_1v80]
    set library [crosscheck::option $arguments -lib [file join $root lib delayline_$corner_name.lib]]
    set verilog [crosscheck::option $arguments -verilog [file join $root build delayline scarp_delayline.v]]
    set spef [crosscheck::option $arguments -spef [file join $root build delayline scarp_delayline.spef]]
    set netlist [crosscheck::option $arguments -netlist [file join $root build extracted scarp_delayline.spice]]
    set work [file normalize [crosscheck::option $arguments -work [file join $root build crosscheck line]]]
    set code [crosscheck::option $arguments -code $code]

    foreach path [list $library $verilog $spef $netlist] {
        if {![file readable $path]} {
            error "$path: no such file"
        }
    }
    if {[crosscheck::library_corner $library] ne $corner_name} {
        error "$library is characterised at [crosscheck::library_corner $library], not $corner_name"
    }
    set corner [::line::corner $corner_name]
    set top [lindex [::line::block $netlist] 0]

    set text [run_sta [sta_script [file normalize $library] [file normalize $verilog] [file normalize $spef] $top $code] [file join $work sta]]
    set sta [sta_delay $text]
    set header [::line::header_file $corner $work]
    set delays [::line::measure $header [file normalize $netlist] [dict get $corner vdd] [list $code] [file join $work ngspice]]
    set spice [expr {[dict get $delays $code rise] / 1000.0}]
    set ratio [ratio $sta $spice]

    puts "rising delay from A to X of $top at code $code, $corner_name, slew $::line::slew_ns ns, load $::line::load_ff fF"
    puts [format "OpenSTA %.4f ns (%s, %s), ngspice %.4f ns (%s), ratio %.4f" \
        $sta [file tail $library] [file tail $spef] $spice [file tail $netlist] $ratio]
    verdict $ratio $tolerance
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crosscheck::finish line {crosscheck::line::main $argv}
}
