source [file join [file dirname [file normalize [info script]]] common.tcl]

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

test description-library {a description without a library fails} -body {
    ::char::read_description [variant no_library {library test} {}]
} -returnCodes error -match glob -result {*test_buffer: no library}

test description-nearest {a description without its nearest kit cell fails} -body {
    ::char::read_description [variant no_nearest {nearest sky130_fd_sc_hd__and2_1} {}]
} -returnCodes error -match glob -result {*test_buffer: no nearest}

test description-dynamic {a dynamic node that drives no output fails} -body {
    ::char::read_description [variant stray_dynamic {} {dynamic D Y}]
} -returnCodes error -match glob -result {*dynamic node D drives Y, which is no output}

test description-unknown {a command the format does not know fails} -body {
    ::char::read_description [variant unknown_command {} {drive 4}]
} -returnCodes error -match glob -result {*invalid command name "drive"}

test description-nearest-arc {a nearest_arc is kept with both edges} -body {
    dict get [::char::read_description [variant nearest_arc {} {nearest_arc A X rise B X fall}]] nearest_arcs
} -result {{from A to X edge rise kit_from B kit_to X kit_edge fall}}

test description-nearest-missing-arc {a nearest_arc that names no arc of the cell fails} -body {
    ::char::read_description [variant nearest_no_arc {} {nearest_arc X A rise A X rise}]
} -returnCodes error -match glob -result {*test_buffer: nearest_arc X A names no arc of the cell}

test description-nearest-clock-arc {the clock arc may be compared though it is not described} -body {
    set cell [::char::read_description [variant nearest_clock_arc {arc CLK X} {nearest_arc CLK X fall A X fall}]]
    list [dict get $cell arcs] [llength [dict get $cell nearest_arcs]]
} -result {{{from A to X}} 1}

test description-nearest-edge {a nearest_arc edge other than rise or fall fails} -body {
    ::char::read_description [variant nearest_edge {} {nearest_arc A X rise A X high}]
} -returnCodes error -match glob -result {*nearest_arc A X has edge "high", neither rise nor fall}

test description-nearest-twice {a nearest_arc given twice fails} -body {
    ::char::read_description [variant nearest_twice {} "nearest_arc A X rise A X rise\nnearest_arc A X rise B X rise"]
} -returnCodes error -match glob -result {*nearest_arc A X rise is given twice}

test description-nearest-count {the nearest kit cell may be counted more than once} -body {
    set cell [::char::read_description [variant nearest_count {nearest sky130_fd_sc_hd__and2_1} {nearest sky130_fd_sc_hd__and2_1 2}]]
    list [dict get $cell nearest] [dict get $cell nearest_count]
} -result {sky130_fd_sc_hd__and2_1 2}

test description-nearest-bad-count {a nearest count that is no whole number above 0 fails} -body {
    ::char::read_description [variant nearest_bad_count {nearest sky130_fd_sc_hd__and2_1} {nearest sky130_fd_sc_hd__and2_1 0}]
} -returnCodes error -match glob -result {*nearest count "0" is no whole number above 0}

test description-summary {a summary is kept as it is given} -body {
    dict get [::char::read_description [variant summary {} {summary {X = A while CLK is high}}]] summary
} -result {X = A while CLK is high}

test description-summary-lines {a summary over two lines fails} -body {
    ::char::read_description [variant summary_lines {} "summary {X = A\nwhile CLK is high}"]
} -returnCodes error -match glob -result {*test_buffer: the summary runs over more than one line}

test libraries {the libraries are those that the descriptions name} -body {
    ::char::libraries [file join $root cells]
} -result {delayline domino}

test libraries-none {a folder without descriptions fails} -body {
    ::char::libraries [file join $root lef]
} -returnCodes error -match glob -result {no description in */lef}

test library-cells {the cells of a library are the descriptions that name it} -body {
    ::char::library_cells [file join $root cells] domino
} -result {scarp__bypass4_1 scarp__carry_1 scarp__done2_1 scarp__done4_1 scarp__propagate_1 scarp__sum_1}

test library-none {a library that no description names fails} -body {
    ::char::library_cells [file join $root cells] nokit
} -returnCodes error -match glob -result {no description * names library nokit}

test library-misnamed {a description whose file is named for another cell fails} -body {
    ::char::library_cells [file dirname [variant misnamed/test_other {} {}]] test
} -returnCodes error -match glob -result {*describes test_buffer}

test run-ports {a netlist whose ports differ from the description fails} -body {
    command_run [list -description [case buffer.char.tcl] -netlist [case swapped_ports.spice] \
        -limits [case corners.toml] -corner tt_027C_1v80 -group static -out [file join [temporaryDirectory] none.tcl]]
} -returnCodes error -match glob -result {*netlist ports {CLK A VGND VNB VPB VPWR X} differ*}

finish
