namespace eval ::char {}

proc ::char::ns {value} {
    format %.6ge-9 $value
}

proc ::char::pf {value} {
    format %.6ge-12 $value
}

# a piecewise-linear source as ngspice's alter takes it, times in ns
proc ::char::pwl_vector {pairs} {
    set words {}
    foreach {time value} $pairs {
        lappend words [ns $time] [format %.6g $value]
    }
    return "\[ [join $words] \]"
}

proc ::char::ramp_time {slew} {
    variable slew_low
    variable slew_high
    expr {$slew / ($slew_high - $slew_low)}
}

# deck head: title, models, temperature and the cell's netlist
proc ::char::deck_start {corner netlist title} {
    list "* $title" {*}[model_lines $corner] ".temp [dict get $corner temp]" ".include $netlist"
}

proc ::char::deck_head {cell corner netlist ports title} {
    set vdd [dict get $corner vdd]
    set lines [deck_start $corner $netlist $title]
    foreach pin [dict get $cell power] {
        lappend lines "v_$pin $pin 0 $vdd"
    }
    foreach pin [dict get $cell ground] {
        lappend lines "v_$pin $pin 0 0"
    }
    foreach pin [concat [dict get $cell inputs] [dict get $cell clock]] {
        lappend lines "v_$pin $pin 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $cell outputs] {
        lappend lines "c_$pin $pin 0 1f"
    }
    lappend lines "xdut $ports [dict get $cell name]"
    return $lines
}

proc ::char::supply_power {cell {name psupply} {suffix ""}} {
    set terms [lmap pin [dict get $cell power] {string cat "v($pin$suffix)*i(v_$pin$suffix)"}]
    return "let $name = -([join $terms { + }])"
}

# one transient: sources, loads, the run and its measures, echoed on one line
# windows of a point are in ns, as every time here
proc ::char::point_lines {cell index waves load end measures} {
    variable time_step
    set lines {}
    foreach {pin pairs} $waves {
        lappend lines "alter @v_[string tolower $pin]\[pwl\] = [pwl_vector $pairs]"
    }
    foreach pin [dict get $cell outputs] {
        lappend lines "alter c_[string tolower $pin] = [pf $load]"
    }
    lappend lines "tran $time_step [ns $end]" [supply_power $cell]
    set names {}
    foreach {name measure} $measures {
        lappend lines "meas tran $name $measure"
        lappend names "\$&$name"
    }
    lappend lines "echo \"R $index [join $names]\"" "destroy all"
    return $lines
}

proc ::char::level {corner share} {
    format %.6g [expr {[dict get $corner vdd] * $share}]
}

proc ::char::constant_waves {cell corner state skip} {
    set vdd [dict get $corner vdd]
    set waves {}
    foreach pin [dict get $cell inputs] {
        if {$pin in $skip} continue
        set value [expr {[dict get $state $pin] * $vdd}]
        lappend waves $pin [list 0 $value 1 $value]
    }
    return $waves
}

# measures of an output that rises on the input's first edge (at rise) and
# falls on its second (at fall); top and bottom measure its settled levels
proc ::char::edge_measures {corner input edges y rise fall end ramp top bottom} {
    variable leakage_window
    variable delay_level
    variable slew_low
    variable slew_high
    set half [level $corner $delay_level]
    set low [level $corner $slew_low]
    set high [level $corner $slew_high]
    lassign $edges first second
    list \
        pre "max $y from=0 to=[ns [expr {$rise + $ramp / 2}]]" \
        rise_delay "trig $input val=$half $first=1 targ $y val=$half rise=1" \
        rise_slew "trig $y val=$low rise=1 targ $y val=$high rise=1" \
        top $top \
        high_leakage "avg psupply from=[ns [expr {$fall - $leakage_window}]] to=[ns $fall]" \
        rise_energy "integ psupply from=[ns $rise] to=[ns $fall]" \
        fall_delay "trig $input val=$half $second=1 targ $y val=$half fall=1" \
        fall_slew "trig $y val=$high fall=1 targ $y val=$low fall=1" \
        bottom $bottom \
        low_leakage "avg psupply from=[ns [expr {$end - $leakage_window}]] to=[ns $end]" \
        fall_energy "integ psupply from=[ns $fall] to=[ns $end]"
}

