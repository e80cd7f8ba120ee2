package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root study sizing sizing.tcl]
source [file join $root study sizing topology.tcl]
set cases [file join $root tests cases study sizing]
set scratch [makeDirectory topology_scratch]
sizing::load $root

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case {name} {
    file join $::cases $name
}

proc case_text {name} {
    ::formats::text [case $name]
}

# a case that differs from a good one by the replacements given
proc altered {name replacements} {
    set text [case_text $name]
    set changed [string map $replacements $text]
    if {$changed eq $text} {
        error "$name does not hold the text to replace"
    }
    write [file join $::scratch $name] $changed
}

set hvt sky130_fd_pr__pfet_01v8_hvt
set stack_keeper "XKEEP D Y VPWR VPB $hvt W=0.42 L=1.00"
set pair_keeper1 "XKEEPS1 K1 Y1 VPWR VPB $hvt W=0.47 L=0.15\nXKEEPL1 D1 VGND K1 VPB $hvt\n+ W=0.47 L=1.80\n"
set pair_keeper0 "XKEEPL0 K0 VGND VPWR VPB $hvt W=0.47 L=1.80\nXKEEPS0 D0 Y0 K0 VPB $hvt W=0.47 L=0.15\n"

proc stack_variant {topology {dynamic {D Y}} {text ""}} {
    if {$text eq ""} {
        set text [case_text scarp__stack_1.cdl]
    }
    topology::variant_cdl $text stack.cdl scarp__stack_1 $dynamic $topology 0.52 2.05
}

proc pair_variant {topology} {
    topology::variant_cdl [case_text scarp__pair_1.cdl] pair.cdl scarp__pair_1 {D1 Y1 D0 Y0} $topology 0.47 1.95
}

# variant schematics from a single keeper

test cdl-single-from-single {the single keeper takes the new size in its own line} -body {
    expr {[stack_variant single] eq [string map [list $stack_keeper "XKEEP D Y VPWR VPB $hvt W=0.52 L=2.05"] \
        [case_text scarp__stack_1.cdl]]}
} -result 1

test cdl-supply-from-single {the short device at the supply, the long one at the node} -body {
    expr {[stack_variant short_at_supply] eq [string map [list $stack_keeper \
        "XKEEPS K Y VPWR VPB $hvt W=0.52 L=0.15\nXKEEPL D VGND K VPB $hvt W=0.52 L=2.05"] \
        [case_text scarp__stack_1.cdl]]}
} -result 1

test cdl-node-from-single {the long device at the supply, the short one at the node} -body {
    expr {[stack_variant short_at_node] eq [string map [list $stack_keeper \
        "XKEEPS D Y K VPB $hvt W=0.52 L=0.15\nXKEEPL K VGND VPWR VPB $hvt W=0.52 L=2.05"] \
        [case_text scarp__stack_1.cdl]]}
} -result 1

test cdl-variant-parses {a variant reads back with both keeper devices} -body {
    set cell [sizing::describe [case scarp__stack_1.char.tcl] \
        [write [file join $scratch variant.cdl] [stack_variant short_at_supply]]]
    list [dict get $cell keepers] [dict get $cell internal]
} -result {{XKEEPS XKEEPL} {F M}}

# variant schematics from split keepers, one rail in each split form

test cdl-single-from-split {both old devices and their continuation give way to one} -body {
    expr {[pair_variant single] eq [string map [list \
        $pair_keeper1 "XKEEP1 D1 Y1 VPWR VPB $hvt W=0.47 L=1.95\n" \
        $pair_keeper0 "XKEEP0 D0 Y0 VPWR VPB $hvt W=0.47 L=1.95\n"] [case_text scarp__pair_1.cdl]]}
} -result 1

test cdl-supply-from-split {split keepers redrawn with the short device at the supply} -body {
    expr {[pair_variant short_at_supply] eq [string map [list \
        $pair_keeper1 "XKEEPS1 K1 Y1 VPWR VPB $hvt W=0.47 L=0.15\nXKEEPL1 D1 VGND K1 VPB $hvt W=0.47 L=1.95\n" \
        $pair_keeper0 "XKEEPS0 K0 Y0 VPWR VPB $hvt W=0.47 L=0.15\nXKEEPL0 D0 VGND K0 VPB $hvt W=0.47 L=1.95\n"] \
        [case_text scarp__pair_1.cdl]]}
} -result 1

