package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach format {cdl toml} {
    source [file join $root formats $format.tcl]
}
foreach part {logic description corners} {
    source [file join $root char $part.tcl]
}

# differences between a cells configuration and the descriptions, schematics
# and locked corners that it repeats; each cell is {name ports legal precharge cdl}
proc differences {config cells corners} {
    set found {}
    set described [dict keys $cells]
    set listed [dict get $config library cells]
    foreach name $listed {
        if {$name ni $described} {lappend found "library lists $name, which no description has"}
    }
    foreach name $described {
        if {$name ni $listed} {lappend found "$name is described but not in the library"}
    }

    set entries {}
    foreach entry [expr {[dict exists $config cell] ? [dict get $config cell] : {}}] {
        dict set entries [dict get $entry name] $entry
    }
    dict for {name cell} $cells {
        if {![dict exists $entries $name]} {
            lappend found "$name has no \[\[cell\]\] with its ports"
            continue
        }
        set entry [dict get $entries $name]
        set ports [dict get $entry ports]
        foreach {what other} [list description [dict get $cell ports] schematic [dict get $cell cdl]] {
            foreach port $ports {
                if {$port ni $other} {lappend found "$name: port $port is not in the $what"}
            }
            foreach port $other {
                if {$port ni $ports} {lappend found "$name: $what port $port is not in the configuration"}
            }
            if {$ports ne $other && [lsort $ports] eq [lsort $other]} {
                lappend found "$name: ports are in another order than the $what's"
            }
        }
        set legal [expr {[dict exists $entry legal] ? [dict get $entry legal] : 1}]
        if {[join $legal] ne [join [dict get $cell legal]]} {
            lappend found "$name: legal \"$legal\" differs from the description's \"[dict get $cell legal]\""
        }
        set precharge [expr {[dict exists $config library precharge] ? [dict get $config library precharge] : ""}]
        if {$precharge ne [dict get $cell precharge]} {
            lappend found "$name: precharge \"$precharge\" differs from the description's \"[dict get $cell precharge]\""
        }
    }
    # a block (row = false) has a schematic but no description
    dict for {name entry} $entries {
        if {[dict exists $entry row] && ![dict get $entry row]} continue
        if {![dict exists $cells $name]} {lappend found "\[\[cell\]\] $name is not described"}
    }

    set named [lmap corner [dict get $config corner] {dict get $corner name}]
    foreach name $named {
        if {$name ni $corners} {lappend found "corner $name is not in the limits"}
    }
    foreach name $corners {
        if {$name ni $named} {lappend found "limits corner $name has no Liberty in the configuration"}
    }
    return $found
}

# the described cells of a configuration's library, as differences takes them
proc described {library} {
    set cells {}
    foreach name [::char::library_cells [file join $::root cells] $library] {
        set description [::char::read_description [file join $::root cells $name.char.tcl]]
        set schematic [file join $::root cells $name.cdl]
        dict set cells $name [dict create ports [dict get $description ports] \
            legal [dict get $description legal] precharge [dict get $description precharge] \
            cdl [cdl::ports [cdl::read $schematic] $name $schematic]]
    }
    return $cells
}

proc corner_names {path} {
    lmap corner [::char::read_corners $path] {dict get $corner name}
}

# the project's configurations
foreach path [lsort [glob -directory [file join $root signoff] *.toml]] {
    if {[string match *.limits.toml $path]} continue
    set name [file rootname [file tail $path]]
    test config-$name "$name.toml repeats its descriptions, schematics and corners exactly" -body {
        set config [toml::read $path]
        differences $config [described $name] [corner_names [file join $root [dict get $config include]]]
    } -result {}
}

# each direction of each difference, on changed copies
proc changed {value args} {
    dict set value {*}$args
    return $value
}

set config [toml::read [file join $root signoff domino.toml]]
set cells [described domino]
set corners [corner_names [file join $root signoff domino.limits.toml]]

test port-extra {a port in the configuration only fails} -body {
    set entries [dict get $config cell]
    lset entries 4 [dict replace [lindex $entries 4] ports {A B CLK VGND VNB VPB VPWR P Q}]
    differences [dict replace $config cell $entries] $cells $corners
} -result {{scarp__propagate_1: port Q is not in the description} {scarp__propagate_1: port Q is not in the schematic}}

