namespace eval estimate {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable prefix sky130_fd_sc_hs__
    variable subset {inv_1 inv_2 inv_4 buf_1 buf_2 buf_4 nand2_1 nor2_1 and2_1 or2_1
        xor2_1 xnor2_1 maj3_1 fa_1 dfxtp_1 conb_1}
    variable top estimate_adder8
    variable cells {}
    variable tolerance 1e-4
}

foreach part {formats/liberty.tcl formats/toml.tcl char/corners.tcl char/models.tcl char/simulate.tcl
    char/settings.tcl study/common.tcl} {
    source [file join $estimate::root $part]
}

# synthesis

# every cell of the library outside the subset, as the flow's DONT_USE list names them
proc estimate::dont_use {text subset prefix} {
    set names [lsort -unique [regexp -all -inline "cell\\s*\\(\\s*\"?${prefix}\[A-Za-z0-9_\]+" $text]]
    set names [lmap name $names {regsub "^cell\\s*\\(\\s*\"?" $name ""}]
    if {[llength $names] == 0} {
        error "the library has no $prefix cells"
    }
    foreach cell $subset {
        if {"$prefix$cell" ni $names} {
            error "the library has no $prefix$cell"
        }
    }
    lmap name $names {
        if {[string range $name [string length $prefix] end] in $subset} continue
        set name
    }
}

proc estimate::yosys_script {source liberty excluded netlist} {
    variable top
    variable prefix
    set options [join [lmap name $excluded {string cat "-dont_use " $name}]]
    join [list \
        "read_verilog $source" \
        "read_liberty -lib $liberty" \
        "synth -top $top -flatten" \
        "dfflibmap -liberty $liberty $options" \
        "abc -liberty $liberty $options" \
        "hilomap -hicell ${prefix}conb_1 HI -locell ${prefix}conb_1 LO" \
        "opt_clean -purge" \
        "stat -liberty $liberty" \
        "write_verilog -noattr $netlist"] \n
}

# one register-to-register path at a fixed wire load on every net, then every pin of every net
proc estimate::sta_script {liberty netlist wire} {
    variable top
    join [list \
        "read_liberty $liberty" \
        "read_verilog $netlist" \
        "link_design $top" \
        "create_clock -name clk -period 10 \[get_ports clk\]" \
        "set_load [format %g [expr {$wire / 1000.0}]] \[get_nets *\]" \
        "report_checks -path_delay max -from \[all_registers -clock_pins\] -to \[all_registers -data_pins\]\
            -fields {cap slew input_pins} -digits 4" \
        "foreach net \[get_nets *\] \{" \
        "    foreach pin \[get_pins -of_objects \$net\] \{" \
        "        puts \"connect \[get_full_name \$net\] \[get_full_name \$pin\]\
            \[get_property \$pin direction\] \[get_property \[get_cells -of_objects \$pin\] ref_name\]\"" \
        "    \}" \
        "\}"] \n
}

# the report of one path: its pins in order, arrival and setup, and the nets' pins
proc estimate::read_report {text} {
    set pins {}
    set arrival ""
    set setup ""
    set connections {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^connect\s+(\S+)\s+(\S+)\s+(input|output)\s+(\S+)$} $line -> net pin direction cell]} {
            dict lappend connections $net [list $pin $direction $cell]
            continue
        }
        if {[string match "Startpoint:*" $line]} {
            if {$inside || [llength $pins]} {
                error "the report holds more than one path"
            }
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[regexp {^([-0-9.]+)\s+data arrival time$} $line -> value]} {
            set arrival $value
            set inside 0
            continue
        }
        if {[regexp {^(.*)\s([v^])\s+(\S+)/(\S+)\s+\((\S+)\)$} $line -> numbers edge instance pin cell]} {
            set numbers [regexp -all -inline {\S+} $numbers]
            foreach value $numbers {
                if {![string is double -strict $value]} {
                    error "can't read the path line \"$line\""
                }
            }
            switch [llength $numbers] {
                3 {set cap ""}
                4 {set numbers [lassign $numbers cap]}
                default {error "can't read the path line \"$line\""}
            }
            lassign $numbers slew delay time
            lappend pins [dict create instance $instance pin $pin cell $cell \
                edge [expr {$edge eq "^" ? "rise" : "fall"}] cap $cap slew $slew delay $delay time $time]
        }
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+library setup time$} $line -> value]} {
            if {$setup ne ""} {
                error "the report has two setup times"
            }
            set setup [expr {-$value}]
        }
    }
    if {[llength $pins] < 3} {
        error "the report holds no register-to-register path"
    }
    if {$arrival eq ""} {
        error "the report has no data arrival time"
    }
    if {$setup eq ""} {
        error "the report has no library setup time"
    }
    if {[dict size $connections] == 0} {
        error "the report lists no net connections"
    }
    dict create pins $pins arrival $arrival setup $setup connections $connections
}