test cdl-node-from-split {split keepers redrawn with the short device at the node} -body {
    expr {[pair_variant short_at_node] eq [string map [list \
        $pair_keeper1 "XKEEPS1 D1 Y1 K1 VPB $hvt W=0.47 L=0.15\nXKEEPL1 K1 VGND VPWR VPB $hvt W=0.47 L=1.95\n" \
        $pair_keeper0 "XKEEPS0 D0 Y0 K0 VPB $hvt W=0.47 L=0.15\nXKEEPL0 K0 VGND VPWR VPB $hvt W=0.47 L=1.95\n"] \
        [case_text scarp__pair_1.cdl]]}
} -result 1

# variant schematics that must fail

test cdl-missing-node {a described node that the schematic lacks fails} -body {
    stack_variant single {DN Y}
} -returnCodes error -result {stack.cdl: scarp__stack_1 has no net DN for its dynamic node}

test cdl-missing-output {an output net that the schematic lacks fails} -body {
    stack_variant single {D Z}
} -returnCodes error -result {stack.cdl: scarp__stack_1 has no net Z for the output of D}

test cdl-node-name {a node whose name does not begin with D fails} -body {
    stack_variant single {M Y}
} -returnCodes error -result {dynamic node M does not begin with D}

test cdl-stray-keeper {a pfet_01v8_hvt on no dynamic node fails} -body {
    stack_variant single {D Y} [string map [list $stack_keeper "XKEEP D Y VPWR VPB $hvt W=0.42 L=1.00\nXSPARE M Y VPWR VPB $hvt W=0.42 L=1.00"] \
        [case_text scarp__stack_1.cdl]]
} -returnCodes error -result {stack.cdl:11: XSPARE is a pfet_01v8_hvt on no dynamic node}

test cdl-no-keeper {a node without a keeper fails} -body {
    stack_variant single {D Y} [case_text no_keeper.cdl]
} -returnCodes error -result {stack.cdl: scarp__stack_1 has no keeper on D}

test cdl-middle-taken {a middle net that another device uses fails} -body {
    stack_variant short_at_node {D Y} [string map {"XB M NB F" "XB K NB F" "XA D A M" "XA D A K"} \
        [case_text scarp__stack_1.cdl]]
} -returnCodes error -result {stack.cdl: scarp__stack_1 already uses K, which the keeper of D needs}

test cdl-unknown-topology {an unknown topology fails} -body {
    stack_variant nokit
} -returnCodes error -result {unknown keeper topology nokit}

test cdl-off-grid {a width off the 0.01 um grid fails} -body {
    topology::variant_cdl [case_text scarp__stack_1.cdl] stack.cdl scarp__stack_1 {D Y} single 0.475 2.05
} -returnCodes error -result {width 0.475 is not on the 0.01 um grid}

test cdl-garbled {a schematic without .ENDS fails} -body {
    stack_variant single {D Y} [case_text unended.cdl]
} -returnCodes error -match glob -result {stack.cdl:3: *has no .ENDS}

# extracted netlists

set stack_ports {A B CLK VGND VNB VPB VPWR Y}

proc read_stack {path {ports ""}} {
    if {$ports eq ""} {
        set ports $::stack_ports
    }
    topology::read_extracted $path scarp__stack_1 $ports {D Y}
}

test extracted-good {the subcircuit lines from .subckt to .ends} -body {
    set extracted [read_stack [case extracted_stack.spice]]
    list [llength [dict get $extracted lines]] [lindex [dict get $extracted lines] 0] \
        [lindex [dict get $extracted lines] end]
} -result {14 {.subckt scarp__stack_1 A B CLK VGND VNB VPB VPWR Y} {.ends scarp__stack_1}}