# group CLK: evaluation and precharge of each output in each side state
proc ::char::clock_points {cell corner} {
    variable slews
    variable loads
    variable precharge_time
    variable evaluate_time
    variable reset_time
    variable leakage_window
    set vdd [dict get $corner vdd]
    set clock [dict get $cell clock]

    set points {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] ne $clock} continue
        set output [dict get $arc to]
        set y "v($output)"
        foreach case [arc_cases $cell $arc] {
            set state [lindex $case 1]
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set ramp [ramp_time [lindex $slews $i]]
                set rise $precharge_time
                set fall [expr {$rise + $ramp + $evaluate_time}]
                set end [expr {$fall + $ramp + $reset_time}]
                set waves [constant_waves $cell $corner $state {}]
                lappend waves $clock [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd \
                    $fall $vdd [expr {$fall + $ramp}] 0]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set measures [edge_measures $corner "v($clock)" {rise fall} $y $rise $fall $end $ramp \
                        "max $y from=[ns $rise] to=[ns $fall]" \
                        "max $y from=[ns [expr {$end - $leakage_window}]] to=[ns $end]"]
                    lappend points [dict create kind clock output $output edge rise state $state \
                        slew $i load $j waves $waves end $end \
                        measures $measures windows [list rise [expr {$fall - $rise}] \
                        fall [expr {$end - $fall}]]]
                }
            }
        }
    }
    return $points
}

# group of a data input: its rising edge while CLK is high
proc ::char::data_points {cell corner input} {
    variable slews
    variable loads
    variable precharge_time
    variable evaluate_time
    variable data_delay
    variable leakage_window
    variable clock_slew
    variable delay_level
    variable slew_low
    variable slew_high
    set vdd [dict get $corner vdd]
    set clock [dict get $cell clock]
    set half [level $corner $delay_level]
    set low [level $corner $slew_low]
    set high [level $corner $slew_high]
    set clock_ramp [ramp_time $clock_slew]

    set points {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] ne $input} continue
        set output [dict get $arc to]
        set y "v($output)"
        foreach case [arc_cases $cell $arc] {
            lassign $case edge state
            set from [expr {$edge eq "rise" ? 0 : $vdd}]
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set ramp [ramp_time [lindex $slews $i]]
                set rise $precharge_time
                set start [expr {$rise + $clock_ramp + $data_delay}]
                set end [expr {$start + $ramp + $evaluate_time}]
                set waves [constant_waves $cell $corner $state [list $input]]
                lappend waves $clock [list 0 0 $rise 0 [expr {$rise + $clock_ramp}] $vdd]
                lappend waves $input [list 0 $from $start $from [expr {$start + $ramp}] [expr {$vdd - $from}]]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set measures [list \
                        pre "max $y from=0 to=[ns $start]" \
                        rise_delay "trig v($input) val=$half $edge=1 targ $y val=$half rise=1" \
                        rise_slew "trig $y val=$low rise=1 targ $y val=$high rise=1" \
                        top "max $y from=[ns $start] to=[ns $end]" \
                        high_leakage "avg psupply from=[ns [expr {$end - $leakage_window}]] to=[ns $end]" \
                        rise_energy "integ psupply from=[ns $start] to=[ns $end]"]
                    lappend points [dict create kind data output $output edge $edge state $state \
                        slew $i load $j waves $waves end $end \
                        measures $measures windows [list rise [expr {$end - $start}]]]
                }
            }
        }
    }
    return $points
}