# the path as stages: the launching register's CLK to Q, then each cell from input to output
proc estimate::stages {report} {
    set pins [dict get $report pins]
    if {[llength $pins] % 2 == 0} {
        error "the path has [llength $pins] pins, not pairs of input and output and an endpoint"
    }
    set stages {}
    foreach {in out} [lrange $pins 0 end-1] {
        if {[dict get $in instance] ne [dict get $out instance]} {
            error "the path leaves [dict get $in instance] at [dict get $out instance]"
        }
        lappend stages [dict create instance [dict get $in instance] cell [dict get $in cell] \
            input [dict get $in pin] output [dict get $out pin] \
            in_edge [dict get $in edge] out_edge [dict get $out edge] \
            cap [dict get $out cap] delay [dict get $out delay]]
    }
    set end [lindex $pins end]
    list $stages [dict create instance [dict get $end instance] cell [dict get $end cell] \
        pin [dict get $end pin] edge [dict get $end edge]]
}

# the pins that a stage's output drives, from the listed connections
proc estimate::fanout {connections instance pin} {
    dict for {net members} $connections {
        if {[list $instance/$pin output] ni [lmap member $members {lrange $member 0 1}]} continue
        return [lmap member $members {
            lassign $member name direction cell
            if {$direction ne "input"} continue
            lassign [split $name /] other other_pin
            list $other $other_pin $cell
        }]
    }
    error "no net is driven by $instance/$pin"
}

# each stage's load off the path and the side states that pass its edge; the
# pins and the wire must add up to the report's load within 0.1 fF, twice its rounding
proc estimate::prepare {stages end connections liberty wire} {
    variable tolerance
    set count [llength $stages]
    for {set index 0} {$index < $count} {incr index} {
        set stage [lindex $stages $index]
        if {$index + 1 < $count} {
            set next [list [dict get [lindex $stages $index+1] instance] [dict get [lindex $stages $index+1] input]]
        } else {
            set next {}
        }
        set all [expr {$wire / 1000.0}]
        set load $all
        foreach member [fanout $connections [dict get $stage instance] [dict get $stage output]] {
            lassign $member instance pin cell
            set capacitance [pin_capacitance $liberty $cell $pin]
            set all [expr {$all + $capacitance}]
            if {[list $instance $pin] ne $next} {
                set load [expr {$load + $capacitance}]
            }
        }
        if {abs($all - [dict get $stage cap]) > $tolerance} {
            error "the load of [dict get $stage instance] is [dict get $stage cap] pF in the report,\
                [format %.5f $all] pF from the pins and the wire"
        }

        set pins [cell_pins $liberty [dict get $stage cell]]
        if {$index == 0} {
            set states [list {}]
        } else {
            set inputs [lmap {pin data} $pins {if {[dict get $data direction] ne "input"} continue; set pin}]
            set states [side_states [dict get $pins [dict get $stage output] function] $inputs \
                [dict get $stage input] [dict get $stage in_edge] [dict get $stage out_edge]]
        }
        lset stages $index [dict merge $stage [dict create load $load states $states]]
    }
    set last [lindex $stages end]
    set ends [lmap member [fanout $connections [dict get $last instance] [dict get $last output]] {lrange $member 0 1}]
    if {[list [dict get $end instance] [dict get $end pin]] ni $ends} {
        error "[dict get $last instance] does not drive the endpoint [dict get $end instance]/[dict get $end pin]"
    }
    return $stages
}

