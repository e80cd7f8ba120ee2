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

# Output stage: the input rises 1 ns into evaluation in the given state, and
# the delay to the output, the output's climb from half VDD to 90% and the
# precharge fall to 10% are measured for each width of the output pfets.
proc output_sweep {cell devices widths state input output load corners work} {
    lassign [sizing::output_setup $cell $devices $widths $state $input] sizes drives

    set jobs {}
    foreach corner $corners {
        set vdd [dict get $sizing::corners $corner vdd]
        set half [expr {$vdd / 2.0}]
        lassign [sizing::variants $cell $sizes] names texts
        set lines [sizing::header "output stage $cell" $corner]
        lappend lines {*}$texts
        lappend lines "vclk clk 0 [sizing::pwl [list 0 0 1 0 1.05 $vdd 6 $vdd 6.05 0 8 0]]"
        set measures {}
        set keys {}
        set copy 0
        foreach name $names {
            set pin_drives {}
            dict for {pin value} $drives {
                dict set pin_drives $pin "dc [expr {$value * $vdd}]"
            }
            dict set pin_drives $input [sizing::pwl [list 0 0 2 0 2.05 $vdd 6 $vdd 6.05 0]]
            lappend lines {*}[sizing::instance $cell $copy $name $pin_drives $load]
            set in v([string tolower $input]_$copy)
            set out v([string tolower $output]_$copy)
            lappend measures "meas tran delay_$copy trig $in val=$half rise=1 targ $out val=$half rise=1" \
                "meas tran climb_$copy trig $out val=$half rise=1 targ $out val=[expr {0.9 * $vdd}] rise=1" \
                "meas tran reset_$copy trig v(clk) val=$half fall=1 targ $out val=[expr {0.1 * $vdd}] fall=1"
            lappend keys delay_$copy {} climb_$copy {} reset_$copy {}
            incr copy
        }
        lassign [sizing::deck_text $lines "tran 1p 8n" $measures $keys] text
        lappend jobs output_$corner $text $keys
    }
    set results [sizing::run_all $work $jobs]

    puts "\n$cell, $input to $output at $load fF, [join $state {, }]"
    puts "corner         width   delay   climb   reset (ps)"
    foreach corner $corners {
        set values [dict get $results output_$corner]
        set copy 0
        foreach width $widths {
            puts [format "%-13s  %5.2f  %6.1f  %6.1f  %6.1f" $corner $width \
                [expr {[dict get $values delay_$copy] * 1e12}] [expr {[dict get $values climb_$copy] * 1e12}] \
                [expr {[dict get $values reset_$copy] * 1e12}]]
            incr copy
        }
    }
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
    output {
        set cell [lindex $arguments 1]
        if {![dict exists $sizing::cells $cell]} {
            puts stderr "unknown cell: $cell"
            exit 1
        }
        foreach name {-devices -widths -state -input -output -load} {
            if {[option $arguments $name ""] eq ""} {
                puts stderr "study.tcl output needs $name"
                exit 1
            }
        }
        output_sweep $cell [option $arguments -devices {}] [option $arguments -widths {}] \
            [option $arguments -state {}] [option $arguments -input {}] [option $arguments -output {}] \
            [option $arguments -load {}] $corners [file normalize [option $arguments -work [file join $root build sizing output]]]
    }
    default {
        puts stderr "usage: study.tcl check ?-cells LIST? ?-corners LIST? ?-work DIR? ?-diffusion UM?"
        puts stderr "       study.tcl topology CELL -lengths LIST -input PINS -output PIN -load FF\
            ?-topologies LIST? ?-work DIR?"
        puts stderr "       study.tcl output CELL -devices LIST -widths LIST -state LIST -input PIN -output PIN -load FF\
            ?-corners LIST? ?-work DIR?"
        exit 1
    }
}
