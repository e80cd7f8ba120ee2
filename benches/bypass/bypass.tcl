#!/usr/bin/env tclsh

namespace eval bypass {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # pairs that propagate through both groups, each with either carry-in value
    variable vectors {
        {FF 00 1} {FF 00 0}
        {00 FF 1} {00 FF 0}
        {0F F0 1} {0F F0 0}
        {A5 5A 1} {A5 5A 0}
    }

    # each group: its carry-in, its bit-3 ripple carry and its carry-out
    variable groups {
        0 {in CI ripple C3 out C4}
        1 {in C4 ripple C7 out C8}
    }

    # operands settle at 0, CLK rises at clock_ns, and the carry-in follows
    # once both group propagates are high, which takes about 1 ns at ss_125C_1v60
    variable clock_ns 1.0
    variable carry_ns 2.0
    variable stop_ns 7.0
    variable ramp_ns [expr {0.1 / 0.6}]
    variable load_ff 10
    variable wrong_share 0.1
}

foreach part {study/sizing/sizing.tcl study/load/load.tcl} {
    source [file join $bypass::root $part]
}

# block

# nets of the block that the bench drives, loads or measures, as the extraction names them
proc bypass::carry_net {name rail} {
    switch -- $name {
        CI {return CI$rail}
        C8 {return CO$rail}
    }
    return ${name}_$rail
}

proc bypass::measured_nets {} {
    variable groups
    set nets {G0 G1}
    dict for {group info} $groups {
        foreach role {ripple out} {
            foreach rail {1 0} {
                lappend nets [carry_net [dict get $info $role] $rail]
            }
        }
    }
    lsort -unique $nets
}

# the masters and pins that a net reaches, sorted, from the DEF and from the extraction
proc bypass::def_pins {design net} {
    if {![dict exists $design nets $net]} {
        error "no net $net in the block"
    }
    set pins {}
    foreach {instance pin} [dict get $design nets $net connections] {
        if {$instance eq "PIN"} continue
        lappend pins [list [dict get $design masters $instance] $pin]
    }
    lsort $pins
}

proc bypass::extracted_pins {extraction net} {
    set pins {}
    foreach instance [dict get $extraction instances] {
        dict for {port node} [dict get $instance pins] {
            if {$node eq $net} {
                lappend pins [list [dict get $instance model] $port]
            }
        }
    }
    lsort $pins
}

# every measured net of the extraction reaches the cell pins that the DEF gives it
proc bypass::check_nets {design extraction nets} {
    foreach net $nets {
        set expected [def_pins $design $net]
        set found [extracted_pins $extraction $net]
        if {$expected ne $found} {
            error "extracted net $net reaches {$found}, not {$expected}"
        }
    }
}

proc bypass::extract {top gds def work} {
    set design [rails::read_def $def]
    set labels {}
    dict for {net info} [dict get $design nets] {
        if {[llength [dict get $info wires]] == 0} continue
        lappend labels [list $net {*}[rails::label_point $design $net]]
    }
    set path [rails::run_magic $gds $top $labels $work]
    set text [::formats::text $path]
    set extraction [rails::read_extraction $text $top $path]
    check_nets $design $extraction [lsort -unique [concat [measured_nets] [dict keys [dict get $design nets]]]]
    return $path
}

# deck

proc bypass::check_vector {vector} {
    if {[llength $vector] != 3} {
        error "vector \"$vector\" is not A B carry-in"
    }
    lassign $vector a b carry
    foreach operand [list $a $b] {
        if {![regexp {^[0-9A-Fa-f]{2}$} $operand]} {
            error "operand \"$operand\" is not two hex digits"
        }
    }
    if {$carry ni {0 1}} {
        error "carry-in \"$carry\" is not 0 or 1"
    }
    if {(("0x$a" ^ "0x$b") & 0xFF) != 0xFF} {
        error "A = $a and B = $b do not propagate through every bit"
    }
    return $vector
}

# node of each block port in the deck
proc bypass::port_node {port} {
    if {[regexp {^([A-Z]+)\[(\d+)\]$} $port -> bus bit]} {
        return [string tolower $bus]$bit
    }
    string tolower [string map {VPWR vdd VGND 0} $port]
}

