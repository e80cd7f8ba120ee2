package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach format {cdl lef liberty toml} {
    source [file join $root formats $format.tcl]
}
set cases [file join $root tests cases formats]

proc case {name} {
    file join $::cases $name
}

# cdl
test cdl-ports {ports are read across a continuation line} -body {
    cdl::ports [cdl::read [case buffer.spice]] test_buffer
} -result {A CLK VGND VNB VPB VPWR X}

test cdl-device {a device keeps its nodes, model and lower-case parameters} -body {
    set device [dict get [cdl::subckt [cdl::read [case buffer.spice]] test_buffer] devices x1]
    list [dict get $device nodes] [dict get $device model] [cdl::size $device x1]
} -result {{X A VGND VNB} sky130_fd_pr__nfet_01v8 {0.42 0.15}}

test cdl-extracted {an extracted netlist reads, capacitors with their values} -body {
    set netlist [cdl::parse ".subckt c A Y\nX0 Y A 0 0 n w=0.42 l=0.15\nCw0 A Y 2.4e-16\n.ends\n" c.spice]
    dict get $netlist c devices Cw0 params value
} -result 2.4e-16

test cdl-no-subckt {a netlist without the subcircuit fails} -body {
    cdl::ports [cdl::read [case buffer.spice]] test_other [case buffer.spice]
} -returnCodes error -match glob -result {*buffer.spice: no .SUBCKT test_other}

test cdl-garbled {a parameter without a value fails with its line} -body {
    cdl::read [case garbled.cdl]
} -returnCodes error -match glob -result {*garbled.cdl:3: x1 has a parameter without a value*}

test cdl-truncated {a subcircuit without .ENDS fails at its line} -body {
    cdl::read [case truncated.cdl]
} -returnCodes error -match glob -result {*truncated.cdl:2: .SUBCKT test_buffer has no .ENDS}

test cdl-widthless {a transistor without W fails with its line} -body {
    set device [dict get [cdl::read [case widthless.cdl]] test_buffer devices x1]
    cdl::size $device x1
} -returnCodes error -result {device x1 (line 3) has no W}

