namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable library domino
    variable limits signoff/domino.limits.toml

    # wiring estimate until the layout exists
    variable wiring {dynamic 1.0 internal 0.3 load 6.0}

    # source and drain length of the diffusion estimate, in um
    variable diffusion 0.26

    variable edge 0.05
    variable precharge_ns 1.0
    variable hold_ns 1000.0
    variable evaluate_ns 2.0
    variable jobs 3

    variable cells {}
    variable corners {}
}

foreach part {formats/cdl.tcl formats/toml.tcl char/logic.tcl char/description.tcl
    char/corners.tcl char/models.tcl study/common.tcl} {
    source [file join $sizing::root $part]
}

# cells

proc sizing::load {root} {
    variable library
    variable limits
    variable cells
    variable corners
    set path [file join $root $limits]
    set corners {}
    foreach corner [::char::read_corners $path] {
        dict set corners [dict get $corner name] $corner
    }
    set rows [::toml::read $path]
    set cells {}
    set folder [file join $root cells]
    foreach name [::char::library_cells $folder $library] {
        set short [short_name $name]
        if {[dict exists $cells $short]} {
            error "$name and [dict get $cells $short name] are both known as $short"
        }
        set cell [describe [file join $folder $name.char.tcl] [file join $folder $name.cdl]]
        dict set cell limit [keeper_limit $rows $short $path]
        dict set cells $short $cell
    }
}

# the least keeper level of a cell, from its keeper row in the limits
proc sizing::keeper_limit {rows short path} {
    set spec [expr {[dict exists $rows spec] ? [dict get $rows spec] : {}}]
    foreach row $spec {
        if {[dict get $row name] ne "keeper_$short"} continue
        if {![dict exists $row min] || ![string is double -strict [dict get $row min]]} {
            error "$path: row keeper_$short has no numeric min"
        }
        return [dict get $row min]
    }
    error "$path: no row keeper_$short"
}

proc sizing::short_name {name} {
    if {![regexp {^[^_]+__(.+)_[0-9]+$} $name -> short]} {
        error "$name is not of the form LIBRARY__NAME_DRIVE"
    }
    return $short
}

# a cell as the study uses it, from its description and its schematic
proc sizing::describe {description schematic} {
    set cell [::char::read_description $description]
    set name [dict get $cell name]
    set netlist [netlist $schematic $name]
    if {[dict get $netlist ports] ne [dict get $cell ports]} {
        error "$schematic: ports of $name {[dict get $netlist ports]}\
            differ from the description's {[dict get $cell ports]}"
    }
    if {[dict size [dict get $cell dynamic]] == 0} {
        error "$description: $name has no dynamic node"
    }

    set pins [dict get $cell inputs]
    set clock [dict get $cell clock]
    set nets [nets $netlist]
    set nodes {}
    dict for {node output} [dict get $cell dynamic] {
        if {$node ni $nets} {
            error "$schematic: $name has no net $node for its dynamic node"
        }
        set function [dict get $cell functions $output]
        dict set nodes $node [dict create output $output function $function \
            sense [senses $function $pins $clock]]
    }

    set keepers [keepers $netlist]
    if {[llength $keepers] == 0} {
        error "$schematic: $name has no keeper (pfet_01v8_hvt)"
    }
    dict create name $name description $cell netlist $netlist pins $pins clock $clock \
        power [dict get $cell power] ground [dict get $cell ground] nodes $nodes \
        keepers $keepers internal [internal_nodes $netlist [dict keys $nodes]] \
        rising [rising_pins $pins $nodes]
}

# sense of each pin on a node whose function is given: + if raising the pin
# can turn the node on, - if it can turn it off, +- if both
proc sizing::senses {function pins clock} {
    set senses {}
    foreach pin $pins {
        set on 0
        set off 0
        foreach values [::char::assignments [lsearch -all -inline -not -exact $pins $pin]] {
            dict set values $clock 1
            set low [::char::evaluate $function [dict replace $values $pin 0]]
            set high [::char::evaluate $function [dict replace $values $pin 1]]
            if {$high > $low} {set on 1}
            if {$high < $low} {set off 1}
        }
        if {$on || $off} {
            dict set senses $pin [expr {$on ? "+" : ""}][expr {$off ? "-" : ""}]
        }
    }
    return $senses
}