# library data

proc estimate::cell_pins {liberty cell} {
    variable cells
    if {![dict exists $cells $liberty $cell]} {
        set pins {}
        foreach group [::liberty::groups [::liberty::read_cell $liberty $cell] pin] {
            dict set pins [lindex $group 1] [dict create \
                direction [::liberty::attribute $group direction] \
                function [::liberty::attribute $group function] \
                capacitance [::liberty::attribute $group capacitance]]
        }
        dict set cells $liberty $cell $pins
    }
    dict get $cells $liberty $cell
}

proc estimate::pin_capacitance {liberty cell pin} {
    set pins [cell_pins $liberty $cell]
    if {![dict exists $pins $pin]} {
        error "$cell has no pin $pin"
    }
    set value [dict get $pins $pin capacitance]
    if {![string is double -strict $value]} {
        error "pin $pin of $cell has capacitance \"$value\""
    }
    return $value
}

# a Liberty function of 0 and 1 values
proc estimate::evaluate {function values} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^+()]|\S} $function]
    if {[llength $tokens] == 0} {
        error "empty function"
    }
    set expression {}
    foreach token $tokens {
        switch -- $token {
            ! {append expression !}
            & {append expression " && "}
            | - + {append expression " || "}
            ^ {append expression " ^ "}
            ( - ) {append expression $token}
            default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
                    error "can't read \"$token\" in the function $function"
                }
                if {![dict exists $values $token]} {
                    error "the function $function needs a value for $token"
                }
                append expression [expr {[dict get $values $token] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr $expression} value]} {
        error "can't evaluate the function $function"
    }
    expr {$value ? 1 : 0}
}

# every level of the other inputs under which the edge at input passes to the output with its edge
proc estimate::side_states {function inputs input in_edge out_edge} {
    set others [lmap pin $inputs {if {$pin eq $input} continue; set pin}]
    set before [expr {$in_edge eq "rise" ? 0 : 1}]
    set after [expr {1 - $before}]
    set wanted [expr {$out_edge eq "rise" ? {0 1} : {1 0}}]
    set states {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set state {}
        set index 0
        foreach pin $others {
            dict set state $pin [expr {($code >> $index) & 1}]
            incr index
        }
        set levels [list [evaluate $function [dict replace $state $input $before]] \
            [evaluate $function [dict replace $state $input $after]]]
        if {$levels eq $wanted} {
            lappend states $state
        }
    }
    if {[llength $states] == 0} {
        error "no state of {$others} passes a $in_edge at $input to a $out_edge of $function"
    }
    return $states
}

# spice

# every cell as drawn, devices only, extracted by magic from the platform's GDS
proc estimate::extract_cells {gds cells work} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    file mkdir $work
    set script [file join $work extract.tcl]
    set channel [open $script w]
    puts $channel "gds readonly true"
    puts $channel "gds read $gds"
    foreach cell $cells {
        puts $channel "load $cell"
        puts $channel "extract all"
        puts $channel "ext2spice lvs"
        puts $channel "ext2spice -o $cell.spice $cell"
    }
    puts $channel "quit -noprompt"
    close $channel
    set here [pwd]
    cd $work
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& magic.log} message]
    cd $here
    if {$failed} {
        error "magic failed, see [file join $work magic.log]: [lindex [split $message \n] 0]"
    }
    set text ""
    foreach cell $cells {
        append text [::formats::text [file join $work $cell.spice]] \n
    }
    set path [file join $work cells.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc estimate::subckt_ports {text cell} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "the netlist has no subcircuit $cell"
}