# group of an input of a static cell: in each side state, the input's edge
# that raises the output, then its return
proc ::char::combinational_points {cell corner input} {
    variable slews
    variable loads
    variable precharge_time
    variable static_window
    variable leakage_window
    set vdd [dict get $corner vdd]

    set points {}
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] ne $input} continue
        set output [dict get $arc to]
        set y "v($output)"
        foreach case [coded_cases $cell $arc] {
            lassign $case edge state
            set back [expr {$edge eq "rise" ? "fall" : "rise"}]
            set from [expr {$edge eq "rise" ? 0 : $vdd}]
            set to [expr {$vdd - $from}]
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set ramp [ramp_time [lindex $slews $i]]
                set rise $precharge_time
                set fall [expr {$rise + $ramp + $static_window}]
                set end [expr {$fall + $ramp + $static_window}]
                set waves [constant_waves $cell $corner $state [list $input]]
                lappend waves $input [list 0 $from $rise $from [expr {$rise + $ramp}] $to \
                    $fall $to [expr {$fall + $ramp}] $from]
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set measures [edge_measures $corner "v($input)" [list $edge $back] $y $rise $fall $end $ramp \
                        "find $y at=[ns [expr {$fall - $leakage_window}]]" \
                        "find $y at=[ns [expr {$end - $leakage_window}]]"]
                    lappend points [dict create kind combinational output $output edge $edge state $state \
                        slew $i load $j waves $waves end $end \
                        measures $measures windows [list rise [expr {$fall - $rise}] fall [expr {$end - $fall}]]]
                }
            }
        }
    }
    return $points
}

# the first legal state, clock at the given level, in which no output is high
proc ::char::quiet_state {cell clock_level} {
    set clock [dict get $cell clock]
    foreach values [legal_states $cell] {
        if {$clock ne "" && [dict get $values $clock] != $clock_level} continue
        set quiet 1
        foreach output [dict get $cell outputs] {
            if {[evaluate [dict get $cell functions $output] $values]} {set quiet 0}
        }
        if {$quiet} {return $values}
    }
    error "[dict get $cell name]: no legal state leaves every output low"
}

# group static: leakage in every legal state, then each input's charge and
# energy with every output low. An input of a static cell's arc moves its
# output, which is taken in the first state, the fastest code of a delay cell.
proc ::char::static_points {cell corner} {
    variable precharge_time
    variable reset_time
    variable leakage_window
    variable leakage_settle
    variable clock_slew
    set vdd [dict get $corner vdd]
    set clock [dict get $cell clock]
    set clock_ramp [ramp_time $clock_slew]

    set points {}
    foreach state [legal_states $cell] {
        set end [expr {$precharge_time + $clock_ramp + $leakage_settle}]
        set waves [constant_waves $cell $corner $state {}]
        if {$clock ne ""} {
            set top [expr {[dict get $state $clock] * $vdd}]
            lappend waves $clock [list 0 0 $precharge_time 0 [expr {$precharge_time + $clock_ramp}] $top]
        }
        set measures {}
        foreach node [node_names $cell] {
            lappend measures node_$node "find [node_probe $cell $node] at=[ns $end]"
        }
        lappend points [dict create kind leakage state $state waves $waves end $end measures $measures]
    }

    foreach pin [concat [dict get $cell inputs] $clock] {
        set state [quiet_state $cell [expr {$pin eq $clock}]]
        dict set state $pin 0
        set rise $precharge_time
        set fall [expr {$rise + $clock_ramp + $reset_time}]
        set end [expr {$fall + $clock_ramp + $reset_time}]
        set waves [constant_waves $cell $corner $state [list $pin]]
        if {$clock ne "" && $pin ne $clock} {
            lappend waves $clock [list 0 0 1 0]
        }
        lappend waves $pin [list 0 0 $rise 0 [expr {$rise + $clock_ramp}] $vdd \
            $fall $vdd [expr {$fall + $clock_ramp}] 0]
        set source "i(v_$pin)"
        lappend points [dict create kind pin pin $pin state $state waves $waves end $end \
            windows [list rise [expr {$fall - $rise}] fall [expr {$end - $fall}]] \
            measures [list \
                rise_charge "integ $source from=[ns $rise] to=[ns $fall]" \
                fall_charge "integ $source from=[ns $fall] to=[ns $end]" \
                rise_energy "integ psupply from=[ns $rise] to=[ns $fall]" \
                fall_energy "integ psupply from=[ns $fall] to=[ns $end]" \
                leakage "avg psupply from=[ns [expr {$end - $leakage_window}]] to=[ns $end]"]]
    }
    return $points
}

