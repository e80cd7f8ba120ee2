namespace eval sizing {
    variable corners {
        tt_027C_1v80 {process tt vdd 1.80 temp 27}
        ss_125C_1v60 {process ss vdd 1.60 temp 125}
        ss_n40C_1v60 {process ss vdd 1.60 temp -40}
        ff_125C_1v95 {process ff vdd 1.95 temp 125}
        ff_n40C_1v95 {process ff vdd 1.95 temp -40}
    }

    # wiring estimate until the layout exists
    variable wiring {dynamic 1.0 internal 0.3 load 6.0}

    # source and drain length of the diffusion estimate, in um
    variable diffusion 0.26

    variable limit 0.8
    variable edge 0.05
    variable precharge_ns 1.0
    variable hold_ns 1000.0
    variable evaluate_ns 2.0
    variable jobs 3

    # cells: pins, legal states, and each dynamic node with its output,
    # its function and the sense in which every pin drives its network
    variable cells {
        carry {
            subckt scarp__carry_1
            file cells/scarp__carry_1.cdl
            pins {A B CI1 CI0}
            legal {!($CI1 && $CI0)}
            internal {X1 Y1 F1 X0 Y0 F0}
            keepers {XKEEP1 XKEEP0}
            nodes {
                D1 {output CO1 on {($A && $B) || ($CI1 && ($A || $B))}
                    sense {A + B + CI1 +}}
                D0 {output CO0 on {(!$A && !$B) || ($CI0 && (!$A || !$B))}
                    sense {A - B - CI0 +}}
            }
        }
        propagate {
            subckt scarp__propagate_1
            file cells/scarp__propagate_1.cdl
            pins {A B}
            legal {1}
            internal {X Y F}
            keepers {XKEEP}
            nodes {
                D {output P on {$A != $B} sense {A +- B +-}}
            }
        }
    }
}

# netlist

proc sizing::read_cdl {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set subckt ""
    set devices {}
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq ".SUBCKT"} {
            set subckt [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$keyword eq ".ENDS"} {
            set ended 1
        } elseif {[string match X* $keyword]} {
            if {[llength $words] != 8} {
                error "$path: unexpected device line: $line"
            }
            lassign $words name drain gate source bulk model width length
            if {![regexp {^W=([0-9.]+)$} $width -> width]
                || ![regexp {^L=([0-9.]+)$} $length -> length]} {
                error "$path: no W= and L= in: $line"
            }
            lappend devices $name [dict create nodes [list $drain $gate $source $bulk] \
                model $model w $width l $length]
        } else {
            error "$path: unparsed line: $line"
        }
    }
    if {$subckt eq "" || !$ended} {
        error "$path: no complete .SUBCKT"
    }
    return [dict create name $subckt ports $ports devices $devices]
}

proc sizing::resize {netlist sizes} {
    dict for {name size} $sizes {
        if {![dict exists $netlist devices $name]} {
            error "no device $name in [dict get $netlist name]"
        }
        dict for {key value} $size {
            dict set netlist devices $name $key $value
        }
    }
    return $netlist
}

proc sizing::subckt_text {netlist variant internal dynamic} {
    variable wiring
    variable diffusion
    set lines [list ".subckt $variant [dict get $netlist ports]"]
    dict for {name device} [dict get $netlist devices] {
        set w [dict get $device w]
        set l [dict get $device l]
        set line "$name [dict get $device nodes] [dict get $device model] w=$w l=$l"
        if {$diffusion > 0} {
            set area [format %.4f [expr {$w * $diffusion}]]
            set perimeter [format %.4f [expr {2.0 * ($w + $diffusion)}]]
            append line " ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        lappend lines $line
    }
    set index 0
    foreach node $internal {
        lappend lines "cw[incr index] $node VGND [dict get $wiring internal]f"
    }
    foreach node $dynamic {
        lappend lines "cw[incr index] $node VGND [dict get $wiring dynamic]f"
    }
    lappend lines ".ends $variant"
    return [join $lines \n]
}

# states

proc sizing::states {cell} {
    variable cells
    set pins [dict get $cells $cell pins]
    set legal [dict get $cells $cell legal]
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set index 0
        foreach pin $pins {
            dict set state $pin [expr {($code >> ($count - 1 - $index)) & 1}]
            incr index
        }
        if {[evaluate $legal $state]} {
            lappend states $state
        }
    }
    return $states
}

proc sizing::evaluate {expression state} {
    dict with state {
        return [expr $expression]
    }
}

proc sizing::node_on {cell node state} {
    variable cells
    return [evaluate [dict get $cells $cell nodes $node on] $state]
}

