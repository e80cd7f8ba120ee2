test description-missing {a missing description fails} -body {
    ::char::read_description [case no_such.char.tcl]
} -returnCodes error -match glob -result {*no such file}

test description-port {a port that is neither signal nor supply fails} -body {
    ::char::read_description [case unlisted_port.char.tcl]
} -returnCodes error -match glob -result {*port Y is neither*}

test description-dead-arc {an arc that no state can raise fails} -body {
    ::char::read_description [case dead_arc.char.tcl]
} -returnCodes error -match glob -result {*arc B X has no side state*}

test description-name {a function over an unknown pin fails} -body {
    ::char::read_description [case unknown_name.char.tcl]
} -returnCodes error -match glob -result {*names D, which is no input}

test description-groups {groups of a cell, clock second and pulse last} -body {
    ::char::groups [::char::read_description [case buffer.char.tcl]]
} -result {static CLK A pulse}

test cases-xor {an xor operand raises its output on either edge} -body {
    set cell [::char::read_description [file join $root cells scarp__propagate_1.char.tcl]]
    set cases [::char::arc_cases $cell {from A to P}]
    list $cases [::char::arc_sense $cases]
} -result {{{rise {B 0}} {fall {B 1}}} non_unate}

test cases-legal {no side state breaks the legal rule} -body {
    set cell [::char::read_description [file join $root cells scarp__carry_1.char.tcl]]
    set found 0
    foreach arc [dict get $cell arcs] {
        foreach case [::char::arc_cases $cell $arc] {
            lassign $case edge state
            set after [dict merge $state [list [dict get $arc from] [expr {$edge eq "rise"}]]]
            if {[dict get $after CI0] && [dict get $after CI1]} {incr found}
        }
    }
    set found
} -result 0

test cases-carry-sense {a falling operand raises CO0} -body {
    set cell [::char::read_description [file join $root cells scarp__carry_1.char.tcl]]
    ::char::arc_sense [::char::arc_cases $cell {from A to CO0}]
} -result negative_unate

test corners-read {corners are read and other tables passed over} -body {
    lmap corner [::char::read_corners [case corners.toml]] {list [dict get $corner name] [dict get $corner res]}
} -result {{tt_027C_1v80 typ} {ss_125C_1v60 high}}

test corners-process {an unknown process fails} -body {
    ::char::read_corners [case nokit_corner.toml]
} -returnCodes error -match glob -result {*has process nokit}

test corners-passive {res without cap fails} -body {
    ::char::read_corners [case half_passive.toml]
} -returnCodes error -match glob -result {*moves res and cap apart}

test corners-garbled {an unreadable line fails} -body {
    ::char::read_corners [case garbled_corner.toml]
} -returnCodes error -match glob -result {*can't read "vdd 1.80"}

test corners-missing {a missing limits file fails} -body {
    ::char::read_corners [case no_such.toml]
} -returnCodes error -match glob -result {*no such file}

test models-high {a high passive corner is swapped into the ss section} -body {
    set lines [::char::model_lines {process ss res high cap high}]
    list [llength [lsearch -all $lines *res_high__cap_high.spice]] [llength [lsearch -all $lines *res_typical*]]
} -result {1 0}

test netlist-ports {ports are read across continuation lines} -body {
    ::char::netlist_ports [case buffer.spice] test_buffer
} -result {A CLK VGND VNB VPB VPWR X}

test netlist-no-cell {a netlist without the cell fails} -body {
    ::char::netlist_ports [case buffer.spice] test_other
} -returnCodes error -match glob -result {*no subckt test_other}

test lef-area {area is width times height} -body {
    format %.4f [::char::lef_area [case cells.lef] test_buffer]
} -result 4.7952

test lef-missing {a missing LEF fails} -body {
    ::char::lef_area [case no_such.lef] test_buffer
} -returnCodes error -match glob -result {LEF*no such file}

test lef-zero {a width of zero fails} -body {
    ::char::lef_area [case cells.lef] test_flat
} -returnCodes error -match glob -result {*has no SIZE*}

test lef-sizeless {a macro without SIZE fails} -body {
    ::char::lef_area [case cells.lef] test_sizeless
} -returnCodes error -match glob -result {*has no SIZE*}

test lef-no-macro {a LEF without the macro fails} -body {
    ::char::lef_area [case cells.lef] test_other
} -returnCodes error -match glob -result {*no MACRO test_other}
