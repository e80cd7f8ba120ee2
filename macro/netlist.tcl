namespace eval netlist {
    variable max_bits 8
    variable supplies {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
}

proc netlist::check_bits {bits} {
    variable max_bits
    if {![string is integer -strict $bits] || $bits < 1 || $bits > $max_bits} {
        error "bit count '$bits' must be a whole number from 1 to $max_bits"
    }
    return $bits
}

proc netlist::lef_pins {path} {
    if {![file readable $path]} {
        error "LEF $path not found"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set pins {}
    set macro ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set macro $name
            dict set pins $macro {}
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            if {$macro eq ""} {
                error "$path: PIN $name outside a MACRO"
            }
            dict lappend pins $macro $name
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $macro} {
            set macro ""
        }
    }
    if {[dict size $pins] == 0} {
        error "$path holds no MACRO"
    }
    return $pins
}

proc netlist::cdl_ports {path cell} {
    if {![file readable $path]} {
        error "schematic $path not found"
    }
    set file [open $path]
    set text [read $file]
    close $file

    # join continuation lines before looking for the subcircuit
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports] && $name eq $cell} {
            set ports [regsub -all {\S+=\S+} $ports ""]
            return [string trim $ports]
        }
    }
    error "$path has no .SUBCKT $cell"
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
proc netlist::connections {bits} {
    check_bits $bits
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set a "A\[$bit\]"
        set b "B\[$bit\]"
        lappend instances [list propagate$bit scarp__propagate_1 \
            [list A $a B $b CLK CLK P "P\[$bit\]"]]
        lappend instances [list carry$bit scarp__carry_1 [list A $a B $b CLK CLK \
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
proc netlist::check {instances lef} {
    variable supplies
    foreach instance $instances {
        lassign $instance name master pins
        if {![dict exists $lef $master]} {
            error "no LEF holds $master"
        }
        set known [dict get $lef $master]
        foreach {pin net} $pins {
            if {$pin ni $known} {
                error "$master has no pin $pin"
            }
        }
        foreach pin $known {
            if {![dict exists $pins $pin] && ![dict exists $supplies $pin]} {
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

proc netlist::cdl {name bits instances port_orders} {
    variable supplies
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
        foreach port [dict get $port_orders $master] {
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

    set instances [connections $bits]
    set lef {}
    set port_orders {}
    foreach master [lsort -unique [lmap instance $instances {lindex $instance 1}]] {
        set lef [dict merge $lef [lef_pins [file join [dict get $options -lef] $master.lef]]]
        dict set port_orders $master \
            [cdl_ports [file join [dict get $options -cells] $master.cdl] $master]
    }
    check $instances $lef

    set out [dict get $options -out]
    write [file join $out $name.netlist.v] [verilog $name $bits $instances]
    write [file join $out $name.cdl] [cdl $name $bits $instances $port_orders]
    return $name
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {netlist::main $::argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