# nodes whose transient levels seed the leakage operating point
proc ::char::node_names {cell} {
    concat [expr {[dict exists $cell internal] ? [dict get $cell internal] : {}}] [dict get $cell outputs]
}

proc ::char::node_probe {cell node {suffix ""}} {
    if {$node in [dict get $cell outputs]} {
        return "v($node$suffix)"
    }
    return "v(xdut$suffix.$node)"
}

# nets of a subcircuit that are none of its ports
proc ::char::internal_nodes {netlist name {path netlist}} {
    set subckt [::cdl::subckt $netlist $name $path]
    set ports [string tolower [dict get $subckt ports]]
    set nodes {}
    dict for {device info} [dict get $subckt devices] {
        foreach node [dict get $info nodes] {
            if {[string tolower $node] ni $ports && [string tolower $node] ni [string tolower $nodes]} {
                lappend nodes $node
            }
        }
    }
    lsort $nodes
}

# nodes whose side of half VDD says which branch a state is on: the dynamic
# nodes, named as the extracted netlist spells them, and the outputs
proc ::char::branch_nodes {cell} {
    set internal [expr {[dict exists $cell internal] ? [dict get $cell internal] : {}}]
    set nodes {}
    foreach node [dict keys [dict get $cell dynamic]] {
        set index [lsearch -exact -nocase $internal $node]
        if {$index < 0} {
            error "dynamic node $node of [dict get $cell name] is no node of its netlist"
        }
        lappend nodes [lindex $internal $index]
    }
    foreach output [dict get $cell outputs] {
        if {$output ni $nodes} {
            lappend nodes $output
        }
    }
    return $nodes
}

# Leakage is the supply power of an operating point in each state, with every
# node set to where the transient left it, because a precharged stack node that
# no keeper holds takes microseconds to settle after CLK's kick. The transient
# picks the branch of each dynamic node, which the operating point must keep.
proc ::char::leakage_deck {cell corner netlist ports points title} {
    set vdd [dict get $corner vdd]
    set lines [deck_start $corner $netlist $title]
    set clock [dict get $cell clock]
    set control {}
    set index 0
    foreach point $points {
        set suffix _$index
        set state [dict get $point state]
        foreach pin [dict get $cell power] {
            lappend lines "v_$pin$suffix $pin$suffix 0 $vdd"
        }
        foreach pin [dict get $cell ground] {
            lappend lines "v_$pin$suffix $pin$suffix 0 0"
        }
        foreach pin [concat [dict get $cell inputs] $clock] {
            lappend lines "v_$pin$suffix $pin$suffix 0 [expr {[dict get $state $pin] * $vdd}]"
        }
        lappend lines "xdut$suffix [lmap port $ports {string cat $port $suffix}] [dict get $cell name]"
        foreach node [node_names $cell] {
            if {![dict exists $point values node_$node]} {
                error "leakage point $index has no level for node $node"
            }
            lappend lines ".nodeset [node_probe $cell $node $suffix]=[dict get $point values node_$node]"
        }
        set names [list "\$&leakage$suffix"]
        lappend control [supply_power $cell leakage$suffix $suffix]
        foreach node [branch_nodes $cell] {
            lappend control "let level_$node$suffix = [node_probe $cell $node $suffix]"
            lappend names "\$&level_$node$suffix"
        }
        lappend control "echo \"R $index [join $names]\""
        incr index
    }
    lappend lines .control op {*}$control "echo \"END $index\"" quit .endc .end
    join $lines \n
}

