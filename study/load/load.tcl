#!/usr/bin/env tclsh

namespace eval rails {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {formats/cdl.tcl formats/liberty.tcl study/common.tcl} {
    source [file join $rails::root $part]
}

# routed block

# instance masters and nets of a DEF: each net with its connections and its
# routed wires, a wire being {layer {x y x y ...}} in um
proc rails::read_def {path} {
    set text [::formats::text $path]
    if {![regexp -line {^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $text -> units]} {
        error "$path: no UNITS DISTANCE MICRONS"
    }
    set masters {}
    foreach statement [Section $text COMPONENTS $path] {
        if {![regexp {^-\s+(\S+)\s+(\S+)} $statement -> instance master]} {
            error "$path: can't read component \"[string range $statement 0 40]\""
        }
        dict set masters $instance $master
    }
    set nets {}
    foreach statement [Section $text NETS $path] {
        if {![regexp {^-\s+(\S+)\s*(.*)$} $statement -> name rest]} {
            error "$path: can't read net \"[string range $statement 0 40]\""
        }
        set plus [string first + $rest]
        set head [expr {$plus < 0 ? $rest : [string range $rest 0 [expr {$plus - 1}]]}]
        set connections {}
        foreach {- instance pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $head] {
            lappend connections $instance $pin
        }
        set wires {}
        if {[regexp {\+\s*ROUTED\s+(.*)$} $rest -> routing]} {
            regsub {\+\s*[A-Z]+\M.*$} $routing "" routing
            foreach piece [split [regsub -all {\mNEW\M} $routing \x01] \x01] {
                if {[string trim $piece] ne ""} {
                    lappend wires [Wire [string trim $piece] $units $path $name]
                }
            }
        }
        dict set nets $name [dict create connections $connections wires $wires]
    }
    dict create masters $masters nets $nets
}

# statements of a DEF section, each up to its semicolon
proc rails::Section {text name path} {
    if {![regexp -indices "\\n\\s*$name\\s+\\d+\\s*;(.*?)\\n\\s*END\\s+$name\\M" $text -> body]} {
        error "$path: no $name section"
    }
    set statements {}
    foreach statement [split [string range $text {*}$body] ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement ne ""} {
            lappend statements $statement
        }
    }
    return $statements
}

# leading points of one routed piece, with DEF's * for a repeated coordinate
proc rails::Wire {piece units path net} {
    set tokens [regexp -all -inline {\([^)]*\)|[^\s()]+} $piece]
    set layer [lindex $tokens 0]
    set points {}
    set x ""
    set y ""
    foreach token [lrange $tokens 1 end] {
        if {[string index $token 0] ne "("} {
            if {[llength $points] > 0} break
            continue
        }
        set words [string trim $token "() \t"]
        if {[llength $words] < 2 || [llength $words] > 3} {
            error "$path: net $net: can't read the point $token"
        }
        foreach name {x y} value [lrange $words 0 1] {
            if {$value eq "*"} {
                if {[set $name] eq ""} {
                    error "$path: net $net: * with no earlier point"
                }
                continue
            }
            if {![string is integer -strict $value]} {
                error "$path: net $net: can't read the point $token"
            }
            set $name $value
        }
        lappend points [expr {double($x) / $units}] [expr {double($y) / $units}]
    }
    if {[llength $points] == 0} {
        error "$path: net $net: a routed piece on $layer has no point"
    }
    list $layer $points
}