test extracted-renamed {the subcircuit is renamed and otherwise kept} -body {
    set text [topology::subckt_text [read_stack [case extracted_stack.spice]] stack_v1]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines end] [llength $lines] [lindex $lines 7]
} -result {{.subckt stack_v1 A B CLK VGND VNB VPB VPWR Y} {.ends stack_v1} 14 {X6 VPWR Y d VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1}}

test extracted-missing {a missing extraction fails} -body {
    read_stack [file join $scratch none.spice]
} -returnCodes error -match glob -result {*none.spice: no such file}

test extracted-garbled {a device line without its model fails} -body {
    read_stack [altered extracted_stack.spice {"X3 m nb f VNB sky130_fd_pr__nfet_01v8" "X3 m"}]
} -returnCodes error -match glob -result {*extracted_stack.spice:6: X3 has no nodes and model}

test extracted-unended {an extraction cut short fails} -body {
    read_stack [altered extracted_stack.spice {".ends scarp__stack_1" ""}]
} -returnCodes error -match glob -result {*extracted_stack.spice:2: .SUBCKT scarp__stack_1 has no .ENDS}

test extracted-ports {ports in another order than the description's fail} -body {
    read_stack [case extracted_stack.spice] {B A CLK VGND VNB VPB VPWR Y}
} -returnCodes error -match glob -result {*ports of scarp__stack_1 {A B CLK VGND VNB VPB VPWR Y} differ from the description's {B A *}}

test extracted-port-missing {an extraction that lost a port fails} -body {
    read_stack [altered extracted_stack.spice {"VPWR Y\n" "VPWR\n"}]
} -returnCodes error -match glob -result {*ports of scarp__stack_1 {A B CLK VGND VNB VPB VPWR} differ*}

test extracted-no-node {an extraction without the dynamic node fails} -body {
    read_stack [altered extracted_stack.spice {" d " " dn " " d\n" " dn\n"}]
} -returnCodes error -match glob -result {*has no net D}

test extracted-no-subckt {an extraction of another cell fails} -body {
    topology::read_extracted [case extracted_stack.spice] scarp__pair_1 $stack_ports {D Y}
} -returnCodes error -match glob -result {*extracted_stack.spice: no .SUBCKT scarp__pair_1}

# keepers of the extraction

set split_keeper "X6 VPWR VGND k VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1\nX9 k Y d VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"

test keepers-single {one keeper of the drawn size passes} -body {
    topology::check_keepers [read_stack [case extracted_stack.spice]] single 0.42 1.00 1
} -result {}

test keepers-split {two keeper devices of the drawn sizes pass} -body {
    set path [altered extracted_stack.spice [list \
        "X6 VPWR Y d VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1" $split_keeper]]
    topology::check_keepers [read_stack $path] short_at_node 0.42 1.00 1
} -result {}

test keepers-width {a keeper of another width fails} -body {
    topology::check_keepers [read_stack [case extracted_stack.spice]] single 0.47 1.00 1
} -returnCodes error -match glob -result {*keepers (W L) {{0.420 1.000}} where single drew {{0.470 1.000}}}

test keepers-short-missing {a single device where a split keeper was drawn fails} -body {
    topology::check_keepers [read_stack [case extracted_stack.spice]] short_at_supply 0.42 1.00 1
} -returnCodes error -match glob -result {*where short_at_supply drew {{0.420 0.150} {0.420 1.000}}}

test keepers-count {one keeper where two nodes were drawn fails} -body {
    topology::check_keepers [read_stack [case extracted_stack.spice]] single 0.42 1.00 2
} -returnCodes error -match glob -result {*keepers (W L) {{0.420 1.000}} where*}

# width in sites, as the variants take it from the LEF reader

test sites-good {the macro's width over the site width} -body {
    ::lef::sites [case stack.lef] [case site.lef] scarp__stack_1
} -result 10

test sites-garbled {a LEF whose macro is never ended fails} -body {
    ::lef::sites [altered stack.lef {"END scarp__stack_1\n" ""}] [case site.lef] scarp__stack_1
} -returnCodes error -match glob -result {*stack.lef:*}

test sites-garbled-size {a SIZE without BY fails} -body {
    ::lef::sites [altered stack.lef {"4.800 BY 3.330" "4.800 3.330"}] [case site.lef] scarp__stack_1
} -returnCodes error -match glob -result {*SIZE is not "w BY h"}

test sites-fraction {a width that is no whole number of sites fails} -body {
    ::lef::sites [altered stack.lef {"4.800 BY" "4.810 BY"}] [case site.lef] scarp__stack_1
} -returnCodes error -match glob -result {*is 4.810 um wide, not a whole number of 0.48 um sites}

test sites-no-site {a macro on a site the tech LEF lacks fails} -body {
    ::lef::sites [altered stack.lef {"SITE unit" "SITE nokit"}] [case site.lef] scarp__stack_1
} -returnCodes error -match glob -result {*site.lef: no SITE nokit}

test sites-missing {a missing LEF fails} -body {
    ::lef::sites [file join $scratch none.lef] [case site.lef] scarp__stack_1
} -returnCodes error -match glob -result {*none.lef: no such file}

# length pick

set sweep {
    2.00 {0.42 0.806 0.47 0.829 0.52 0.848}
    2.10 {0.42 0.794 0.47 0.817 0.52 0.836}
    2.20 {0.42 0.784 0.47 0.808 0.52 0.827}
    2.30 {0.42 0.774 0.47 0.798 0.52 0.818}
}

proc reverse_pairs {list} {
    set reversed {}
    foreach {key value} $list {
        set reversed [linsert $reversed 0 $key $value]
    }
    return $reversed
}

test pick-ascending {the largest smaller margin, lengths rising} -body {
    set pick [topology::pick_length $sweep 0.8]
    list [dict get $pick length] [format %.3f [dict get $pick margin]]
} -result {2.20 0.008}

test pick-descending {the same pick with lengths falling} -body {
    set pick [topology::pick_length [reverse_pairs $sweep] 0.8]
    list [dict get $pick length] [format %.3f [dict get $pick margin]]
} -result {2.20 0.008}

test pick-notes {lengths that miss the rule say why} -body {
    set rows [dict get [topology::pick_length $sweep 0.8] rows]
    list [dict get $rows 2.00 note] [dict get $rows 2.30 note] [dict exists $rows 2.10 margin]
} -result {{no narrower keeper was simulated below 0.42} {narrowest passing width is 0.52} 1}

test pick-just-under {levels just under the limit fail} -body {
    set pick [topology::pick_length {2.10 {0.42 0.7999 0.47 0.7999 0.52 0.81} 2.20 {0.42 0.7999 0.47 0.8 0.52 0.81}} 0.8]
    list [dict get $pick length] [dict get $pick rows 2.10 note]
} -result {2.20 {narrowest passing width is 0.52}}

test pick-margin-side {the smaller of the two margins decides, in either order} -body {
    set first {2.10 {0.42 0.799 0.47 0.830 0.52 0.85} 2.20 {0.42 0.790 0.47 0.805 0.52 0.84}}
    list [dict get [topology::pick_length $first 0.8] length] \
        [dict get [topology::pick_length [reverse_pairs $first] 0.8] length]
} -result {2.20 2.20}

test pick-tie {the longer of two equal margins, in either order} -body {
    set tie {2.10 {0.42 0.79 0.47 0.81 0.52 0.83} 2.15 {0.42 0.79 0.47 0.81 0.52 0.83}}
    list [dict get [topology::pick_length $tie 0.8] length] \
        [dict get [topology::pick_length [reverse_pairs $tie] 0.8] length]
} -result {2.15 2.15}

test pick-none {no length meeting the rule is reported} -body {
    set pick [topology::pick_length {2.00 {0.42 0.81 0.47 0.83 0.52 0.85} 2.60 {0.42 0.74 0.47 0.77 0.52 0.79}} 0.8]
    list [dict get $pick length] [dict get $pick rows 2.00 note] [dict get $pick rows 2.60 note]
} -result {{} {no narrower keeper was simulated below 0.42} {no keeper width reaches 0.8}}

test pick-wider-fails {a wider width that fails takes the length out} -body {
    set pick [topology::pick_length {2.10 {0.42 0.79 0.47 0.81 0.52 0.79}} 0.8]
    list [dict get $pick length] [dict get $pick rows 2.10 note]
} -result {{} {keeper 0.52 is wider than 0.47 and fails}}

test pick-garbled-level {a garbled level fails} -body {
    topology::pick_length {2.10 {0.42 0.79 0.47 nan? 0.52 0.83}} 0.8
} -returnCodes error -result {length 2.10: not a number: 0.47 nan?}

test pick-garbled-length {a garbled length fails} -body {
    topology::pick_length {2,10 {0.42 0.79 0.47 0.81 0.52 0.83}} 0.8
} -returnCodes error -result {length '2,10' is not a number}

test pick-short-row {a width without its level fails} -body {
    topology::pick_length {2.10 {0.42 0.79 0.47}} 0.8
} -returnCodes error -result {length 2.10: no keeper levels}

test pick-twice {a length given twice fails} -body {
    topology::pick_length {2.10 {0.42 0.79 0.47 0.81} 2.10 {0.42 0.79 0.47 0.81}} 0.8
} -returnCodes error -result {length 2.10 is given twice}

test pick-empty {no lengths fail} -body {
    topology::pick_length {} 0.8
} -returnCodes error -result {no keeper lengths}

# keeper deck around given subcircuits

test keeper-deck-same {the keeper bench is the keeper deck of its own variants} -body {
    lassign [sizing::variants propagate [list {}]] names texts
    expr {[sizing::keeper_bench propagate ff_125C_1v95 [list {}]]
        eq [sizing::keeper_deck propagate ff_125C_1v95 $names $texts]}
} -result 1

test keeper-deck-load {the keeper deck loads each output as asked} -body {
    set text [topology::subckt_text [read_stack [case extracted_stack.spice]] stack_v1]
    lassign [sizing::keeper_deck propagate ff_125C_1v95 {stack_v1} [list $text] 0.3 5] deck keys
    list [regexp -all -line {^clp_\d+ p_\d+ 0 5f$} $deck] [llength [regexp -all -inline -line {^\.subckt} $deck]] \
        [dict size $keys]
} -result {2 1 2}

# delay deck

proc delay_cases {cell inputs output} {
    set name [dict get $sizing::cells $cell name]
    lassign [topology::delay_deck $cell tt_027C_1v80 [list v1 ".subckt v1\n.ends v1"] {5 9} $inputs $output] deck keys
    set cases {}
    dict for {key info} $keys {
        if {[dict get $info load] != 5} continue
        lappend cases [list [dict get $info arc] [dict get $info pin] [dict get $info edge] \
            [dict get $info output] [sizing::state_name [dict get $info state]]]
    }
    list $deck $keys $cases
}

test delay-carry-data {CI1 rises into CO1 under two side states} -body {
    lassign [delay_cases carry CI1 CO1] deck keys cases
    lsearch -all -inline -index 0 $cases data
} -result {{data CI1 rise CO1 A=0,B=1,CI0=0} {data CI1 rise CO1 A=1,B=0,CI0=0}}

test delay-carry-clock {CLK cases cover the studied output in each state that turns its node on, and no other output} -body {
    lassign [delay_cases carry CI1 CO1] deck keys cases
    set clock [lsearch -all -inline -index 0 $cases clock]
    list [llength [lsearch -all -index 3 $clock CO1]] [llength [lsearch -all -index 3 $clock CO0]]
} -result {5 0}

test delay-propagate-data {both edges of both operands of the xor} -body {
    lassign [delay_cases propagate {A B} P] deck keys cases
    lsearch -all -inline -index 0 $cases data
} -result {{data A rise P B=0} {data A fall P B=1} {data B rise P A=0} {data B fall P A=1}}

test delay-ramp {inputs and CLK ramp rail to rail in 0.1/0.6 ns} -body {
    lassign [delay_cases propagate A P] deck keys cases
    list [regexp -line {^vclk clk 0 pwl\(0n 0 1n 0 1.167n 1.8 4n 1.8\)$} $deck] \
        [regexp -line {^vA_\d+ a_\d+ 0 pwl\(0n 1.8 2n 1.8 2.167n 0 4n 0\)$} $deck]
} -result {1 1}

test delay-measure {delays run from the input at half VDD to the output at half VDD} -body {
    lassign [delay_cases propagate A P] deck keys cases
    set key [lindex [dict keys $keys] end]
    regexp -inline -line "^meas tran $key .*$" $deck
} -result {{meas tran d7 trig v(a_7) val=0.9 fall=1 targ v(p_7) val=0.9 rise=1}}

test delay-loads {each case is run at each load} -body {
    lassign [delay_cases propagate A P] deck keys cases
    list [regexp -all -line {^clp_\d+ p_\d+ 0 5f$} $deck] [regexp -all -line {^clp_\d+ p_\d+ 0 9f$} $deck]
} -result {4 4}

test delay-unknown-output {an output the cell lacks fails} -body {
    delay_cases carry CI1 Q
} -returnCodes error -result {carry has no output Q}

test delay-unknown-input {an input the cell lacks fails} -body {
    delay_cases carry D CO1
} -returnCodes error -result {carry has no input D}

test delay-no-edge {an input no edge of which raises the output fails} -body {
    delay_cases carry CI0 CO1
} -returnCodes error -result {no edge of CI0 raises CO1 of carry while CLK is high}

# slowest delays

set delay_keys {
    c0 {variant v1 load 5 arc clock} c1 {variant v1 load 5 arc clock}
    d2 {variant v1 load 5 arc data} d3 {variant v1 load 5 arc data}
}

test slowest-both {the slowest of each arc, in either order} -body {
    list [topology::slowest {c0 2.1e-10 c1 2.5e-10 d2 3.0e-10 d3 2.9e-10} $delay_keys] \
        [topology::slowest {c1 2.5e-10 c0 2.1e-10 d3 2.9e-10 d2 3.0e-10} $delay_keys]
} -result {{{v1 5 clock} {2.5e-10 c1} {v1 5 data} {3.0e-10 d2}} {{v1 5 clock} {2.5e-10 c1} {v1 5 data} {3.0e-10 d2}}}

test slowest-negative {a delay that is not positive fails} -body {
    topology::slowest {c0 2.1e-10 c1 -1.0e-11} $delay_keys
} -returnCodes error -result {delay c1 is -1.0e-11, not a positive time}

test slowest-garbled {a garbled delay fails} -body {
    topology::slowest {c0 failed} $delay_keys
} -returnCodes error -result {delay c0 is failed, not a positive time}

test slowest-stray {a result without its case fails} -body {
    topology::slowest {c9 2.1e-10} $delay_keys
} -returnCodes error -result {result c9 belongs to no case}

# drawing and extraction with stand-in tools

proc fake_tool {folder name script} {
    file mkdir $folder
    write [file join $folder $name] "#!/bin/sh\n$script\n"
    file attributes [file join $folder $name] -permissions 0755
}

proc with_path {bin script} {
    set saved $::env(PATH)
    set ::env(PATH) $bin
    array unset ::auto_execs
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        array unset ::auto_execs
    }
}