# leakage points with the operating point's value in place of the transient's
proc ::char::settled_leakage {cell corner netlist ports results folder} {
    set points {}
    set others {}
    foreach point $results {
        if {[dict get $point kind] eq "leakage"} {
            lappend points $point
        } else {
            lappend others $point
        }
    }
    if {[llength $points] == 0} {
        return $results
    }
    set title "[dict get $cell name] leakage at [dict get $corner name]"
    set levels [operating_points $cell $corner $netlist $ports $points $title $folder]

    # Many copies in one deck can send ngspice into gmin stepping, which may
    # carry a copy onto the other branch of its keeper loop. Such a state is
    # solved again on its own.
    set settled {}
    set index 0
    foreach point $points level $levels {
        if {[off_branch $cell $corner $point $level] ne ""} {
            set level [lindex [operating_points $cell $corner $netlist $ports [list $point] $title \
                [file join $folder state$index]] 0]
            set node [off_branch $cell $corner $point $level]
            if {$node ne ""} {
                error "leakage of [dict get $cell name] at [dict get $corner name] in state\
                    [dict get $point state]: the operating point leaves the transient's branch on $node"
            }
        }
        lappend settled [dict replace $point values [dict create leakage [dict get $level values leakage]]]
        incr index
    }
    concat $settled $others
}

proc ::char::operating_points {cell corner netlist ports points title folder} {
    set deck [leakage_deck $cell $corner $netlist $ports $points $title]
    set measures {leakage {}}
    foreach node [branch_nodes $cell] {
        lappend measures level_$node {}
    }
    set probes [lmap point $points {dict create measures $measures}]
    read_log [run_ngspice $deck $folder] $probes
}

# the first branch node that the operating point puts on the other side of
# half VDD from the transient, or nothing
proc ::char::off_branch {cell corner point level} {
    set half [expr {[dict get $corner vdd] / 2.0}]
    foreach node [branch_nodes $cell] {
        set transient [dict get $point values node_$node]
        set settled [dict get $level values level_$node]
        if {($transient > $half) != ($settled > $half)} {
            return $node
        }
    }
    return ""
}

# group pulse: CLK pulses of each candidate width, in the side state that was
# slowest at the pulse grid point
proc ::char::pulse_points {cell corner clock_results} {
    variable slews
    variable loads
    variable pulse_point
    variable pulse_widths
    variable precharge_time
    variable evaluate_time
    variable reset_time
    set vdd [dict get $corner vdd]
    set clock [dict get $cell clock]
    lassign $pulse_point i j
    set ramp [ramp_time [lindex $slews $i]]

    set points {}
    foreach output [dict get $cell outputs] {
        if {![has_clock_arc $cell $output]} continue
        set y "v($output)"
        foreach {phase delay} {high rise_delay low fall_delay} {
            set state [slowest_state $clock_results $output $i $j $delay]
            foreach width $pulse_widths {
                if {$width < $ramp} continue
                set rise $precharge_time
                set waves [constant_waves $cell $corner $state {}]
                if {$phase eq "high"} {
                    set fall [expr {$rise + $width}]
                    set end [expr {$fall + $ramp + $reset_time}]
                    lappend waves $clock [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd \
                        $fall $vdd [expr {$fall + $ramp}] 0]
                    set measure "max $y from=[ns $rise] to=[ns $end]"
                } else {
                    set fall [expr {$rise + $ramp + $evaluate_time}]
                    set again [expr {$fall + $width}]
                    set end [expr {$again + $ramp + $reset_time}]
                    lappend waves $clock [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd \
                        $fall $vdd [expr {$fall + $ramp}] 0 $again 0 [expr {$again + $ramp}] $vdd]
                    set measure "min $y from=[ns $fall] to=[ns $end]"
                }
                lappend points [dict create kind pulse output $output phase $phase width $width \
                    state $state waves $waves end $end load $j measures [list level $measure]]
            }
        }
    }
    return $points
}

proc ::char::has_clock_arc {cell output} {
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc from] eq [dict get $cell clock] && [dict get $arc to] eq $output} {
            return 1
        }
    }
    return 0
}

