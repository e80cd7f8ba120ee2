#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study sizing sizing.tcl]
source [file join $root study sizing topology.tcl]

interp alias {} option {} study::option

proc share {value corner} {
    return [expr {$value / [dict get $sizing::corners $corner vdd]}]
}

proc report_rows {title results infos corners} {
    puts "\n$title"
    foreach corner $corners {
        set groups {}
        dict for {key value} [dict get $results $corner] {
            set info [dict get $infos $corner $key]
            dict lappend groups [dict get $info node] $key [share $value $corner]
        }
        dict for {node values} $groups {
            lassign [sizing::lowest $values] key level
            set info [dict get $infos $corner $key]
            set where [sizing::state_name [dict get $info [expr {[dict exists $info second] ? "second" : "state"}]]]
            if {[dict exists $info first]} {
                set where "[sizing::state_name [dict get $info first]] then $where, [dict get $info change]"
            }
            puts [format "  %-13s %-3s %.3f  %s" $corner $node $level $where]
        }
    }
}

proc check {cells corners work} {
    foreach cell $cells {
        set jobs {}
        set sizes [list {}]
        foreach corner $corners {
            lassign [sizing::keeper_bench $cell $corner $sizes] deck keys
            lappend jobs keeper_${cell}_$corner $deck $keys
            dict set infos keeper $corner $keys
            lassign [sizing::keeper_bench $cell $corner [list [shrink $cell]]] deck keys
            lappend jobs narrow_${cell}_$corner $deck $keys
            dict set infos narrow $corner $keys
            lassign [sizing::sharing_bench $cell $corner $sizes] deck keys
            lappend jobs sharing_${cell}_$corner $deck $keys
            dict set infos sharing $corner $keys
        }
        foreach corner [sizing::delay_corners $sizing::corners] {
            lassign [sizing::delay_bench $cell $corner $sizes] deck keys
            lappend jobs delay_${cell}_$corner $deck $keys
            dict set infos delay $corner $keys
        }
        set results [sizing::run_all $work $jobs]

        set rows {}
        dict for {name values} $results {
            regexp {^([a-z]+)_[a-z0-9]+_(.*)$} $name -> row corner
            dict set rows $row $corner $values
        }
        puts "\n$cell"
        report_rows "keeper, lowest level (share of VDD) and hold state" [dict get $rows keeper] [dict get $infos keeper] $corners
        report_rows "keeper one step narrower" [dict get $rows narrow] [dict get $infos narrow] $corners
        report_rows "charge sharing, lowest level and sequence" [dict get $rows sharing] [dict get $infos sharing] $corners

        puts "\nclock to output (ps), slowest state"
        dict for {corner values} [dict get $rows delay] {
            set groups {}
            dict for {key value} $values {
                set info [dict get $infos delay $corner $key]
                dict lappend groups "[dict get $info node] [dict get $info row]" $key $value
            }
            dict for {group values} $groups {
                lassign [sizing::greatest $values] key value
                set info [dict get $infos delay $corner $key]
                puts [format "  %-13s %-14s %6.1f  %s" $corner $group [expr {$value * 1e12}] \
                    [sizing::state_name [dict get $info state]]]
            }
        }
    }
}

# every keeper of the cell one grid step narrower
proc shrink {cell} {
    set size {}
    foreach keeper [dict get $sizing::cells $cell keepers] {
        set device [dict get $sizing::cells $cell netlist devices $keeper]
        set width [lindex [::cdl::size $device $keeper] 0]
        dict set size $keeper w [format %.2f [expr {$width - 0.05}]]
    }
    return $size
}

sizing::load $root
set arguments $argv
set command [lindex $arguments 0]
set corners [option $arguments -corners [dict keys $sizing::corners]]
set work [file normalize [option $arguments -work [file join $root build sizing]]]
set sizing::diffusion [option $arguments -diffusion $sizing::diffusion]

switch -- $command {
    check {
        check [option $arguments -cells [dict keys $sizing::cells]] $corners $work
    }
    topology {
        set cell [lindex $arguments 1]
        if {![dict exists $sizing::cells $cell]} {
            puts stderr "unknown cell: $cell"
            exit 1
        }
        foreach name {-lengths -input -output -load} {
            if {[option $arguments $name ""] eq ""} {
                puts stderr "study.tcl topology needs $name"
                exit 1
            }
        }
        topology::study $cell [option $arguments -topologies single] [option $arguments -lengths {}] \
            [option $arguments -load {}] [option $arguments -input {}] [option $arguments -output {}] \
            [file normalize [option $arguments -work [file join $root build sizing topology]]]
    }
    default {
        puts stderr "usage: study.tcl check ?-cells LIST? ?-corners LIST? ?-work DIR? ?-diffusion UM?"
        puts stderr "       study.tcl topology CELL -lengths LIST -input PINS -output PIN -load FF\
            ?-topologies LIST? ?-work DIR?"
        exit 1
    }
}