set fake_tools [dict create magicrc none.magicrc tech_lef none.tlef]
set drawn_ok {mkdir -p build/gds build/lef && touch build/gds/scarp__propagate_1.gds build/lef/scarp__propagate_1.lef}

test build-draw-fails {a failed draw fails with the tail of magic's log} -body {
    set bin [file join $scratch draw_fails]
    fake_tool $bin magic {echo "layout failed: keeper of length 0.1 is too short"; exit 1}
    with_path $bin:/bin:/usr/bin {
        topology::build [file join $scratch run] scarp__propagate_1 "* cdl\n" $fake_tools
    }
} -returnCodes error -match glob -result {*drawing scarp__propagate_1 failed*layout failed: keeper of length 0.1 is too short}

test build-no-gds {a draw that writes no GDS fails} -body {
    set bin [file join $scratch no_gds]
    fake_tool $bin magic {echo drawn; exit 0}
    with_path $bin:/bin:/usr/bin {
        topology::build [file join $scratch run] scarp__propagate_1 "* cdl\n" $fake_tools
    }
} -returnCodes error -match glob -result {*drawing scarp__propagate_1 failed*drawn}

test build-extract-fails {a failed extraction fails with the tail of its log} -body {
    set bin [file join $scratch extract_fails]
    fake_tool $bin magic $drawn_ok
    fake_tool $bin signoff {echo "lvs: mismatch"; exit 1}
    with_path $bin:/bin:/usr/bin {
        topology::build [file join $scratch run] scarp__propagate_1 "* cdl\n" $fake_tools
    }
} -returnCodes error -match glob -result {*extracting scarp__propagate_1 failed*lvs: mismatch}

