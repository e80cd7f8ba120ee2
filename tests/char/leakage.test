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
} -result {{v_VPWR_0 VPWR_0 0 1.8} {v_A_0 A_0 0 1.8} {v_CLK_0 CLK_0 0 1.8} {xdut_0 A_0 CLK_0 VGND_0 VNB_0 VPB_0 VPWR_0 X_0 test_buffer} {.nodeset v(xdut_0.D)=1.81} {.nodeset v(xdut_0.F)=0.02} {.nodeset v(X_0)=0.0} {v_VPWR_1 VPWR_1 0 1.8} {v_A_1 A_1 0 0.0} {v_CLK_1 CLK_1 0 0.0} {xdut_1 A_1 CLK_1 VGND_1 VNB_1 VPB_1 VPWR_1 X_1 test_buffer} {.nodeset v(xdut_1.D)=1.81} {.nodeset v(xdut_1.F)=0.02} {.nodeset v(X_1)=0.0} op {let leakage_0 = -(v(VPWR_0)*i(v_VPWR_0) + v(VPB_0)*i(v_VPB_0))} {let leakage_1 = -(v(VPWR_1)*i(v_VPWR_1) + v(VPB_1)*i(v_VPB_1))}}

test deck-node-missing {a state whose transient left no level for a node fails} -body {
    ::char::leakage_deck $cell $corner [case buffer.spice] [dict get $cell ports] [list [dict create kind leakage state {A 1 CLK 1} values {leakage 1e-9 node_D 1.8 node_X 0}]] leakage
} -returnCodes error -result {leakage point 0 has no level for node F}

test settled-none {results without leakage points pass through unchanged} -body {
    ::char::settled_leakage $cell $corner [case buffer.spice] {} {{kind pin values {leakage 1e-9}}} [temporaryDirectory]
} -result {{kind pin values {leakage 1e-9}}}

finish