# the path's cells and loads, one copy for each side state, under one clock
proc estimate::path_lines {stages copies liberty netlist_text} {
    set lines {}
    set probes {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set names {}
        set index 0
        foreach stage $stages {
            set cell [dict get $stage cell]
            set pins [cell_pins $liberty $cell]
            set states [dict get $stage states]
            set state [lindex $states [expr {min($copy, [llength $states] - 1)}]]
            set output n${copy}_$index
            set map [dict create VPWR vpwr VPB vpwr VGND 0 VNB 0 [dict get $stage output] $output]
            if {$index == 0} {
                dict set map [dict get $stage input] clk
                dict set map D d
            } else {
                dict set map [dict get $stage input] n${copy}_[expr {$index - 1}]
            }
            dict for {pin level} $state {
                dict set map $pin [expr {$level ? "vpwr" : "0"}]
            }
            set ports [subckt_ports $netlist_text $cell]
            set nets [lmap port $ports {
                if {[dict exists $map $port]} {
                    dict get $map $port
                } elseif {[dict exists $pins $port] && [dict get $pins $port direction] eq "output"} {
                    string cat open_${copy}_${index}_$port
                } else {
                    error "pin $port of $cell has no net"
                }
            }]
            lappend lines "x${copy}_$index [join $nets] $cell"
            lappend lines "c${copy}_$index $output 0 [format %.6gf [expr {[dict get $stage load] * 1000}]]"
            lappend names $output
            incr index
        }
        lappend probes $names
    }
    list $lines $probes
}

# one transient: the first CLK edge sets the launching register, the second launches the edge (ns)
proc estimate::deck {corner netlist stages copies liberty netlist_text} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set ramp 0.05
    set launch 10
    set q_edge [dict get [lindex $stages 0] out_edge]
    set end_edge [dict get [lindex $stages end] out_edge]
    set d_after [expr {$q_edge eq "rise" ? $vdd : 0}]
    set d_before [expr {$q_edge eq "rise" ? 0 : $vdd}]

    set lines [::char::deck_start $corner $netlist "peer path estimate at [dict get $corner name]"]
    lappend lines "vvpwr vpwr 0 $vdd"
    lappend lines "vclk clk 0 pwl(0 0 1n 0 [expr {1 + $ramp}]n $vdd 5n $vdd [expr {5 + $ramp}]n 0\
        ${launch}n 0 [expr {$launch + $ramp}]n $vdd)"
    lappend lines "vd d 0 pwl(0 $d_before 6n $d_before [expr {6 + $ramp}]n $d_after)"
    lassign [path_lines $stages $copies $liberty $netlist_text] cells probes
    lappend lines {*}$cells

    lappend lines .control "tran $::char::time_step 20n"
    set names {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        lappend lines "meas tran clkq$copy trig v(clk) val=$half rise=2 targ v([lindex $probes $copy 0]) val=$half\
            td=${launch}n $q_edge=1"
        lappend lines "meas tran path$copy trig v(clk) val=$half rise=2 targ v([lindex $probes $copy end]) val=$half\
            td=${launch}n $end_edge=1"
        lappend lines "echo \"result clkq$copy \$&clkq$copy\"" "echo \"result path$copy \$&path$copy\""
        lappend names clkq$copy path$copy
    }
    lappend lines .endc .end
    list [join $lines \n] $names
}

# the slowest copy's clock-to-Q and logic delay, in ns
proc estimate::worst_copy {results copies} {
    set totals {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        foreach name [list clkq$copy path$copy] {
            if {[dict get $results $name] <= 0} {
                error "$name is [dict get $results $name], not a delay"
            }
        }
        lappend totals $copy [dict get $results path$copy]
    }
    set copy [lindex [study::greatest $totals] 0]
    set clkq [expr {[dict get $results clkq$copy] * 1e9}]
    set path [expr {[dict get $results path$copy] * 1e9}]
    list $copy $clkq [expr {$path - $clkq}]
}

# running

proc estimate::run_tool {work name command} {
    set log [file join $work $name.log]
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$command >& $log} message]
    cd $here
    if {$failed} {
        error "$name failed, see $log: [lindex [split $message \n] 0]"
    }
    ::formats::text $log
}

