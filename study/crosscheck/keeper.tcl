#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study sizing sizing.tcl]
source [file join $root study crosscheck crosscheck.tcl]

namespace eval crosscheck::keeper {
    variable node D1
    variable state {A 0 B 1 CI0 0 CI1 0}
    variable tolerance 0.01
}

proc crosscheck::keeper::operating_point {template netlist corner folder} {
    set deck [crosscheck::fill $template [dict create \
        MODELS [join [::char::model_lines $corner] \n] TEMP [dict get $corner temp] \
        NETLIST [file normalize $netlist] VDD [dict get $corner vdd]]]
    lassign [crosscheck::run $deck $folder] text seconds
    set figures [crosscheck::figures $text {d1 co1}]
    if {[dict get $figures co1] > 0.5} {
        error "the operating point in $folder has CO1 at [dict get $figures co1] VDD, the discharged state"
    }
    list [dict get $figures d1] $seconds
}

proc crosscheck::keeper::main {arguments} {
    variable node
    variable state
    variable tolerance
    set root $crosscheck::root
    set name [crosscheck::option $arguments -cell scarp__carry_1]
    set corner_name [crosscheck::option $arguments -corner ff_125C_1v95]
    set netlist [crosscheck::option $arguments -netlist [file join $root build extracted $name.spice]]
    set work [crosscheck::option $arguments -work [file join $root build crosscheck keeper]]

    sizing::load $root
    set short [sizing::short_name $name]
    if {![dict exists $sizing::cells $short]} {
        error "the sizing study knows no cell $short"
    }
    set corner [crosscheck::corner $corner_name]
    set vdd [dict get $corner vdd]
    set template [::formats::text [file join $root study crosscheck keeper.sp]]
    set description [dict get $sizing::cells $short description]
    crosscheck::check_ports $template $netlist $description
    set clock [dict get $description clock]
    set levels [crosscheck::deck_levels $template [concat [dict get $description inputs] $clock]]
    if {[dict get $levels $clock] != 1} {
        error "the deck holds $clock at [dict get $levels $clock] VDD, not in evaluation"
    }
    set levels [dict remove $levels $clock]
    set study_levels [sizing::hold_levels $short $node $state]
    if {![crosscheck::same_state $study_levels $levels]} {
        error "the study holds $node at {$study_levels}, the deck at {$levels}"
    }
    set text [::formats::text $netlist]
    file mkdir $work

    lassign [operating_point $template $netlist $corner [file join $work op]] level op_seconds

    set doubled [file join $work doubled.spice]
    set channel [open $doubled w]
    puts $channel [crosscheck::double_keepers $text]
    close $channel
    lassign [operating_point $template $doubled $corner [file join $work doubled]] strong doubled_seconds

    set started [clock milliseconds]
    lassign [sizing::keeper_deck $short $corner_name [list $name] [list $text]] deck keys
    set results [sizing::run_all [file join $work study] [list study $deck $keys]]
    set study_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set transient [crosscheck::study_level [dict get $results study] $keys $node $state $vdd]

    puts "keeper level of $node in $name at $corner_name, inputs [join [lmap {pin value} $levels {string cat $pin=$value}] {, }] VDD"
    puts [format "  %-40s %.4f  (%.1f s)" "operating point, .nodeset" $level $op_seconds]
    puts [format "  %-40s %.4f  (%.1f s)" "sizing::keeper_deck, least over 1 us" $transient $study_seconds]
    puts [format "  %-40s %.4f  (tolerance %.2f)" difference [expr {abs($level - $transient)}] $tolerance]
    puts [format "  %-40s %.4f  (%.1f s)" "operating point, keepers m=2" $strong $doubled_seconds]
    if {![crosscheck::agree $level $transient $tolerance]} {
        return [format "operating point %.4f and study %.4f differ by more than %.2f VDD" \
            $level $transient $tolerance]
    }
    return ""
}

crosscheck::finish keeper {crosscheck::keeper::main $argv}