test cdl-unknown-element {an element the reader does not know fails with its line} -body {
    cdl::parse "* q\n.subckt c A Y\nQ1 Y A 0 npn\n.ends\n" odd.cdl
} -returnCodes error -result {odd.cdl:3: can't read "Q1 Y A 0 npn"}

test cdl-empty {an empty netlist fails} -body {
    cdl::read [case empty.cdl]
} -returnCodes error -match glob -result {*empty.cdl: empty}

test cdl-missing {a missing netlist fails} -body {
    cdl::read [case no_such.cdl]
} -returnCodes error -match glob -result {*no_such.cdl: no such file}

# lef
test lef-site {a site is read with its size} -body {
    lef::site [lef::read [case cells.lef]] unit
} -result {0.48 3.33}

test lef-area {area is width times height} -body {
    format %.4f [lef::area [lef::read [case cells.lef]] test_buffer]
} -result 4.7952

test lef-pins {pins come in the file's order with direction and use} -body {
    dict get [lef::macro [lef::read [case cells.lef]] test_buffer] pins
} -result {X {direction OUTPUT use SIGNAL} A {direction INPUT use {}}}

test lef-kit {the platform's technology LEF has the site unit} -body {
    lef::site [lef::read [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]] unit
} -result {0.48 3.33}

test lef-no-site {a LEF without the site fails} -body {
    lef::site [lef::read [case cells.lef]] nokit
} -returnCodes error -result {LEF: no SITE nokit}

test lef-no-macro {a LEF without the macro fails} -body {
    lef::macro [lef::read [case cells.lef]] test_other [case cells.lef]
} -returnCodes error -match glob -result {*cells.lef: no MACRO test_other}

test lef-zero {a width of zero fails with its line} -body {
    lef::read [case flat.lef]
} -returnCodes error -match glob -result {*flat.lef:3: test_flat SIZE 0 BY 3.33 is empty}

test lef-sizeless {a macro without SIZE fails} -body {
    lef::read [case sizeless.lef]
} -returnCodes error -match glob -result {*sizeless.lef: MACRO test_sizeless has no SIZE}

test lef-garbled {a SIZE without its height fails with its line} -body {
    lef::read [case garbled.lef]
} -returnCodes error -match glob -result {*garbled.lef:3: test_buffer SIZE is not "w BY h"}

test lef-truncated {a file that ends inside a pin fails at the pin's line} -body {
    lef::read [case truncated.lef]
} -returnCodes error -match glob -result {*truncated.lef:4: A is never ended}

test lef-mismatched {an END of another name fails with its line} -body {
    lef::read [case mismatched.lef]
} -returnCodes error -match glob -result {*mismatched.lef:3: END test_other where END test_buffer was due}

test lef-empty {an empty LEF fails} -body {
    lef::read [case empty.lef]
} -returnCodes error -match glob -result {*empty.lef: empty}

test lef-missing {a missing LEF fails} -body {
    lef::read [case no_such.lef]
} -returnCodes error -match glob -result {*no_such.lef: no such file}

# liberty
test liberty-good {groups and attributes are read past a comment} -body {
    set library [liberty::read [case good.lib]]
    set cells [liberty::groups $library cell]
    list [lmap cell $cells {lindex $cell 1}] [liberty::attribute [lindex $cells 0] area] \
        [liberty::attribute [lindex [liberty::groups [lindex $cells 0] pin] 0] function]
} -result {{test_buffer test_other} 4.8 {CLK & A}}

test liberty-cell {one cell of a library is read alone} -body {
    liberty::attribute [liberty::read_cell [case good.lib] test_other] area
} -result 2.4

test liberty-cell-missing {a cell the library lacks fails} -body {
    liberty::read_cell [case good.lib] nokit_1
} -returnCodes error -match glob -result {*good.lib: no cell nokit_1}

test liberty-garbled {an attribute without its ; fails with its line} -body {
    liberty::read [case garbled.lib]
} -returnCodes error -match glob -result {*garbled.lib:7: attribute area lacks its ;}

test liberty-garbled-cell {the same fault read as one cell keeps the file's line} -body {
    liberty::read_cell [case garbled.lib] test_buffer
} -returnCodes error -match glob -result {*garbled.lib:7: attribute area lacks its ;}

test liberty-cut {a Liberty cut short fails at its last line} -body {
    liberty::read [case cut.lib]
} -returnCodes error -match glob -result {*cut.lib:12: the file ends after "index", inside a group}

test liberty-open-string {a string that is never closed fails with its line} -body {
    liberty::read [case open_string.lib]
} -returnCodes error -match glob -result {*open_string.lib:2: string is never closed}

test liberty-empty {an empty Liberty fails} -body {
    liberty::read [case empty.lib]
} -returnCodes error -match glob -result {*empty.lib: empty}

test liberty-missing {a missing Liberty fails} -body {
    liberty::read [case no_such.lib]
} -returnCodes error -match glob -result {*no_such.lib: no such file}

# toml
test toml-good {tables, arrays over lines and arrays of tables are read} -body {
    set document [toml::read [case good.toml]]
    list [dict get $document include] [dict get $document library lef] \
        [lmap corner [dict get $document corner] {dict get $corner temp}]
} -result {signoff/test.limits.toml {lef/{cell}.lef {tech # with a hash.lef}} {-40 125}}

test toml-garbled {a key without = fails with its line} -body {
    toml::read [case garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:19: can't read "vdd 1.60"}

test toml-truncated {an array that is never closed fails at its line} -body {
    toml::read [case truncated.toml]
} -returnCodes error -match glob -result {*truncated.toml:2: array of cells is never closed}

test toml-twice {a table defined twice fails with its line} -body {
    toml::read [case twice.toml]
} -returnCodes error -match glob -result {*twice.toml:3: table \[library\] is defined twice}

test toml-nested {nested arrays and a comma inside a string are kept apart} -body {
    toml::parse "a = \[\]\nb = \[1, \[2, 3\], \"x,y\"\]\n" nested.toml
} -result {a {} b {1 {2 3} x,y}}

test toml-empty-item {an empty array item fails with its line} -body {
    toml::parse "\n\na = \[1,,2\]\n" items.toml
} -returnCodes error -result {items.toml:3: a has an empty item}

test toml-bare {a bare word value fails} -body {
    toml::parse "kit = sky130\n" bare.toml
} -returnCodes error -result {bare.toml:1: kit = sky130 is no string, number, boolean or array}

test toml-empty {an empty file fails} -body {
    toml::read [case empty.toml]
} -returnCodes error -match glob -result {*empty.toml: empty}

test toml-missing {a missing file fails} -body {
    toml::read [case no_such.toml]
} -returnCodes error -match glob -result {*no_such.toml: no such file}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