test port-missing {a port missing from the configuration fails} -body {
    set entries [dict get $config cell]
    lset entries 4 [dict replace [lindex $entries 4] ports {A B CLK VGND VNB VPB VPWR}]
    differences [dict replace $config cell $entries] $cells $corners
} -result {{scarp__propagate_1: description port P is not in the configuration} {scarp__propagate_1: schematic port P is not in the configuration}}

test port-schematic {a port that only the schematic lacks fails} -body {
    differences $config [changed $cells scarp__propagate_1 cdl {A B CLK VGND VNB VPB VPWR}] $corners
} -result {{scarp__propagate_1: port P is not in the schematic}}

test port-order {ports in another order fail} -body {
    set entries [dict get $config cell]
    lset entries 4 [dict replace [lindex $entries 4] ports {B A CLK VGND VNB VPB VPWR P}]
    differences [dict replace $config cell $entries] $cells $corners
} -result {{scarp__propagate_1: ports are in another order than the description's} {scarp__propagate_1: ports are in another order than the schematic's}}

test legal-differs {a legal rule that differs fails} -body {
    set entries [dict get $config cell]
    lset entries 1 [dict replace [lindex $entries 1] legal {!(CI1 | CI0)}]
    differences [dict replace $config cell $entries] $cells $corners
} -result {{scarp__carry_1: legal "!(CI1 | CI0)" differs from the description's "!(CI1 & CI0)"}}

test legal-dropped {a legal rule missing from the configuration fails} -body {
    set entries [dict get $config cell]
    lset entries 1 [dict remove [lindex $entries 1] legal]
    differences [dict replace $config cell $entries] $cells $corners
} -result {{scarp__carry_1: legal "1" differs from the description's "!(CI1 & CI0)"}}

test cell-unlisted {a described cell that the library leaves out fails} -body {
    differences [changed $config library cells {scarp__bypass4_1 scarp__carry_1 scarp__done2_1 scarp__done4_1 scarp__sum_1}] $cells $corners
} -result {{scarp__propagate_1 is described but not in the library}}

test cell-undescribed {a listed cell without a description fails} -body {
    set listed [concat [dict get $config library cells] nokit__inv_1]
    differences [changed $config library cells $listed] $cells $corners
} -result {{library lists nokit__inv_1, which no description has}}

test cell-no-entry {a described cell without a [[cell]] fails} -body {
    differences [dict replace $config cell [concat [lrange [dict get $config cell] 0 3] [lrange [dict get $config cell] 5 end]]] $cells $corners
} -result {{scarp__propagate_1 has no [[cell]] with its ports}}

test corner-extra {a corner that the limits lack fails} -body {
    differences $config $cells [lrange $corners 0 end-1]
} -result {{corner ff_n40C_1v95 is not in the limits}}

test corner-missing {a limits corner without Liberty fails} -body {
    differences [dict replace $config corner [lrange [dict get $config corner] 1 end]] $cells $corners
} -result {{limits corner tt_027C_1v80 has no Liberty in the configuration}}

test block-entry {a [[cell]] with row = false needs no description, and one without it does} -body {
    set entries [dict get $config cell]
    set block [dict create name scarp_delayline row false ports {A S0 S1 S2 VGND VPWR X}]
    list [differences [dict replace $config cell [concat $entries [list $block]]] $cells $corners] \
        [differences [dict replace $config cell [concat $entries [list [dict remove $block row]]]] $cells $corners]
} -result {{} {{[[cell]] scarp_delayline is not described}}}

test precharge-differs {a precharge condition that differs fails} -body {
    differences [changed $config library precharge CLK] $cells $corners
} -result {{scarp__bypass4_1: precharge "CLK" differs from the description's "!CLK"} {scarp__carry_1: precharge "CLK" differs from the description's "!CLK"} {scarp__done2_1: precharge "CLK" differs from the description's "!CLK"} {scarp__done4_1: precharge "CLK" differs from the description's "!CLK"} {scarp__propagate_1: precharge "CLK" differs from the description's "!CLK"} {scarp__sum_1: precharge "CLK" differs from the description's "!CLK"}}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
