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
source [file join $netlist::root blocks options.tcl]

proc netlist::check_bits {bits} {
    variable max_bits
    if {![string is integer -strict $bits] || $bits < 1 || $bits > $max_bits} {
        error "bit count '$bits' must be a whole number from 1 to $max_bits"
    }
    return $bits
}

# master of each role that a block of this many bits uses
proc netlist::masters {bits} {
    set masters [floorplan::block_roles $bits]
    set needed {propagate carry sum}
    if {$bits >= $floorplan::group_size} {
        lappend needed {*}$floorplan::group_roles
    }
    if {[floorplan::whole $bits]} {
        lappend needed {*}$floorplan::tree_roles
    }
    foreach role $needed {
        if {![dict exists $masters $role]} {
            error "floorplan has no $role cell"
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

# Carry nets: C<k> enters bit k, and R<k> is the ripple carry of a group's
# last bit, which the bypass switch turns into C<k>. Bit 0 takes the block's
# carry-in and the last carry leaves as its carry-out.
proc netlist::carry_net {boundary rail bits} {
    if {$boundary == 0} {
        return CI$rail
    }
    if {$boundary == $bits} {
        return CO$rail
    }
    return C${boundary}_$rail
}

proc netlist::bypassed {bit bits} {
    expr {[floorplan::group_row $bit] && $bit < $bits}
}

# instance master {pin net ...} for every cell of the block
proc netlist::connections {bits masters} {
    check_bits $bits
    set size $floorplan::group_size
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set a "A\[$bit\]"
        set b "B\[$bit\]"
        set next [expr {$bit + 1}]
        lappend instances [list propagate$bit [dict get $masters propagate] \
            [list A $a B $b CLK CLK P P$bit]]
        set pins [list A $a B $b CLK CLK]
        foreach rail {1 0} {
            lappend pins CI$rail [carry_net $bit $rail $bits]
        }
        foreach rail {1 0} {
            if {[bypassed $bit $bits]} {
                lappend pins CO$rail R${next}_$rail
            } else {
                lappend pins CO$rail [carry_net $next $rail $bits]
            }
        }
        lappend instances [list carry$bit [dict get $masters carry] $pins]

        set pins [list A $a B $b CLK CLK CI1 [carry_net $bit 1 $bits] CI0 [carry_net $bit 0 $bits] S "S\[$bit\]"]
        lappend instances [list sum$bit [dict get $masters sum] $pins]
        if {![bypassed $bit $bits]} continue

        # group propagate, the nearest row's P first
        set group [expr {$bit / $size}]
        set first [expr {$bit - $size + 1}]
        set pins {}
        set source $bit
        foreach pin {A B C D} {
            lappend pins $pin P$source
            incr source -1
        }
        lappend pins CLK CLK X G$group
        lappend instances [list group$bit [dict get $masters group] $pins]

        set pins [list P G$group CLK CLK]
        foreach rail {1 0} {
            lappend pins CI$rail [carry_net $first $rail $bits] CR$rail R${next}_$rail \
                CO$rail [carry_net $next $rail $bits]
        }
        lappend instances [list bypass$bit [dict get $masters bypass] $pins]
    }
    if {[floorplan::whole $bits]} {
        lappend instances {*}[completion $bits $masters]
    }
    return $instances
}

# Completion tree: a pair node on the carries into bits k and k + 1 in each
# odd row k, the tree's node in its own row, and the last node on the two
# rails of S0, the second sum cell's output being the false rail. The last
# node's B0 takes DONE itself, which is low until the node fires and only
# holds it after, since signoff's routed LVS has no netlist of the kit's tie
# cell and a supply net cannot be routed to a signal pin.
proc netlist::completion {bits masters} {
    set instances {}
    set pairs {}
    for {set row 1} {$row < $bits} {incr row 2} {
        set next [expr {$row + 1}]
        set net DONE$row$next
        lappend pairs $net
        set pins [list CLK CLK X $net]
        foreach rail {1 0} {
            lappend pins A$rail [carry_net $row $rail $bits] B$rail [carry_net $next $rail $bits]
        }
        lappend instances [list pair$row [dict get $masters pair] $pins]
    }

    set pins {}
    foreach pin {A B C D} net $pairs {
        lappend pins $pin $net
    }
    lappend pins CLK CLK X CARRIES
    lappend instances [list tree$floorplan::tree_row [dict get $masters tree] $pins]

    lappend instances [list false0 [dict get $masters false] \
        [list A {A[0]} B {B[0]} CLK CLK CI1 [carry_net 0 0 $bits] CI0 [carry_net 0 1 $bits] S S0F]]
    lappend instances [list last0 [dict get $masters last] \
        [list A1 {S[0]} A0 S0F B1 CARRIES B0 DONE CLK CLK X DONE]]
    return $instances
}

# The propagate outputs stay inside the block. As met3 pins on each row's
# right edge they crowded the carry cells' operand pins, and the router did
# not finish the eight rows.
proc netlist::ports {bits} {
    set high [expr {$bits - 1}]
    set ports [list input "\[$high:0\]" A input "\[$high:0\]" B input "" CI0 input "" CI1 \
        input "" CLK output "" CO0 output "" CO1]
    if {[floorplan::whole $bits]} {
        lappend ports output "" DONE
    }
    lappend ports output "\[$high:0\]" S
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
            set base [lindex [split $net {[}] 0]
            if {$base ni $names && $net ni $wires} {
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

proc netlist::main {arguments} {
    set options [block::options {-bits 8 -name "" -lef lef -cells cells -out build/macro} $arguments]
    set bits [check_bits [dict get $options -bits]]
    set name [dict get $options -name]
    if {$name eq ""} {
        set name scarp_rows$bits
    }

    set masters [masters $bits]
    set instances [connections $bits $masters]
    set views {}
    foreach master [lsort -unique [dict values $masters]] {
        dict set views $master [view $master [dict get $options -cells] [dict get $options -lef]]
    }
    check $instances $views

    set out [dict get $options -out]
    ::formats::write [file join $out $name.netlist.v] [verilog $name $bits $instances]
    ::formats::write [file join $out $name.cdl] [cdl $name $bits $instances $views]
    return $name
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {netlist::main $::argv} message]} {
        puts stderr "netlist: $message"
        exit 1
    }
}