# Nets that join a carry-chain output (CO) to carry-chain inputs (CI, CR) of
# the same rail. Every chain output must drive such a net or a block pin. The
# pins of other cells on such a net (sums, completion nodes) are its loads.
proc rails::rail_nets {design chain} {
    set masters [dict get $design masters]
    set members [lmap {instance master} $masters {
        if {$master ni $chain} continue
        set instance
    }]
    if {[llength $members] < 2} {
        error "the block has [llength $members] instances of [join $chain {, }], so no rail runs between rows"
    }
    set rails {}
    set driven {}
    dict for {net info} [dict get $design nets] {
        set drivers {}
        set receivers {}
        set loads {}
        set pinned 0
        foreach {instance pin} [dict get $info connections] {
            if {$instance eq "PIN"} {
                set pinned 1
                continue
            }
            if {$instance ni $members} {
                lappend loads $instance $pin
                continue
            }
            if {[regexp {^CO(\d)$} $pin -> rail]} {lappend drivers $instance $rail}
            if {[regexp {^C[IR](\d)$} $pin -> rail]} {lappend receivers $instance $pin $rail}
        }
        if {[llength $drivers] == 0} continue
        if {[llength $drivers] != 2} {
            error "net $net is driven by [expr {[llength $drivers] / 2}] carry outputs"
        }
        lassign $drivers driver rail
        dict set driven $driver CO$rail $net
        if {[llength $receivers] == 0} {
            if {!$pinned} {
                error "net $net from $driver CO$rail reaches no carry input and no pin"
            }
            continue
        }
        set inputs {}
        foreach {instance pin input_rail} $receivers {
            if {$input_rail != $rail} {
                error "net $net joins $driver CO$rail to $instance $pin"
            }
            lappend inputs $instance $pin
        }
        lappend rails $net [dict create rail $rail driver $driver receivers $inputs loads $loads]
    }
    foreach instance $members {
        foreach pin {CO1 CO0} {
            if {![dict exists $driven $instance $pin]} {
                error "$instance $pin drives no net"
            }
        }
    }
    return $rails
}

# a point on the first straight wire of a net, and its layer as magic names it
proc rails::label_point {design net} {
    if {![dict exists $design nets $net]} {
        error "no net $net in the block"
    }
    set layers {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 met5 metal5}
    foreach wire [dict get $design nets $net wires] {
        lassign $wire layer points
        if {[llength $points] < 4 || ![dict exists $layers $layer]} continue
        lassign $points x1 y1 x2 y2
        return [list [dict get $layers $layer] \
            [format %.4f [expr {($x1 + $x2) / 2}]] [format %.4f [expr {($y1 + $y2) / 2}]]]
    }
    error "net $net has no routed wire to label"
}

# extraction

proc rails::run_magic {gds top labels work} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} {
        error "$rc: no such file"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    file mkdir $work
    set label_file [file join $work labels.txt]
    set channel [open $label_file w]
    foreach label $labels {
        puts $channel $label
    }
    close $channel
    set out [file join $work [file tail $top].spice]
    file delete -force $out
    set script [file join $rails::root study load extract.tcl]
    set here [pwd]
    cd $work
    array set ::env [list LOAD_GDS [file normalize $gds] LOAD_TOP $top LOAD_LABELS $label_file LOAD_OUT $out]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& magic.log} message]
    array unset ::env LOAD_*
    cd $here
    if {$failed} {
        error "magic failed, see [file join $work magic.log]: [lindex [split $message \n] 0]"
    }
    if {![file exists $out]} {
        error "magic wrote no $out, see [file join $work magic.log]"
    }
    return $out
}

# an ext2spice value in fF, from its unit prefix or none for farads
proc rails::femtofarads {value} {
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)$} $value -> number prefix]} {
        error "can't read the capacitance \"$value\""
    }
    expr {$number * [dict get {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 {} 1e15} $prefix]}
}

# capacitors and instances of the top subcircuit of an extracted netlist
proc rails::read_extraction {text top path} {
    set netlist [::cdl::parse $text $path]
    set subckt [::cdl::subckt $netlist $top $path]
    set caps {}
    set instances {}
    dict for {name device} [dict get $subckt devices] {
        set line [dict get $device line]
        switch -- [string tolower [string index $name 0]] {
            c {
                lassign [dict get $device nodes] first second
                if {$first eq $second} {
                    error "$path:$line: $name joins $first to itself"
                }
                if {[catch {femtofarads [dict get $device params value]} value]} {
                    error "$path:$line: $name: $value"
                }
                lappend caps [list $first $second $value]
            }
            x {
                set model [dict get $device model]
                set ports [::cdl::ports $netlist $model $path]
                if {[llength $ports] != [llength [dict get $device nodes]]} {
                    error "$path:$line: $name has [llength [dict get $device nodes]] nodes for\
                        the [llength $ports] ports of $model"
                }
                set pins {}
                foreach port $ports node [dict get $device nodes] {
                    dict set pins $port $node
                }
                lappend instances [dict create name $name model $model pins $pins]
            }
            default {
                error "$path:$line: $name is neither a capacitor nor an instance"
            }
        }
    }
    dict create caps $caps instances $instances
}