# the side state of the greatest delay at one grid point; on a tie the first
proc ::char::slowest_state {results output i j field} {
    set best ""
    foreach point $results {
        if {[dict get $point output] ne $output} continue
        if {[dict get $point slew] != $i || [dict get $point load] != $j} continue
        set value [dict get $point values $field]
        if {$best eq "" || $value > $best} {
            set best $value
            set state [dict get $point state]
        }
    }
    if {$best eq ""} {
        error "no $field of $output at grid point $i $j"
    }
    return $state
}

proc ::char::group_points {cell corner group clock_results} {
    if {$group ni [groups $cell]} {
        error "[dict get $cell name]: no group $group"
    }
    switch -- $group {
        static {return [static_points $cell $corner]}
        pulse {return [pulse_points $cell $corner $clock_results]}
    }
    if {$group eq [dict get $cell clock]} {
        return [clock_points $cell $corner]
    }
    if {[is_static $cell]} {
        return [combinational_points $cell $corner $group]
    }
    return [data_points $cell $corner $group]
}

# the groups of a cell, each one ngspice run; pulse needs the clock group,
# and a static cell has neither
proc ::char::groups {cell} {
    set groups [list static]
    if {![is_static $cell]} {
        lappend groups [dict get $cell clock]
    }
    foreach arc [dict get $cell arcs] {
        set from [dict get $arc from]
        if {$from ni $groups} {lappend groups $from}
    }
    if {![is_static $cell]} {
        lappend groups pulse
    }
    return $groups
}

proc ::char::write_deck {cell corner netlist ports points title} {
    set lines [deck_head $cell $corner $netlist $ports $title]
    lappend lines .control
    set index 0
    foreach point $points {
        set load [expr {[dict exists $point load] ? [lindex $::char::loads [dict get $point load]] : 0.001}]
        lappend lines {*}[point_lines $cell $index [dict get $point waves] $load \
            [dict get $point end] [dict get $point measures]]
        incr index
    }
    lappend lines "echo \"END $index\"" quit .endc .end
    join $lines \n
}

# values of each point from an ngspice log; anything short of every point
# with every value, and the closing line, is an error
proc ::char::read_log {text points} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|Timestep too small|simulation\(s\) aborted|no such command|Unable to open|could not find} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set found {}
    set closed 0
    foreach line [split $text \n] {
        if {[regexp {^R (\d+)(.*)$} $line -> index rest]} {
            if {[dict exists $found $index]} {
                error "ngspice: point $index printed twice"
            }
            dict set found $index [regexp -all -inline {\S+} $rest]
        } elseif {[regexp {^END (\d+)\s*$} $line -> count]} {
            if {$count != [llength $points]} {
                error "ngspice: closing line counts $count points, the deck has [llength $points]"
            }
            set closed 1
        }
    }
    if {!$closed} {
        error "ngspice: output ends before the closing line"
    }
    set results {}
    set index 0
    foreach point $points {
        if {![dict exists $found $index]} {
            error "ngspice: no values for point $index"
        }
        set names [dict keys [dict get $point measures]]
        set values [dict get $found $index]
        if {[llength $values] != [llength $names]} {
            error "ngspice: point $index has [llength $values] values, not [llength $names]"
        }
        set named {}
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "ngspice: point $index: $name = \"$value\" is no number"
            }
            dict set named $name $value
        }
        dict set point values $named
        lappend results [dict remove $point waves measures]
        incr index
    }
    return $results
}

proc ::char::run_ngspice {deck folder} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [spiceinit]
    close $channel
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice in $folder: [lindex [split $message \n] 0]"
    }
    return $text
}

proc ::char::read_results_file {path} {
    set text [::formats::text $path]
    if {[catch {dict size $text}] || ![dict exists $text points]} {
        error "results $path: not a results file"
    }
    set index 0
    foreach point [dict get $text points] {
        if {[catch {dict get $point values} values] || [catch {dict size $values}]} {
            error "results $path: point $index has no values"
        }
        dict for {name value} $values {
            if {![string is double -strict $value]} {
                error "results $path: point $index: $name = \"$value\" is no number"
            }
        }
        incr index
    }
    return $text
}
