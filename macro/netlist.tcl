namespace eval netlist {
    variable max_bits 8
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # block supply net of each description pin role
    variable rails {power VPWR ground VGND}
}

source [file join $netlist::root formats lef.tcl]
source [file join $netlist::root char logic.tcl]
source [file join $netlist::root char description.tcl]
source [file join $netlist::root macro floorplan.tcl]

proc netlist::check_bits {bits} {
    variable max_bits
    if {![string is integer -strict $bits] || $bits < 1 || $bits > $max_bits} {
        error "bit count '$bits' must be a whole number from 1 to $max_bits"
    }
    return $bits
}

# master of each role, from the floorplan's columns
proc netlist::masters {} {
    set masters [dict create {*}$floorplan::columns]
    foreach role {propagate carry} {
        if {![dict exists $masters $role]} {
            error "floorplan has no $role column"
        }
    }
    return $masters
}

# port order and supply nets of a master from its description, pins from its LEF
proc netlist::view {master descriptions lefs} {
    variable rails
    set path [file join $descriptions $master.char.tcl]
    set cell [::char::read_description $path]
    if {[dict get $cell name] ne $master} {
        error "description $path describes [dict get $cell name], not $master"
    }
    set supplies {}
    dict for {role net} $rails {
        foreach pin [dict get $cell $role] {
            dict set supplies $pin $net
        }
    }

    set path [file join $lefs $master.lef]
    set macro [::lef::macro [::lef::read $path] $master $path]
    dict create ports [dict get $cell ports] supplies $supplies pins [dict keys [dict get $macro pins]]
}

proc netlist::rail {bit rail bits} {
    if {$bit == 0} {
        return CI$rail
    }
    if {$bit == $bits} {
        return CO$rail
    }
    return C${bit}_$rail
}

# instance master {pin net ...} for every cell of the block
proc netlist::connections {bits masters} {
    check_bits $bits
    set propagate [dict get $masters propagate]
    set carry [dict get $masters carry]
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set a "A\[$bit\]"
        set b "B\[$bit\]"
        lappend instances [list propagate$bit $propagate \
            [list A $a B $b CLK CLK P "P\[$bit\]"]]
        lappend instances [list carry$bit $carry [list A $a B $b CLK CLK \
            CI1 [rail $bit 1 $bits] CI0 [rail $bit 0 $bits] \
            CO1 [rail [expr {$bit + 1}] 1 $bits] CO0 [rail [expr {$bit + 1}] 0 $bits]]]
    }
    return $instances
}

proc netlist::ports {bits} {
    set high [expr {$bits - 1}]
    list input "\[$high:0\]" A input "\[$high:0\]" B input "" CI0 input "" CI1 \
        input "" CLK output "" CO0 output "" CO1 output "\[$high:0\]" P
}

# every pin of every instance must be a LEF pin, and every LEF signal pin connected
proc netlist::check {instances views} {
    foreach instance $instances {
        lassign $instance name master pins
        if {![dict exists $views $master]} {
            error "no view of $master"
        }
        set known [dict get $views $master pins]
        foreach {pin net} $pins {
            if {$pin ni $known} {
                error "$master has no pin $pin"
            }
        }
        foreach pin $known {
            if {![dict exists $pins $pin] && ![dict exists $views $master supplies $pin]} {
                error "pin $pin of $name ($master) is not connected"
            }
        }
    }
}

proc netlist::verilog {name bits instances} {
    set names {}
    set declarations {}
    foreach {direction range port} [ports $bits] {
        lappend names $port
        append declarations "  $direction [string trim "$range $port"];\n"
    }
    set wires {}
    foreach instance $instances {
        foreach {pin net} [lindex $instance 2] {
            if {[regexp {^C\d+_\d$} $net] && $net ni $wires} {
                lappend wires $net
            }
        }
    }
    set text "module $name ([join $names {, }]);\n$declarations"
    foreach wire $wires {
        append text "  wire $wire;\n"
    }
    append text \n
    foreach instance $instances {
        lassign $instance instance_name master pins
        set links {}
        foreach {pin net} $pins {
            lappend links ".$pin\($net\)"
        }
        append text "  $master $instance_name ([join $links {, }]);\n"
    }
    append text "endmodule\n"
}

proc netlist::cdl {name bits instances views} {
    set high [expr {$bits - 1}]
    set block_ports {}
    foreach {direction range port} [ports $bits] {
        if {$range eq ""} {
            lappend block_ports $port
        } else {
            for {set bit 0} {$bit <= $high} {incr bit} {
                lappend block_ports "$port\[$bit\]"
            }
        }
    }
    lappend block_ports VGND VPWR

    set text "* $name\n\n.SUBCKT $name [join $block_ports]\n"
    foreach instance $instances {
        lassign $instance instance_name master pins
        set nets {}
        set supplies [dict get $views $master supplies]
        foreach port [dict get $views $master ports] {
            if {[dict exists $pins $port]} {
                lappend nets [dict get $pins $port]
            } elseif {[dict exists $supplies $port]} {
                lappend nets [dict get $supplies $port]
            } else {
                error "port $port of $master has no net"
            }
        }
        append text "X$instance_name [join $nets] $master\n"
    }
    append text ".ENDS $name\n"
}

proc netlist::write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc netlist::main {arguments} {
    set options [dict create -bits 4 -name "" -lef lef -cells cells -out build/macro]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    set bits [check_bits [dict get $options -bits]]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name scarp_rows$bits
    }

    set masters [masters]
    set instances [connections $bits $masters]
    set views {}
    foreach master [lsort -unique [dict values $masters]] {
        dict set views $master [view $master [dict get $options -cells] [dict get $options -lef]]
    }
    check $instances $views

    set out [dict get $options -out]
    write [file join $out $name.netlist.v] [verilog $name $bits $instances]
    write [file join $out $name.cdl] [cdl $name $bits $instances $views]
    return $name
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {netlist::main $::argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
