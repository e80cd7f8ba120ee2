#!/usr/bin/env tclsh

namespace eval line {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable limits signoff/delayline.limits.toml
    variable ports {A S0 S1 S2 VGND VPWR X}
    variable codes {0 1 2 3 4 5 6 7}

    # A rises at start_ns and falls window_ns later, and the run ends window_ns
    # after the fall. The window is fixed, so X must be within margin of its
    # rail (a share of VDD) at the end of each half, and a slower line fails.
    variable start_ns 1.0
    variable window_ns 25.0
    variable margin 0.02
    variable step_ps 10

    # slew from 20 to 80%, on a straight ramp
    variable slew_ns 0.1
    variable ramp_ns [expr {$slew_ns / 0.6}]

    # X drives a clock-buffer input, the peer's strobe
    variable load_ff 5
}

foreach part {formats/cdl.tcl formats/toml.tcl char/corners.tcl char/models.tcl char/simulate.tcl study/common.tcl} {
    source [file join $line::root $part]
}

# block

# the top subcircuit of a netlist, which no other instantiates, and its ports in order
proc line::block {path} {
    variable ports
    set netlist [::cdl::read $path]
    set inner {}
    dict for {name subckt} $netlist {
        dict for {device info} [dict get $subckt devices] {
            lappend inner [dict get $info model]
        }
    }
    set tops [lmap name [dict keys $netlist] {
        if {$name in $inner} continue
        set name
    }]
    if {[llength $tops] != 1} {
        error "$path: [llength $tops] top subcircuits ([join $tops {, }]), not one"
    }
    set top [lindex $tops 0]
    set order [dict get $netlist $top ports]
    if {[lsort $order] ne [lsort $ports]} {
        error "$path: $top has the ports {$order}, not {$ports}"
    }
    list $top $order
}

# levels of S0, S1 and S2 for a code
proc line::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "code \"$code\" is not 0 to 7"
    }
    lmap bit {0 1 2} {expr {($code >> $bit) & 1}}
}

proc line::node {port} {
    string map {vgnd 0} [string tolower $port]
}

# deck

# a corner of the delay line's limits, and its models and temperature, for runs outside signoff
proc line::corner {name} {
    variable root
    variable limits
    ::char::find_corner [::char::read_corners [file join $root $limits]] $name
}

proc line::header_file {corner folder} {
    file mkdir $folder
    set path [file join $folder header.spice]
    set channel [open $path w]
    puts $channel [join [list "* [dict get $corner name]" {*}[::char::model_lines $corner] ".temp [dict get $corner temp]"] \n]
    close $channel
    return $path
}

# one transient for each code, after the code is set by alter. Returns the
# deck and its points, as ::char::read_log takes them.
proc line::deck {title header netlist top order vdd codes} {
    variable start_ns
    variable window_ns
    variable ramp_ns
    variable step_ps
    variable load_ff
    set half [format %.6g [expr {0.5 * $vdd}]]
    set fall [expr {$start_ns + $window_ns}]
    set stop [expr {$fall + $window_ns}]
    set lines [list "* $title" ".include \"$header\"" ".include \"$netlist\""]
    lappend lines "vvpwr vpwr 0 $vdd"
    foreach pin {S0 S1 S2} {
        lappend lines "v[node $pin] [node $pin] 0 0"
    }
    lappend lines "va a 0 pwl([::char::ns 0] 0 [::char::ns $start_ns] 0 [::char::ns [expr {$start_ns + $ramp_ns}]] $vdd\
        [::char::ns $fall] $vdd [::char::ns [expr {$fall + $ramp_ns}]] 0 [::char::ns $stop] 0)"
    lappend lines "xline [lmap port $order {node $port}] $top"
    lappend lines "cload x 0 ${load_ff}f"

    lappend lines .control
    set points {}
    set index 0
    foreach code $codes {
        foreach pin {S0 S1 S2} bit [bits $code] {
            lappend lines "alter v[node $pin] = [expr {$bit ? $vdd : 0}]"
        }
        lappend lines "tran 1p [::char::ns $stop] 0 ${step_ps}p" \
            "meas tran rise$code trig v(a) val=$half rise=1 targ v(x) val=$half rise=1" \
            "meas tran fall$code trig v(a) val=$half fall=1 targ v(x) val=$half fall=1" \
            "meas tran start$code find v(x) at=[::char::ns $start_ns]" \
            "meas tran high$code find v(x) at=[::char::ns $fall]" \
            "meas tran low$code find v(x) at=[::char::ns $stop]" \
            "echo \"R $index \$&rise$code \$&fall$code \$&start$code \$&high$code \$&low$code\"" \
            "destroy all"
        lappend points [dict create code $code measures {rise {} fall {} start {} high {} low {}}]
        incr index
    }
    lappend lines "echo \"END $index\"" quit .endc .end
    list [join $lines \n] $points
}

# running