proc sizing::state_name {state} {
    set parts {}
    dict for {pin value} $state {
        lappend parts $pin=$value
    }
    return [join $parts ,]
}

# Hold levels of the keeper row: pins that are on stay at their rail, every
# off pin moves a share towards turning its device on, and pins that do not
# reach the node stay at their rail.
proc sizing::hold_levels {cell node state {share 0.3}} {
    variable cells
    set sense [dict get $cells $cell nodes $node sense]
    set levels {}
    dict for {pin value} $state {
        set level $value
        if {[dict exists $sense $pin]} {
            set polarity [dict get $sense $pin]
            set off [expr {($polarity eq "+" && !$value)
                || ($polarity eq "-" && $value) || $polarity eq "+-"}]
            if {$off} {
                set level [expr {$value ? 1.0 - $share : $share}]
            }
        }
        dict set levels $pin $level
    }
    return $levels
}

# picks

proc sizing::lowest {results} {
    if {[llength $results] == 0} {
        error "no results"
    }
    set best ""
    foreach {key value} $results {
        if {![string is double -strict $value]} {
            error "not a number for $key: $value"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

proc sizing::greatest {results} {
    if {[llength $results] == 0} {
        error "no results"
    }
    set best ""
    foreach {key value} $results {
        if {![string is double -strict $value]} {
            error "not a number for $key: $value"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# levels: width, then the least level over corners and states. Returns the
# narrowest passing width, its level, and the next narrower width and level.
proc sizing::narrowest {levels limit} {
    if {[llength $levels] == 0 || [llength $levels] % 2} {
        error "no keeper levels"
    }
    set chosen ""
    foreach {width level} $levels {
        if {![string is double -strict $width] || ![string is double -strict $level]} {
            error "not a number: $width $level"
        }
        if {$level >= $limit && ($chosen eq "" || $width < [lindex $chosen 0])} {
            set chosen [list $width $level]
        }
    }
    if {$chosen eq ""} {
        error "no keeper width reaches $limit"
    }
    set narrower ""
    foreach {width level} $levels {
        if {$width < [lindex $chosen 0] && ($narrower eq "" || $width > [lindex $narrower 0])} {
            set narrower [list $width $level]
        }
        if {$width > [lindex $chosen 0] && $level < $limit} {
            error "keeper $width is wider than [lindex $chosen 0] and fails"
        }
    }
    if {$narrower eq ""} {
        error "no narrower keeper was simulated below [lindex $chosen 0]"
    }
    return [concat $chosen $narrower]
}

# output

proc sizing::parse_results {text expected} {
    set results {}
    foreach line [split $text \n] {
        if {[regexp {^result\s+(\S+)\s+(.*)$} [string trim $line] -> key value]} {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "garbled result for $key: $value"
            }
            dict set results $key $value
        }
    }
    foreach key $expected {
        if {![dict exists $results $key]} {
            error "missing result $key"
        }
    }
    if {[dict size $results] != [llength $expected]} {
        error "unexpected results: [dict size $results] for [llength $expected] expected"
    }
    return $results
}

# benches

proc sizing::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.4gn $time] [format %.6g $value]
    }
    return "pwl([join $words " "])"
}

proc sizing::header {title corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "cannot read $library"
    }
    set process [dict get $corners $corner process]
    set vdd [dict get $corners $corner vdd]
    return [list "* $title $corner" \
        ".lib $library $process" \
        ".temp [dict get $corners $corner temp]" \
        ".option method=gear" \
        "vvdd vdd 0 $vdd"]
}

proc sizing::instance {cell copy variant drives} {
    variable cells
    variable wiring
    set ports [dict get [set [namespace current]::netlists] $cell ports]
    set lines {}
    set connections {}
    foreach port $ports {
        switch -- $port {
            VGND - VNB {lappend connections 0}
            VPWR - VPB {lappend connections vdd}
            CLK {lappend connections clk}
            default {lappend connections [string tolower $port]_$copy}
        }
    }
    lappend lines "x$copy $connections $variant"
    dict for {pin source} $drives {
        lappend lines "v${pin}_$copy [string tolower $pin]_$copy 0 $source"
    }
    dict for {node info} [dict get $cells $cell nodes] {
        set output [string tolower [dict get $info output]]
        lappend lines "cl${output}_$copy ${output}_$copy 0 [dict get $wiring load]f"
    }
    return $lines
}

proc sizing::variants {cell sizes} {
    variable cells
    variable netlists
    set texts {}
    set names {}
    set index 0
    foreach size $sizes {
        set variant [dict get $cells $cell subckt]_v$index
        set netlist [resize [dict get $netlists $cell] $size]
        lappend texts [subckt_text $netlist $variant [dict get $cells $cell internal] \
            [dict keys [dict get $cells $cell nodes]]]
        lappend names $variant
        incr index
    }
    return [list $names $texts]
}

# keeper row: every hold state of every node, for each sizing
proc sizing::keeper_bench {cell corner sizes {share 0.3}} {
    variable cells
    variable corners
    variable precharge_ns
    variable hold_ns
    variable edge
    set vdd [dict get $corners $corner vdd]
    lassign [variants $cell $sizes] names texts
    set lines [header "keeper bench $cell" $corner]
    lappend lines {*}$texts
    set stop [expr {$precharge_ns + $edge + $hold_ns}]
    lappend lines "vclk clk 0 [pwl [list 0 0 $precharge_ns 0 [expr {$precharge_ns + $edge}] $vdd $stop $vdd]]"
    set measures {}
    set keys {}
    set copy 0
    foreach variant $names {
        set index [lsearch -exact $names $variant]
        foreach state [states $cell] {
            dict for {node info} [dict get $cells $cell nodes] {
                if {[node_on $cell $node $state]} {
                    continue
                }
                set drives {}
                dict for {pin level} [hold_levels $cell $node $state $share] {
                    dict set drives $pin "dc [format %.6g [expr {$level * $vdd}]]"
                }
                lappend lines {*}[instance $cell $copy $variant $drives]
                set key k${index}_[string tolower $node]_$copy
                lappend measures "meas tran $key min v(x$copy.[string tolower $node]) from=${precharge_ns}n to=${stop}n"
                lappend keys $key [list size $index node $node state $state]
                incr copy
            }
        }
    }
    lappend lines ".control" "tran 10p ${stop}n 0 10n" {*}$measures
    foreach {key info} $keys {
        lappend lines "echo result $key \$&$key"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $keys]
}

# charge sharing: every pair of legal states whose second leaves a node off;
# operands change early or late in the second precharge
proc sizing::sharing_bench {cell corner sizes} {
    variable cells
    variable corners
    variable precharge_ns
    variable evaluate_ns
    variable edge
    set vdd [dict get $corners $corner vdd]
    lassign [variants $cell $sizes] names texts
    set lines [header "sharing bench $cell" $corner]
    lappend lines {*}$texts

    set rise1 $precharge_ns
    set fall1 [expr {$rise1 + $evaluate_ns}]
    set rise2 [expr {$fall1 + $precharge_ns}]
    set stop [expr {$rise2 + $evaluate_ns}]
    lappend lines "vclk clk 0 [pwl [list 0 0 $rise1 0 [expr {$rise1 + $edge}] $vdd \
        $fall1 $vdd [expr {$fall1 + $edge}] 0 $rise2 0 [expr {$rise2 + $edge}] $vdd $stop $vdd]]"
    set changes [list early [expr {$fall1 + $edge}] late [expr {$rise2 - 0.15}]]

    set measures {}
    set keys {}
    set copy 0
    set index 0
    foreach variant $names {
        foreach first [states $cell] {
            foreach second [states $cell] {
                set off {}
                dict for {node info} [dict get $cells $cell nodes] {
                    if {![node_on $cell $node $second]} {
                        lappend off $node
                    }
                }
                if {[llength $off] == 0} {
                    continue
                }
                foreach {change at} $changes {
                    set drives {}
                    foreach pin [dict get $cells $cell pins] {
                        set one [dict get $first $pin]
                        set two [dict get $second $pin]
                        if {[string match CI* $pin]} {
                            set points [list 0 0]
                            if {$one} {
                                lappend points [expr {$rise1 + 0.1}] 0 [expr {$rise1 + 0.1 + $edge}] $vdd \
                                    $fall1 $vdd [expr {$fall1 + $edge}] 0
                            }
                            if {$two} {
                                lappend points [expr {$rise2 + 0.1}] 0 [expr {$rise2 + 0.1 + $edge}] $vdd
                            }
                        } else {
                            set points [list 0 [expr {$one * $vdd}] $at [expr {$one * $vdd}] \
                                [expr {$at + $edge}] [expr {$two * $vdd}]]
                        }
                        lappend points $stop [lindex $points end]
                        dict set drives $pin [pwl $points]
                    }
                    lappend lines {*}[instance $cell $copy $variant $drives]
                    foreach node $off {
                        set key s${index}_[string tolower $node]_$copy
                        lappend measures "meas tran $key min v(x$copy.[string tolower $node]) from=${rise2}n to=${stop}n"
                        lappend keys $key [list size $index node $node first $first second $second change $change]
                    }
                    incr copy
                }
            }
        }
        incr index
    }
    lappend lines ".control" "tran 10p ${stop}n" {*}$measures
    foreach {key info} $keys {
        lappend lines "echo result $key \$&$key"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $keys]
}

# evaluation and precharge: every state that turns a node on
proc sizing::delay_bench {cell corner sizes} {
    variable cells
    variable corners
    variable precharge_ns
    variable evaluate_ns
    variable edge
    set vdd [dict get $corners $corner vdd]
    lassign [variants $cell $sizes] names texts
    set lines [header "delay bench $cell" $corner]
    lappend lines {*}$texts
    set rise $precharge_ns
    set fall [expr {$rise + $evaluate_ns}]
    set stop [expr {$fall + $precharge_ns}]
    lappend lines "vclk clk 0 [pwl [list 0 0 $rise 0 [expr {$rise + $edge}] $vdd \
        $fall $vdd [expr {$fall + $edge}] 0 $stop 0]]"
    set half [expr {$vdd / 2.0}]
    set tenth [expr {$vdd / 10.0}]
    set measures {}
    set keys {}
    set copy 0
    set index 0
    foreach variant $names {
        foreach state [states $cell] {
            set on {}
            dict for {node info} [dict get $cells $cell nodes] {
                if {[node_on $cell $node $state]} {
                    lappend on $node
                }
            }
            if {[llength $on] == 0} {
                continue
            }
            set drives {}
            dict for {pin value} $state {
                dict set drives $pin "dc [expr {$value * $vdd}]"
            }
            lappend lines {*}[instance $cell $copy $variant $drives]
            foreach node $on {
                set output [string tolower [dict get $cells $cell nodes $node output]]_$copy
                set key e${index}_[string tolower $node]_$copy
                lappend measures "meas tran $key trig v(clk) val=$half rise=1 targ v($output) val=$half rise=1"
                lappend keys $key [list size $index node $node state $state row evaluate]
                set key p${index}_[string tolower $node]_$copy
                lappend measures "meas tran $key trig v(clk) val=$half fall=1 targ v($output) val=$tenth fall=1"
                lappend keys $key [list size $index node $node state $state row precharge]
            }
            incr copy
        }
        incr index
    }
    lappend lines ".control" "tran 1p ${stop}n" {*}$measures
    foreach {key info} $keys {
        lappend lines "echo result $key \$&$key"
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $keys]
}

# running

proc sizing::prepare {work} {
    file mkdir $work
    set channel [open [file join $work .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    close $channel
}

# jobs: name, deck text, keys. Runs at most $jobs ngspice processes at once
# and returns name, results.
proc sizing::run_all {work jobs_list} {
    variable jobs
    variable pending
    variable output
    variable finished
    prepare $work
    array unset ::auto_execs ngspice
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set queue $jobs_list
    set running 0
    array unset output
    array unset finished
    set names {}
    set expected {}
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue name deck keys]
            lappend names $name
            dict set expected $name [dict keys $keys]
            set path [file join $work $name.sp]
            set channel [open $path w]
            puts $channel $deck
            close $channel
            set pipe [open "|[list sh -c "cd [list $work] && OMP_NUM_THREADS=1 exec ngspice -b [list $name.sp] 2>&1"]" r]
            fconfigure $pipe -blocking 0
            set output($name) ""
            fileevent $pipe readable [list [namespace current]::collect $pipe $name]
            incr running
        }
        vwait [namespace current]::finished_event
        incr running -1
    }
    set results {}
    set failures {}
    foreach name $names {
        set channel [open [file join $work $name.log] w]
        puts -nonewline $channel $output($name)
        close $channel
        if {$finished($name) ne ""} {
            lappend failures "$name: ngspice failed: $finished($name)"
            continue
        }
        if {[catch {parse_results $output($name) [dict get $expected $name]} parsed]} {
            lappend failures "$name: $parsed"
            continue
        }
        dict set results $name $parsed
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $results
}

proc sizing::collect {pipe name} {
    variable output
    variable finished
    append output($name) [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            set finished($name) $message
        } else {
            set finished($name) ""
        }
        set [namespace current]::finished_event $name
    }
}

proc sizing::load {root} {
    variable cells
    variable netlists
    set netlists {}
    dict for {cell info} $cells {
        dict set netlists $cell [read_cdl [file join $root [dict get $info file]]]
    }
}