# Pins that only ever turn a node on are taken to come from an earlier domino
# stage, so the sharing bench holds them low in precharge and raises them
# after CLK.
proc sizing::rising_pins {pins nodes} {
    set rising {}
    foreach pin $pins {
        set senses {}
        dict for {node info} $nodes {
            if {[dict exists $info sense $pin]} {
                lappend senses [dict get $info sense $pin]
            }
        }
        if {[llength $senses] > 0 && [lsort -unique $senses] eq "+"} {
            lappend rising $pin
        }
    }
    return $rising
}

# corners

# delay rows run at the typical corners and at the hottest slow one
proc sizing::delay_corners {corners} {
    set typical {}
    set slow ""
    dict for {name corner} $corners {
        switch -- [dict get $corner process] {
            tt {
                lappend typical $name
            }
            ss {
                if {$slow eq "" || [dict get $corner temp] > [dict get $corners $slow temp]} {
                    set slow $name
                }
            }
        }
    }
    concat $typical $slow
}

# netlist

proc sizing::netlist {path subckt} {
    set netlist [::cdl::subckt [::cdl::read $path] $subckt $path]
    dict for {name device} [dict get $netlist devices] {
        if {[dict get $device model] eq "" || [llength [dict get $device nodes]] != 4} {
            error "$path:[dict get $device line]: $name is no transistor"
        }
        if {[catch {::cdl::size $device $name} message]} {
            error "$path: $message"
        }
        foreach key [dict keys [dict get $device params]] {
            if {$key ni {w l}} {
                error "$path:[dict get $device line]: $name has [string toupper $key],\
                    which the benches would drop"
            }
        }
    }
    dict set netlist name $subckt
    return $netlist
}

proc sizing::nets {netlist} {
    set nets {}
    dict for {name device} [dict get $netlist devices] {
        foreach net [dict get $device nodes] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc sizing::keepers {netlist} {
    set keepers {}
    dict for {name device} [dict get $netlist devices] {
        if {[string match *pfet_01v8_hvt [dict get $device model]]} {
            lappend keepers $name
        }
    }
    return $keepers
}

# nets inside the evaluate stacks: no port, no dynamic node, and only nfet
# sources and drains on them
proc sizing::internal_nodes {netlist dynamic} {
    set other [concat [dict get $netlist ports] $dynamic]
    set stack {}
    dict for {name device} [dict get $netlist devices] {
        set nfet [string match *nfet* [dict get $device model]]
        foreach net [dict get $device nodes] terminal {drain gate source bulk} {
            if {$nfet && $terminal in {drain source}} {
                if {$net ni $stack} {
                    lappend stack $net
                }
            } elseif {$net ni $other} {
                lappend other $net
            }
        }
    }
    lmap net $stack {
        if {$net in $other} continue
        set net
    }
}

proc sizing::resize {netlist sizes} {
    dict for {name size} $sizes {
        if {![dict exists $netlist devices $name]} {
            error "no device $name in [dict get $netlist name]"
        }
        dict for {key value} $size {
            dict set netlist devices $name params $key $value
        }
    }
    return $netlist
}

proc sizing::subckt_text {netlist variant internal dynamic ground} {
    variable wiring
    variable diffusion
    set lines [list ".subckt $variant [dict get $netlist ports]"]
    dict for {name device} [dict get $netlist devices] {
        lassign [::cdl::size $device $name] w l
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
        lappend lines "cw[incr index] $node $ground [dict get $wiring internal]f"
    }
    foreach node $dynamic {
        lappend lines "cw[incr index] $node $ground [dict get $wiring dynamic]f"
    }
    lappend lines ".ends $variant"
    return [join $lines \n]
}

# states

# legal states of the pins while CLK is high, in binary order of the pins
proc sizing::states {cell} {
    variable cells
    set description [dict get $cells $cell description]
    set clock [dict get $description clock]
    lmap values [::char::legal_states $description] {
        if {![dict get $values $clock]} continue
        dict remove $values $clock
    }
}

proc sizing::node_on {cell node state} {
    variable cells
    set function [dict get $cells $cell nodes $node function]
    ::char::evaluate $function [dict replace $state [dict get $cells $cell clock] 1]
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
    study::greatest $results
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
    study::echoed $text result $expected
}

# benches

proc sizing::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.4gn $time] [format %.6g $value]
    }
    return "pwl([join $words " "])"
}