# every point's values from an ngspice log, or an error that names the deck
proc line::results {log points deck} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(too (few|many) parameters|undefined parameter)|interrupted due to error|is not a valid .* line, ignored} $line]} {
            error "$deck: ngspice: [string trim $line]"
        }
    }
    if {[catch {::char::read_log $log $points} results]} {
        error "$deck: $results"
    }
    return $results
}

proc line::simulate {text points folder} {
    set deck [file join $folder deck.sp]
    if {[catch {::char::run_ngspice $text $folder} log]} {
        set path [file join $folder run.log]
        if {[file readable $path]} {
            set first [lsearch -inline -regexp [split [::formats::text $path] \n] {^\s*(Error|ERROR|Fatal|FATAL)\y}]
            if {$first ne ""} {
                append log " ([string trim $first])"
            }
        }
        error "$deck: $log"
    }
    results $log $points $deck
}

# rising and falling delay of each code, ps, from the points of one run
proc line::delays {results vdd} {
    variable margin
    variable window_ns
    set floor [expr {$margin * $vdd}]
    set ceiling [expr {(1 - $margin) * $vdd}]
    set delays {}
    foreach point $results {
        set code [dict get $point code]
        set values [dict get $point values]
        foreach {name value} $values {
            if {![string is double -strict $value]} {
                error "code $code: $name is \"$value\", no number"
            }
        }
        set levels {}
        foreach name {start high low} {
            lappend levels [format %.3f [expr {[dict get $values $name] / $vdd}]]
        }
        lassign $levels start high low
        if {[dict get $values start] > $floor} {
            error "code $code: X is at $start VDD before A rises"
        }
        if {[dict get $values high] < $ceiling} {
            error "code $code: X reaches only $high VDD before A falls, so the $window_ns ns window is too short"
        }
        if {[dict get $values low] > $floor} {
            error "code $code: X is still at $low VDD at the end of the run, so the $window_ns ns window is too short"
        }
        foreach edge {rise fall} {
            set delay [expr {[dict get $values $edge] * 1e12}]
            if {$delay <= 0} {
                error [format "code %d: the %s delay of %.3f ps is not positive" $code $edge $delay]
            }
            dict set delays $code $edge $delay
        }
    }
    return $delays
}

# the delays of the given codes at one corner, ps
proc line::measure {header netlist vdd codes folder} {
    lassign [block $netlist] top order
    lassign [deck "line bench $top" $header $netlist $top $order $vdd $codes] text points
    delays [simulate $text $points $folder] $vdd
}

# steps

proc line::steps {delays} {
    variable codes
    if {[llength $delays] != [llength $codes]} {
        error "[llength $delays] delays, not [llength $codes]"
    }
    foreach delay $delays {
        if {![string is double -strict $delay]} {
            error "delay \"$delay\" is no number"
        }
    }
    lmap earlier [lrange $delays 0 end-1] later [lrange $delays 1 end] {
        expr {$later - $earlier}
    }
}

proc line::mean_step {delays} {
    set count [llength [steps $delays]]
    set mean [expr {([lindex $delays end] - [lindex $delays 0]) / double($count)}]
    if {$mean <= 0} {
        error [format "the mean step of %.3f ps is not positive" $mean]
    }
    return $mean
}

# the step furthest from the mean, in mean steps: {step share}, steps counted from 1
proc line::dnl {delays} {
    set mean [mean_step $delays]
    set shares {}
    set index 0
    foreach step [steps $delays] {
        lappend shares [incr index] [expr {abs($step - $mean) / $mean}]
    }
    study::greatest $shares
}

# the worse edge and its dnl: {edge share}
proc line::worst_dnl {rise fall} {
    study::greatest [list rise [lindex [dnl $rise] 1] fall [lindex [dnl $fall] 1]]
}

# name and value of every figure that the bench prints
proc line::figures {delays} {
    variable codes
    foreach code $codes {
        if {![dict exists $delays $code]} {
            error "no delays for code $code"
        }
    }
    set rise [lmap code $codes {dict get $delays $code rise}]
    set fall [lmap code $codes {dict get $delays $code fall}]
    set figures {}
    foreach code $codes delay $rise {
        lappend figures delay_code${code}_ps [format %.3f $delay]
    }
    foreach code $codes delay $fall {
        lappend figures fall_delay_code${code}_ps [format %.3f $delay]
    }
    lappend figures step_ps [format %.3f [mean_step $rise]] fall_step_ps [format %.3f [mean_step $fall]]
    lappend figures dnl [format %.5f [lindex [worst_dnl $rise $fall] 1]]
}

# command

proc line::main {} {
    variable codes
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is \"$vdd\", no supply"
    }
    set delays [measure $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $vdd $codes $::env(SIGNOFF_DIR)]
    foreach {name value} [figures $delays] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch line::main message]} {
        puts stderr "line bench at [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : {no corner}}]: $message"
        exit 1
    }
}