proc bypass::deck {corner vector top ports netlist} {
    variable clock_ns
    variable carry_ns
    variable stop_ns
    variable ramp_ns
    variable load_ff
    variable groups
    lassign [check_vector $vector] a b carry
    set vdd [dict get $sizing::corners $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [sizing::header "bypass bench $top A=$a B=$b CI=$carry" $corner]
    lappend lines ".include $netlist"
    lappend lines "xblock [lmap port $ports {port_node $port}] $top"

    # operands, clock and carry-in
    foreach port $ports {
        if {[regexp {^([AB])\[(\d+)\]$} $port -> bus bit]} {
            set value [expr {$bus eq "A" ? "0x$a" : "0x$b"}]
            lappend lines "v[port_node $port] [port_node $port] 0 [expr {(($value >> $bit) & 1) * $vdd}]"
        }
    }
    set rise [expr {$clock_ns + $carry_ns}]
    lappend lines "vclk clk 0 [sizing::pwl [list 0 0 $clock_ns 0 [expr {$clock_ns + $ramp_ns}] $vdd $stop_ns $vdd]]"
    foreach rail {1 0} {
        if {$rail == $carry} {
            lappend lines "vci$rail ci$rail 0 [sizing::pwl [list 0 0 $rise 0 [expr {$rise + $ramp_ns}] $vdd $stop_ns $vdd]]"
        } else {
            lappend lines "vci$rail ci$rail 0 0"
        }
    }

    # carry-out load, the most that The 8-bit adder (Ports) allows on CO1 and CO0
    foreach port $ports {
        if {[regexp {^CO[01]$} $port]} {
            lappend lines "cl[port_node $port] [port_node $port] 0 ${load_ff}f"
        }
    }

    # rising rail of every measured carry, the other rail's highest level, the group propagates
    set measures {}
    set keys {}
    set other [expr {1 - $carry}]
    set names {}
    dict for {group info} $groups {
        lappend names [dict get $info in] [dict get $info ripple] [dict get $info out]
    }
    foreach name [lsort -unique $names] {
        set node [probe [carry_net $name $carry]]
        set key t_[string tolower $name]
        lappend measures "meas tran $key when v($node)=$half rise=1"
        lappend keys $key {}
        set node [probe [carry_net $name $other]]
        set key low_[string tolower $name]
        lappend measures "meas tran $key max v($node) from=0 to=${stop_ns}n"
        lappend keys $key {}
    }
    foreach net {G0 G1} {
        set key t_[string tolower $net]
        lappend measures "meas tran $key when v([probe $net])=$half rise=1"
        lappend keys $key {}
    }
    sizing::deck_text $lines "tran 5p ${stop_ns}n" $measures $keys
}

# a net inside the block, or a port's own node
proc bypass::probe {net} {
    if {[regexp {^(CI|CO)[01]$} $net]} {
        return [port_node $net]
    }
    return xblock.[string tolower $net]
}

# results

# leads of one vector's measures, in ps; a carry that is wrong or whose group
# propagate comes after its carry-in fails
proc bypass::leads {results vdd} {
    variable groups
    variable wrong_share
    foreach {key value} $results {
        if {![string is double -strict $value]} {
            error "not a number for $key: $value"
        }
    }
    foreach {key value} $results {
        if {[string match low_* $key] && $value > $wrong_share * $vdd} {
            error "the other rail of [string toupper [string range $key 4 end]] reaches [format %.3f [expr {$value / $vdd}]] VDD"
        }
    }
    set leads {}
    dict for {group info} $groups {
        foreach role {in ripple out} {
            set key t_[string tolower [dict get $info $role]]
            if {![dict exists $results $key]} {
                error "no $key"
            }
            set $role [dict get $results $key]
        }
        set propagate [dict get $results t_g$group]
        if {$propagate >= $in} {
            error "group $group propagate rises [format %.1f [expr {($propagate - $in) * 1e12}]] ps after its carry-in"
        }
        dict set leads $group [dict create lead [expr {($ripple - $out) * 1e12}] \
            ripple [expr {($ripple - $in) * 1e12}] out [expr {($out - $in) * 1e12}]]
    }
    return $leads
}

# the least lead of each group over the vectors: vector, lead
proc bypass::least {table} {
    if {[llength $table] == 0} {
        error "no leads"
    }
    set result {}
    foreach group [dict keys [lindex $table 1]] {
        set pairs {}
        foreach {vector leads} $table {
            lappend pairs $vector [dict get $leads $group lead]
        }
        dict set result $group [sizing::lowest $pairs]
    }
    return $result
}

# command

interp alias {} bypass::option {} study::option

proc bypass::main {arguments} {
    variable root
    variable vectors
    set top [option $arguments -top scarp_rows8]
    set gds [file normalize [option $arguments -gds [file join $root build macro $top.gds]]]
    set def [file normalize [option $arguments -def [file join $root build macro $top.def]]]
    set work [file normalize [option $arguments -work [file join $root build bypass]]]
    set corners [option $arguments -corners {tt_027C_1v80 ss_125C_1v60}]
    set sizing::jobs [option $arguments -jobs $sizing::jobs]
    set started [clock milliseconds]

    sizing::load $root
    set netlist [extract $top $gds $def [file join $work extraction]]
    set ports [::cdl::ports [::cdl::read $netlist] $top $netlist]

    set jobs {}
    set index 0
    foreach corner $corners {
        foreach vector $vectors {
            lassign [deck $corner $vector $top $ports $netlist] text keys
            lappend jobs $corner.v$index $text $keys
            incr index
        }
    }
    set results [sizing::run_all [file join $work decks] $jobs]

    puts "bypass lead of $top, carry-in $bypass::carry_ns ns after CLK, times from each group's carry-in, ps"
    puts [format "%-13s %-2s %-2s %-2s %8s %8s %7s %8s %8s %7s" corner A B CI C3 C4 lead C7 C8 lead]
    set index 0
    set failures {}
    foreach corner $corners {
        set vdd [dict get $sizing::corners $corner vdd]
        set table {}
        foreach vector $vectors {
            set name $corner.v$index
            incr index
            if {[catch {leads [dict get $results $name] $vdd} leads]} {
                lappend failures "$name ($vector): $leads"
                continue
            }
            lappend table $vector $leads
            set row [list $corner {*}$vector]
            foreach group {0 1} {
                dict with leads $group {}
                lappend row [format %.1f $ripple] [format %.1f $out] [format %.1f $lead]
            }
            puts [format "%-13s %-2s %-2s %-2s %8s %8s %7s %8s %8s %7s" {*}$row]
        }
        if {[llength $table] == 0} continue
        dict for {group pick} [least $table] {
            lassign $pick vector lead
            puts [format "%s group %d least lead %.1f ps (A=%s B=%s CI=%s)" $corner $group $lead {*}$vector]
            if {$lead <= 0} {
                lappend failures [format "%s group %d lead %.1f ps is not positive" $corner $group $lead]
            }
        }
    }
    puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    puts "bypass lead: PASS"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bypass::main $argv} message]} {
        puts "bypass lead: FAIL ($message)"
        exit 1
    }
}