# the control block that runs one transient and echoes each measure as a result
proc sizing::deck_text {lines tran measures keys} {
    lappend lines ".control" $tran {*}$measures
    foreach {key info} $keys {
        lappend lines "echo result $key \$&$key"
    }
    lappend lines ".endc" ".end"
    list [join $lines \n] $keys
}

proc sizing::header {title corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner"
    }
    set info [dict get $corners $corner]
    return [list "* $title $corner" \
        {*}[::char::model_lines $info] \
        ".temp [dict get $info temp]" \
        ".option method=gear" \
        "vvdd vdd 0 [dict get $info vdd]"]
}

proc sizing::instance {cell copy variant drives {load ""}} {
    variable cells
    variable wiring
    if {$load eq ""} {
        set load [dict get $wiring load]
    }
    set lines {}
    set connections {}
    foreach port [dict get $cells $cell netlist ports] {
        if {$port in [dict get $cells $cell ground]} {
            lappend connections 0
        } elseif {$port in [dict get $cells $cell power]} {
            lappend connections vdd
        } elseif {$port eq [dict get $cells $cell clock]} {
            lappend connections clk
        } else {
            lappend connections [string tolower $port]_$copy
        }
    }
    lappend lines "x$copy $connections $variant"
    dict for {pin source} $drives {
        lappend lines "v${pin}_$copy [string tolower $pin]_$copy 0 $source"
    }
    dict for {node info} [dict get $cells $cell nodes] {
        set output [string tolower [dict get $info output]]
        lappend lines "cl${output}_$copy ${output}_$copy 0 ${load}f"
    }
    return $lines
}

proc sizing::variants {cell sizes} {
    variable cells
    set texts {}
    set names {}
    set index 0
    foreach size $sizes {
        set variant [dict get $cells $cell name]_v$index
        set netlist [resize [dict get $cells $cell netlist] $size]
        lappend texts [subckt_text $netlist $variant [dict get $cells $cell internal] \
            [dict keys [dict get $cells $cell nodes]] [lindex [dict get $cells $cell ground] 0]]
        lappend names $variant
        incr index
    }
    return [list $names $texts]
}

# keeper row: every hold state of every node, for each sizing
proc sizing::keeper_bench {cell corner sizes {share 0.3}} {
    lassign [variants $cell $sizes] names texts
    keeper_deck $cell $corner $names $texts $share
}

# the keeper row around subcircuits given as text, each with the cell's ports
proc sizing::keeper_deck {cell corner names texts {share 0.3} {load ""}} {
    variable cells
    variable corners
    variable precharge_ns
    variable hold_ns
    variable edge
    set vdd [dict get $corners $corner vdd]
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
                lappend lines {*}[instance $cell $copy $variant $drives $load]
                set key k${index}_[string tolower $node]_$copy
                lappend measures "meas tran $key min v(x$copy.[string tolower $node]) from=${precharge_ns}n to=${stop}n"
                lappend keys $key [list size $index node $node state $state]
                incr copy
            }
        }
    }
    deck_text $lines "tran 10p ${stop}n 0 10n" $measures $keys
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
                        if {$pin in [dict get $cells $cell rising]} {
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
    deck_text $lines "tran 10p ${stop}n" $measures $keys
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
    deck_text $lines "tran 1p ${stop}n" $measures $keys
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

# sizes of the output stage sweep, one width for every listed device at a
# time, and the other inputs' levels from a state such as {A=0 B=1}
proc sizing::output_setup {cell devices widths state input} {
    variable cells
    set sizes {}
    foreach width $widths {
        if {![string is double -strict $width] || $width <= 0} {
            error "width '$width' is not a positive number"
        }
        set size {}
        foreach device $devices {
            if {![dict exists $cells $cell netlist devices $device]} {
                error "$cell has no device $device"
            }
            dict set size $device w $width
        }
        lappend sizes $size
    }
    set pins [dict get $cells $cell description inputs]
    if {$input ni $pins} {
        error "$input is no input of $cell"
    }
    set drives {}
    foreach setting $state {
        if {![regexp {^(\w+)=([01])$} $setting -> pin value] || $pin ni $pins || $pin eq $input} {
            error "state '$setting' does not set another input of $cell to 0 or 1"
        }
        dict set drives $pin $value
    }
    if {[dict size $drives] != [llength $pins] - 1} {
        error "state '$state' does not set every input of $cell but $input"
    }
    list $sizes $drives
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