test build-good {a variant folder with links, copies, configuration and results} -body {
    set bin [file join $scratch build_good]
    fake_tool $bin magic $drawn_ok
    fake_tool $bin signoff {mkdir -p build/extracted && touch build/extracted/$3.spice && cp signoff/study.toml build/config}
    set folder [file join $scratch run]
    set paths [with_path $bin:/bin:/usr/bin {
        topology::build $folder scarp__propagate_1 "* cdl\n" $fake_tools
    }]
    list [lmap path $paths {string range $path [string length $folder/] end}] \
        [file type [file join $folder layout]] [::formats::text [file join $folder cells scarp__propagate_1.cdl]] \
        [::formats::text [file join $folder build config]]
} -result {{build/extracted/scarp__propagate_1.spice build/lef/scarp__propagate_1.lef} link {* cdl
} {kind = "cells"
kit = "sky130"

[library]
cells = ["scarp__propagate_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.cdl"
}}

test build-stale {results of an earlier build are removed first} -body {
    set folder [file join $scratch run]
    set bin [file join $scratch no_gds]
    with_path $bin:/bin:/usr/bin {
        catch {topology::build $folder scarp__propagate_1 "* cdl\n" $fake_tools}
    }
    file exists [file join $folder build extracted scarp__propagate_1.spice]
} -result 0

# layout sources

proc source_tree {folder} {
    foreach part {layout formats cells} {
        file mkdir [file join $folder $part]
    }
    write [file join $folder layout run.tcl] "quit\n"
    write [file join $folder formats lef.tcl] "namespace eval ::lef {}\n"
    write [file join $folder cells scarp__stack_1.tcl] "scarp::finish_cell\n"
    return $folder
}

test sources-same {unchanged sources show no change} -body {
    set folder [source_tree [file join $scratch tree_same]]
    set before [topology::sources $folder scarp__stack_1]
    list [dict size $before] [topology::changed $before [topology::sources $folder scarp__stack_1]]
} -result {3 {}}

test sources-edited {an edited layout file is named} -body {
    set folder [source_tree [file join $scratch tree_edited]]
    set before [topology::sources $folder scarp__stack_1]
    write [file join $folder layout run.tcl] "exit 1\n"
    topology::changed $before [topology::sources $folder scarp__stack_1]
} -match glob -result {*/tree_edited/layout/run.tcl}

test sources-added-removed {a file added or removed is named, in either order} -body {
    set folder [source_tree [file join $scratch tree_added]]
    set before [topology::sources $folder scarp__stack_1]
    write [file join $folder layout keeper.tcl] "\n"
    set after [topology::sources $folder scarp__stack_1]
    lmap paths [list [topology::changed $before $after] [topology::changed $after $before]] {file tail $paths}
} -result {keeper.tcl keeper.tcl}

test sources-missing-cell {a cell without its layout script fails} -body {
    topology::sources [source_tree [file join $scratch tree_cell]] scarp__pair_1
} -returnCodes error -match glob -result {*scarp__pair_1.tcl: no such file}

test tools-missing {a missing magic fails} -body {
    set bin [file join $scratch only_signoff]
    fake_tool $bin signoff {exit 0}
    with_path $bin {
        topology::tools
    }
} -returnCodes error -result {magic is not on PATH}

puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
