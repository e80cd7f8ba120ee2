source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell [::char::read_description [case buffer.char.tcl]]
set netlist [::cdl::read [case buffer.spice]]
set corner [dict create name tt process tt vdd 1.8 temp 27 res typ cap typ]
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/nonexistent"}]

proc point {state args} {
    dict create kind leakage state $state values [dict merge {leakage -1e-9 node_D 1.81 node_F 0.02 node_X 0.0} $args]
}

# nodes
test nodes-internal {nets that are no port, once each, sorted} -body {
    ::char::internal_nodes $netlist test_buffer
} -result {D F}

test nodes-no-subckt {a netlist without the cell fails} -body {
    ::char::internal_nodes $netlist nokit_buffer
} -returnCodes error -match glob -result {*no .SUBCKT nokit_buffer}

test nodes-probes {internal nodes inside the instance, outputs at the pin} -body {
    dict set cell internal {D F}
    lmap node [::char::node_names $cell] {::char::node_probe $cell $node _3}
} -result {v(xdut_3.D) v(xdut_3.F) v(X_3)}

# operating-point deck
dict set cell internal {D F}
test deck-copies {each state has its own sources, instance and node sets} -body {
    set deck [::char::leakage_deck $cell $corner [case buffer.spice] [dict get $cell ports] [list [point {A 1 CLK 1}] [point {A 0 CLK 0}]] leakage]
    lsearch -all -inline -regexp [split $deck \n] {^(v_A|v_CLK|v_VPWR|xdut|\.nodeset|let|op$)}
} -result {{v_VPWR_0 VPWR_0 0 1.8} {v_A_0 A_0 0 1.8} {v_CLK_0 CLK_0 0 1.8} {xdut_0 A_0 CLK_0 VGND_0 VNB_0 VPB_0 VPWR_0 X_0 test_buffer} {.nodeset v(xdut_0.D)=1.81} {.nodeset v(xdut_0.F)=0.02} {.nodeset v(X_0)=0.0} {v_VPWR_1 VPWR_1 0 1.8} {v_A_1 A_1 0 0.0} {v_CLK_1 CLK_1 0 0.0} {xdut_1 A_1 CLK_1 VGND_1 VNB_1 VPB_1 VPWR_1 X_1 test_buffer} {.nodeset v(xdut_1.D)=1.81} {.nodeset v(xdut_1.F)=0.02} {.nodeset v(X_1)=0.0} op {let leakage_0 = -(v(VPWR_0)*i(v_VPWR_0) + v(VPB_0)*i(v_VPB_0))} {let level_X_0 = v(X_0)} {let leakage_1 = -(v(VPWR_1)*i(v_VPWR_1) + v(VPB_1)*i(v_VPB_1))} {let level_X_1 = v(X_1)}}

test deck-node-missing {a state whose transient left no level for a node fails} -body {
    ::char::leakage_deck $cell $corner [case buffer.spice] [dict get $cell ports] [list [dict create kind leakage state {A 1 CLK 1} values {leakage 1e-9 node_D 1.8 node_X 0}]] leakage
} -returnCodes error -result {leakage point 0 has no level for node F}

test deck-echo {each state echoes its leakage and the levels of its branch nodes} -body {
    set deck [::char::leakage_deck [dict set cell dynamic {D X}] $corner [case buffer.spice] [dict get $cell ports] [list [point {A 1 CLK 1}]] leakage]
    lsearch -all -inline -regexp [split $deck \n] {^(let level|echo "R)}
} -result {{let level_D_0 = v(xdut_0.D)} {let level_X_0 = v(X_0)} {echo "R 0 $&leakage_0 $&level_D_0 $&level_X_0"}}

# branch of the operating point
set dynamic_cell [dict replace $cell dynamic {D X}]
test branch-nodes {the dynamic nodes, then the outputs, once each} -body {
    ::char::branch_nodes $dynamic_cell
} -result {D X}
test branch-spelling {a dynamic node takes the netlist's spelling} -body {
    ::char::branch_nodes [dict replace $cell dynamic {d X}]
} -result {D X}
test branch-unknown {a dynamic node that the netlist lacks fails} -body {
    ::char::branch_nodes [dict replace $cell dynamic {N X}]
} -returnCodes error -result {dynamic node N of test_buffer is no node of its netlist}
test branch-kept {an operating point on the transient's branch passes} -body {
    ::char::off_branch $dynamic_cell $corner [point {A 1 CLK 1}] {values {leakage 1e-10 level_D 1.79 level_X 0.01}}
} -result {}
test branch-dropped {a dynamic node that the transient left high and the operating point low is named} -body {
    ::char::off_branch $dynamic_cell $corner [point {A 1 CLK 1}] {values {leakage 2e-5 level_D 0.76 level_X 1.79}}
} -result D
test branch-raised {a node that the transient left low and the operating point high is named} -body {
    ::char::off_branch $dynamic_cell $corner [point {A 1 CLK 1} node_D 0.01 node_X 1.8] {values {leakage 1e-10 level_D 0.95 level_X 1.8}}
} -result D
test branch-output {an output that changes side is named when its node keeps its own} -body {
    ::char::off_branch $dynamic_cell $corner [point {A 1 CLK 1}] {values {leakage 1e-10 level_D 0.91 level_X 1.2}}
} -result X
test branch-missing {a level that the operating point did not give fails} -body {
    ::char::off_branch $dynamic_cell $corner [point {A 1 CLK 1}] {values {leakage 1e-10 level_D 1.79}}
} -returnCodes error -match glob -result {*level_X*}

test settled-none {results without leakage points pass through unchanged} -body {
    ::char::settled_leakage $cell $corner [case buffer.spice] {} {{kind pin values {leakage 1e-9}}} [temporaryDirectory]
} -result {{kind pin values {leakage 1e-9}}}

finish
