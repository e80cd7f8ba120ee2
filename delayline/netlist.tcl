namespace eval delayline {
    variable cell scarp__delay3_1
    variable cell_ports {A S0 S1 S2 VGND VNB VPB VPWR X}
    variable ports {A S0 S1 S2 VGND VPWR X}
    variable supplies {VGND VGND VNB VGND VPB VPWR VPWR VPWR}
}

source [file join [file dirname [file dirname [file normalize [info script]]]] formats text.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] blocks options.tcl]

proc delayline::check_length {length} {
    if {![string is integer -strict $length] || $length < 1} {
        error "length '$length' must be a whole number of cells, at least 1"
    }
    return $length
}

# stage k is the input of cell k; the line's own A and X close the chain
proc delayline::stage_net {stage length} {
    if {$stage == 0} {
        return A
    }
    if {$stage == $length} {
        return X
    }
    return stage$stage
}

# instance and {pin net ...} of every cell, in chain order
proc delayline::connections {length} {
    check_length $length
    set instances {}
    for {set index 0} {$index < $length} {incr index} {
        lappend instances [list x$index [list A [stage_net $index $length] S0 S0 S1 S1 S2 S2 \
            X [stage_net [expr {$index + 1}] $length]]]
    }
    return $instances
}

# the supplies are left to OpenROAD's global connections
proc delayline::verilog {name instances} {
    variable cell
    set text "module $name (A, S0, S1, S2, X);\n"
    append text "  input A;\n  input S0;\n  input S1;\n  input S2;\n  output X;\n"
    foreach instance [lrange $instances 0 end-1] {
        append text "  wire [dict get [lindex $instance 1] X];\n"
    }
    append text \n
    foreach instance $instances {
        lassign $instance instance_name pins
        set links {}
        foreach {pin net} $pins {
            lappend links ".$pin\($net\)"
        }
        append text "  $cell $instance_name ([join $links {, }]);\n"
    }
    append text "endmodule\n"
}

proc delayline::cdl {name instances} {
    variable cell
    variable cell_ports
    variable ports
    variable supplies
    set text "* $name\n\n.SUBCKT $name [join $ports]\n"
    foreach instance $instances {
        lassign $instance instance_name pins
        set nets [lmap port $cell_ports {
            if {[dict exists $pins $port]} {
                dict get $pins $port
            } else {
                dict get $supplies $port
            }
        }]
        append text "X$instance_name [join $nets] $cell\n"
    }
    append text ".ENDS $name\n"
}

proc delayline::main {arguments} {
    set options [block::options {-length 8 -name scarp_delayline -out build/delayline} $arguments]
    set instances [connections [dict get $options -length]]
    set name [dict get $options -name]
    set out [dict get $options -out]
    ::formats::write [file join $out $name.netlist.v] [verilog $name $instances]
    ::formats::write [file join $out $name.cdl] [cdl $name $instances]
    return $name
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {delayline::main $::argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