# each net's capacitance to every other net and to ground, summed, fF
proc rails::totals {extraction nets} {
    set totals {}
    foreach net $nets {
        set total 0.0
        set count 0
        foreach cap [dict get $extraction caps] {
            lassign $cap first second value
            if {$first eq $net || $second eq $net} {
                set total [expr {$total + $value}]
                incr count
            }
        }
        if {$count == 0} {
            error "net $net is missing from the extraction"
        }
        lappend totals $net $total
    }
    return $totals
}

# the extracted net must reach the driver's output and every receiving pin, and nothing else of the chain
proc rails::check_rail {extraction net info masters chain} {
    set expected [list [list [dict get $masters [dict get $info driver]] CO[dict get $info rail]]]
    foreach {instance pin} [dict get $info receivers] {
        lappend expected [list [dict get $masters $instance] $pin]
    }
    set found {}
    foreach instance [dict get $extraction instances] {
        if {[dict get $instance model] ni $chain} continue
        dict for {pin node} [dict get $instance pins] {
            if {$node eq $net && [regexp {^C[OIR]\d$} $pin]} {
                lappend found [list [dict get $instance model] $pin]
            }
        }
    }
    if {[lsort $found] ne [lsort $expected]} {
        error "extracted net $net reaches {[lsort $found]}, not {[lsort $expected]}"
    }
}

proc rails::largest {totals} {
    study::greatest $totals "no net capacitances"
}

# a pin's capacitance in a Liberty file, fF
proc rails::pin_capacitance {path cell pin} {
    expr {[::liberty::pin_number $path $cell $pin capacitance] * 1e3}
}

# input pins that a rail drives, each at its own pin's capacitance: the sum in
# fF and the instance.pin names
proc rails::pin_load {library masters receivers} {
    set pins 0.0
    set names {}
    foreach {instance pin} $receivers {
        set pins [expr {$pins + [pin_capacitance $library [dict get $masters $instance] $pin]}]
        lappend names $instance.$pin
    }
    list $pins $names
}

# command

interp alias {} rails::option {} study::option

proc rails::main {arguments} {
    variable root
    set top [option $arguments -top scarp_rows8]
    set gds [file normalize [option $arguments -gds [file join $root build macro $top.gds]]]
    set def [file normalize [option $arguments -def [file join $root build macro $top.def]]]
    set chain [option $arguments -chain {scarp__carry_1 scarp__bypass4_1}]
    set library [file normalize [option $arguments -lib [file join $root lib domino_tt_027C_1v80.lib]]]
    set work [file normalize [option $arguments -work [file join $root build load]]]
    set started [clock milliseconds]

    set design [read_def $def]
    set masters [dict get $design masters]
    set rails [rail_nets $design $chain]
    set labels [lmap net [dict keys $rails] {list $net {*}[label_point $design $net]}]
    set path [run_magic $gds $top $labels $work]
    set extraction [read_extraction [::formats::text $path] $top $path]
    dict for {net info} $rails {
        check_rail $extraction $net $info $masters $chain
    }
    set totals [totals $extraction [lsort [dict keys $rails]]]

    puts "load of the carry rails of $top, from [file tail $gds] and [file tail $library]"
    puts [format "%-8s %-10s %-40s %8s %8s %8s" net from to routing pins fF]
    set loads {}
    foreach {net routing} $totals {
        set info [dict get $rails $net]
        lassign [pin_load $library $masters [concat [dict get $info receivers] [dict get $info loads]]] pins names
        set total [expr {$routing + $pins}]
        lappend loads $net $total
        dict set parts $net [list $routing $pins]
        puts [format "%-8s %-10s %-40s %8.3f %8.3f %8.3f" $net [dict get $info driver] [join $names ,] $routing $pins $total]
    }
    lassign [largest $loads] worst load
    lassign [dict get $parts $worst] routing pins
    puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "rail load: %.3f fF (routing %.3f fF and input pins %.3f fF on %s)" $load $routing $pins $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rails::main $argv} message]} {
        puts "rail load: FAIL ($message)"
        exit 1
    }
}