proc estimate::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc estimate::main {arguments} {
    variable root
    variable subset
    variable prefix
    set work [file normalize [study::option $arguments -work [file join $root build estimate]]]
    set wire [study::option $arguments -wire 2.0]
    set corner_names [study::option $arguments -corners {tt_027C_1v80 ss_125C_1v60 ss_n40C_1v60 ff_125C_1v95 ff_n40C_1v95}]
    set reference [study::option $arguments -reference tt_027C_1v80]
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    set platform [file join $::env(FLOW_HOME) platforms sky130hs]
    set liberty [file join $platform lib ${prefix}tt_025C_1v80.lib]
    set gds [file join $platform gds sky130_fd_sc_hs.gds]
    if {![string is double -strict $wire] || $wire < 0} {
        error "-wire takes femtofarads, not $wire"
    }
    if {$reference ni $corner_names} {
        error "the reference corner $reference is not among the corners"
    }
    file mkdir $work

    set excluded [dont_use [::formats::text $liberty] $subset $prefix]
    set netlist [file join $work netlist.v]
    write [file join $work synth.ys] [yosys_script [file join $root study estimate peer.v] $liberty $excluded $netlist]
    run_tool $work yosys {yosys -q -l yosys.log synth.ys}

    write [file join $work sta.tcl] [sta_script $liberty $netlist $wire]
    set report [read_report [run_tool $work sta {sta -no_init -exit sta.tcl}]]
    lassign [stages $report] stages end

    set stages [prepare $stages $end [dict get $report connections] $liberty $wire]
    set copies [tcl::mathfunc::max {*}[lmap stage $stages {llength [dict get $stage states]}]]

    set cells [lsort -unique [lmap stage $stages {dict get $stage cell}]]
    set models_netlist [extract_cells $gds $cells [file join $work cells]]
    set netlist_text [::formats::text $models_netlist]

    set corners [::char::read_corners [file join $root signoff delayline.limits.toml]]
    set results {}
    foreach name $corner_names {
        set corner [::char::find_corner $corners $name]
        lassign [deck $corner $models_netlist $stages $copies $liberty $netlist_text] text names
        set log [::char::run_ngspice $text [file join $work $name]]
        dict set results $name [worst_copy [study::spice_results $log result $names] $copies]
    }

    set setup [dict get $report setup]
    set reference_logic [lindex [dict get $results $reference] 2]
    set path [join [lmap stage $stages {
        string cat [dict get $stage cell] " " [dict get $stage input] "->" [dict get $stage output] " ([dict get $stage out_edge])"
    }] ", "]
    set lines [list "path: $path, then [dict get $end cell] [dict get $end pin] ([dict get $end edge])" \
        "wire: $wire fF on every net"]
    for {set copy 0} {$copy < $copies} {incr copy} {
        set states [lmap stage [lrange $stages 1 end] {
            set choices [dict get $stage states]
            lindex $choices [expr {min($copy, [llength $choices] - 1)}]
        }]
        lappend lines "side states of copy $copy, stage by stage: [join [lmap state $states {string cat "{" $state "}"}]]"
    }
    lappend lines [format "%-22s %8s %8s %8s %8s %7s %5s" corner clk-to-Q logic setup total ratio copy] \
        [format "%-22s %8.1f %8.1f %8.1f %8.1f %7s %5s" "liberty tt 25 C (sta)" \
            [expr {[dict get [lindex $stages 0] delay] * 1000}] \
            [expr {([dict get $report arrival] - [dict get [lindex $stages 0] delay]) * 1000}] \
            [expr {$setup * 1000}] [expr {([dict get $report arrival] + $setup) * 1000}] - -]
    foreach name $corner_names {
        lassign [dict get $results $name] copy clkq logic
        set ratio [expr {$logic / $reference_logic}]
        set corner_setup [expr {$setup * $ratio}]
        lappend lines [format "%-22s %8.1f %8.1f %8.1f %8.1f %7.3f %5d" $name \
            [expr {$clkq * 1000}] [expr {$logic * 1000}] [expr {$corner_setup * 1000}] \
            [expr {($clkq + $logic + $corner_setup) * 1000}] $ratio $copy]
    }
    write [file join $work results.txt] [join $lines \n]
    puts [join $lines \n]
}
