package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root macro netlist.tcl]
source [file join $root macro floorplan.tcl]

set scratch [file join [temporaryDirectory] macro_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc lef_text {cell pins} {
    set text "VERSION 5.7 ;\nMACRO $cell\n  CLASS CORE ;\n  SIZE 5.76 BY 3.33 ;\n"
    foreach pin [concat $pins VGND VPWR VNB VPB] {
        append text "  PIN $pin\n    PORT\n      LAYER met1 ;\n        RECT 0 0 1 1 ;\n    END\n  END $pin\n"
    }
    append text "END $cell\nEND LIBRARY\n"
}

proc description_text {cell ports inputs outputs {power {VPWR VPB}} {ground {VGND VNB}}} {
    set text "cell $cell\nlibrary domino\nnearest sky130_fd_sc_hd__xor2_1\n"
    append text "ports $ports\npower $power\nground $ground\nclock CLK\ninputs $inputs\n"
    foreach output $outputs {
        append text "output $output {CLK & [lindex $inputs 0]}\n"
    }
    return $text
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file $text
    close $file
}

# fixture views: the carry port order differs from the LEF pin order on purpose
proc make_views {dir {carry_pins {A B CI0 CI1 CLK CO0 CO1}}} {
    write_file $dir/lef/scarp__propagate_1.lef [lef_text scarp__propagate_1 {A B CLK P}]
    write_file $dir/lef/scarp__carry_1.lef [lef_text scarp__carry_1 $carry_pins]
    write_file $dir/lef/scarp__done4_1.lef [lef_text scarp__done4_1 {A B C D CLK X}]
    write_file $dir/lef/scarp__bypass4_1.lef [lef_text scarp__bypass4_1 {CI0 CI1 CLK CR0 CR1 P CO0 CO1}]
    write_file $dir/cells/scarp__propagate_1.char.tcl [description_text scarp__propagate_1 \
        {A B CLK VGND VNB VPB VPWR P} {A B} P]
    write_file $dir/cells/scarp__carry_1.char.tcl [description_text scarp__carry_1 \
        {CO1 CO0 A B CI1 CI0 CLK VPWR VGND VPB VNB} {A B CI0 CI1} {CO1 CO0}]
    write_file $dir/cells/scarp__done4_1.char.tcl [description_text scarp__done4_1 \
        {A B C D CLK VGND VNB VPB VPWR X} {A B C D} X]
    write_file $dir/cells/scarp__bypass4_1.char.tcl [description_text scarp__bypass4_1 \
        {CI0 CI1 CLK CR0 CR1 P VGND VNB VPB VPWR CO0 CO1} {CI0 CI1 CR0 CR1 P} {CO1 CO0}]
    write_file $dir/lef/scarp__sum_1.lef [lef_text scarp__sum_1 {A B CI0 CI1 CLK S}]
    write_file $dir/cells/scarp__sum_1.char.tcl [description_text scarp__sum_1 \
        {A B CI0 CI1 CLK VGND VNB VPB VPWR S} {A B CI0 CI1} S]
    write_file $dir/lef/scarp__done2_1.lef [lef_text scarp__done2_1 {A0 A1 B0 B1 CLK X}]
    write_file $dir/cells/scarp__done2_1.char.tcl [description_text scarp__done2_1 \
        {A0 A1 B0 B1 CLK VGND VNB VPB VPWR X} {A0 A1 B0 B1} X]
}

proc generate {dir bits} {
    netlist::main [list -bits $bits -lef $dir/lef -cells $dir/cells -out $dir/out]
}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# nets of one instance, from the Verilog
proc carry_pins {text instance} {
    if {![regexp "\\w+ $instance \\((\[^;\]*)\\);" $text -> body]} {
        error "no $instance"
    }
    set pins {}
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
        dict set pins $pin $net
    }
    return $pins
}

make_views $scratch/good

# bit count
test bits-1 {one bit is accepted} -body {
    netlist::check_bits 1
} -result 1
test bits-8 {eight bits are accepted} -body {
    netlist::check_bits 8
} -result 8
test bits-0 {zero bits are refused} -body {
    netlist::check_bits 0
} -returnCodes error -match glob -result {*from 1 to 8}
test bits-9 {nine bits are refused} -body {
    netlist::check_bits 9
} -returnCodes error -match glob -result {*from 1 to 8}
test bits-fraction {a fractional count is refused} -body {
    netlist::check_bits 2.5
} -returnCodes error -match glob -result {*from 1 to 8}
test bits-garbled {a word is refused} -body {
    netlist::check_bits four
} -returnCodes error -match glob -result {*from 1 to 8}
test bits-main {the generator refuses a bad count before reading anything} -body {
    generate $scratch/good 9
} -returnCodes error -match glob -result {*from 1 to 8}

# views
test lef-missing {a missing LEF is refused} -setup {
    make_views $scratch/nolef
    file delete $scratch/nolef/lef/scarp__carry_1.lef
} -body {
    generate $scratch/nolef 4
} -returnCodes error -match glob -result {*/nolef/lef/scarp__carry_1.lef: no such file}
test lef-garbled {a LEF that is no LEF is refused} -setup {
    make_views $scratch/garbled
    write_file $scratch/garbled/lef/scarp__carry_1.lef "this is not a LEF"
} -body {
    generate $scratch/garbled 4
} -returnCodes error -match glob -result {*/garbled/lef/scarp__carry_1.lef:1: statement * has no ;}
test lef-no-macro {a LEF without the master is refused} -setup {
    make_views $scratch/nomacro
    write_file $scratch/nomacro/lef/scarp__carry_1.lef [lef_text scarp__other_1 {A B}]
} -body {
    generate $scratch/nomacro 4
} -returnCodes error -match glob -result {*/nomacro/lef/scarp__carry_1.lef: no MACRO scarp__carry_1}
test lef-pin-missing {a cell without a connected pin is refused} -setup {
    make_views $scratch/nopin {A B CI1 CLK CO0 CO1}
} -body {
    generate $scratch/nopin 4
} -returnCodes error -result {scarp__carry_1 has no pin CI0}
test lef-pin-extra {a signal pin left open is refused} -setup {
    make_views $scratch/extra {A B CI0 CI1 CLK CO0 CO1 S}
} -body {
    generate $scratch/extra 4
} -returnCodes error -result {pin S of carry0 (scarp__carry_1) is not connected}
test description-missing {a master without a description is refused} -setup {
    make_views $scratch/nodescription
    file delete $scratch/nodescription/cells/scarp__carry_1.char.tcl
} -body {
    generate $scratch/nodescription 4
} -returnCodes error -match glob -result {description */nodescription/cells/scarp__carry_1.char.tcl: no such file}
test description-other {a description of another cell is refused} -setup {
    make_views $scratch/other
    file copy -force $scratch/other/cells/scarp__propagate_1.char.tcl $scratch/other/cells/scarp__carry_1.char.tcl
} -body {
    generate $scratch/other 4
} -returnCodes error -match glob -result {description */scarp__carry_1.char.tcl describes scarp__propagate_1, not scarp__carry_1}
test description-garbled {a description that does not read is refused} -setup {
    make_views $scratch/baddescription
    write_file $scratch/baddescription/cells/scarp__carry_1.char.tcl "cell scarp__carry_1\nthis is not a description"
} -body {
    generate $scratch/baddescription 4
} -returnCodes error -match glob -result {description */scarp__carry_1.char.tcl: invalid command name "this"}
test supply-unlisted {a LEF supply pin that the description does not list is left open and refused} -setup {
    make_views $scratch/nobody
    write_file $scratch/nobody/cells/scarp__carry_1.char.tcl [description_text scarp__carry_1 \
        {CO1 CO0 A B CI1 CI0 CLK VPWR VGND VNB} {A B CI0 CI1} {CO1 CO0} VPWR {VGND VNB}]
} -body {
    generate $scratch/nobody 4
} -returnCodes error -result {pin VPB of carry0 (scarp__carry_1) is not connected}
test supply-role {supply pins are tied by their role, not by their name} -setup {
    write_file $scratch/role/cells/scarp__test_1.char.tcl [description_text scarp__test_1 \
        {A CLK VSS VDD Y} A Y VDD VSS]
    write_file $scratch/role/lef/scarp__test_1.lef [lef_text scarp__test_1 {A CLK Y}]
} -body {
    dict get [netlist::view scarp__test_1 $scratch/role/cells $scratch/role/lef] supplies
} -result {VDD VPWR VSS VGND}
# the floorplan's cells without one role
proc cells_without {role} {
    set result {}
    foreach {name master column rows} $floorplan::cells {
        if {$name ne $role} {
            lappend result $name $master $column $rows
        }
    }
    return $result
}

test cells-master {the masters are those of the floorplan's cells} -setup {
    set saved $floorplan::cells
    set floorplan::cells [string map {scarp__carry_1 scarp__carry_2} $saved]
} -body {
    generate $scratch/good 4
} -cleanup {
    set floorplan::cells $saved
} -returnCodes error -match glob -result {description */good/cells/scarp__carry_2.char.tcl: no such file}
test cells-role {a floorplan without a carry cell is refused} -setup {
    set saved $floorplan::cells
    set floorplan::cells [cells_without carry]
} -body {
    generate $scratch/good 4
} -cleanup {
    set floorplan::cells $saved
} -returnCodes error -result {floorplan has no carry cell}
test cells-sum {a floorplan without a sum cell is refused} -setup {
    set saved $floorplan::cells
    set floorplan::cells [cells_without sum]
} -body {
    generate $scratch/good 3
} -cleanup {
    set floorplan::cells $saved
} -returnCodes error -result {floorplan has no sum cell}
test cells-bypass {a floorplan without a bypass cell is refused for a whole group} -setup {
    set saved $floorplan::cells
    set floorplan::cells [cells_without bypass]
} -body {
    generate $scratch/good 4
} -cleanup {
    set floorplan::cells $saved
} -returnCodes error -result {floorplan has no bypass cell}
test cells-bypass-short {three bits need no bypass cell} -setup {
    set saved $floorplan::cells
    set floorplan::cells [cells_without bypass]
} -body {
    generate $scratch/good 3
} -cleanup {
    set floorplan::cells $saved
} -result scarp_rows3
test cells-last {a whole block without the last completion node is refused} -setup {
    set saved $floorplan::cells
    set floorplan::cells [cells_without last]
} -body {
    generate $scratch/good 8
} -cleanup {
    set floorplan::cells $saved
} -returnCodes error -result {floorplan has no last cell}
test cells-rows {a row set that the floorplan does not know is refused} -body {
    floorplan::holds odd 1 8
} -returnCodes error -result {unknown row set 'odd'}
# connectivity
# the carry-in of each bit: the block's own, a bypass output after a group, else the carry below
proc chain_faults {text bits} {
    set faults {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set pins [carry_pins $text carry$bit]
        if {$bit == 0} {
            set expected {CI1 CI0}
        } elseif {$bit % 4 == 0} {
            set below [carry_pins $text bypass[expr {$bit - 1}]]
            set expected [list [dict get $below CO1] [dict get $below CO0]]
        } else {
            set below [carry_pins $text carry[expr {$bit - 1}]]
            set expected [list [dict get $below CO1] [dict get $below CO0]]
        }
        if {[list [dict get $pins CI1] [dict get $pins CI0]] ne $expected} {
            lappend faults carry$bit
        }
    }
    return $faults
}

foreach bits {4 8} {
    test chain-$bits "each carry-in meets the carry below over $bits bits" -body {
        set name [generate $scratch/good $bits]
        set text [read_file $scratch/good/out/$name.netlist.v]
        list [chain_faults $text $bits] [dict filter [carry_pins $text bypass[expr {$bits - 1}]] key CO*]
    } -result {{} {CO1 CO1 CO0 CO0}}
}
test chain-partial {a block that ends inside a group takes its carry-out from the last carry} -body {
    set name [generate $scratch/good 6]
    set text [read_file $scratch/good/out/$name.netlist.v]
    list [chain_faults $text 6] [dict filter [carry_pins $text carry5] key CO*] [regexp {bypass5|group5} $text]
} -result {{} {CO1 CO1 CO0 CO0} 0}
test chain-short {a block shorter than a group has no bypass} -body {
    set name [generate $scratch/good 3]
    set text [read_file $scratch/good/out/$name.netlist.v]
    list [chain_faults $text 3] [regexp {scarp__bypass4_1|scarp__done4_1} $text]
} -result {{} 0}
test bypass-pins {each bypass takes its group's carry-in, last ripple carry and group propagate} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    set result {}
    foreach bit {3 7} {
        set bypass [carry_pins $text bypass$bit]
        set carry [carry_pins $text carry$bit]
        set first [carry_pins $text carry[expr {$bit - 3}]]
        set group [carry_pins $text group$bit]
        lappend result [expr {[dict get $bypass CR1] eq [dict get $carry CO1] && [dict get $bypass CR0] eq [dict get $carry CO0]
            && [dict get $bypass CI1] eq [dict get $first CI1] && [dict get $bypass CI0] eq [dict get $first CI0]
            && [dict get $bypass P] eq [dict get $group X]}]
        lappend result [dict get $group A] [dict get $group D]
    }
    set result
} -result {1 P3 P0 1 P7 P4}
test bypass-distinct {the ripple carry into a bypass is no other carry} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    set ripple [dict get [carry_pins $text carry3] CO1]
    list [expr {$ripple ne [dict get [carry_pins $text carry4] CI1]}] [expr {$ripple ne [dict get [carry_pins $text bypass3] CO1]}]
} -result {1 1}
test chain-distinct {the two rails of a carry are different nets} -body {
    set pins [carry_pins [read_file $scratch/good/out/scarp_rows8.netlist.v] carry2]
    expr {[dict get $pins CO1] ne [dict get $pins CO0] && [dict get $pins CI1] ne [dict get $pins CI0]}
} -result 1
test cdl-order {the CDL follows the description's port order} -body {
    generate $scratch/good 4
    regexp -line {^Xcarry1 .*$} [read_file $scratch/good/out/scarp_rows4.cdl] line
    set line
} -result {Xcarry1 C2_1 C2_0 A[1] B[1] C1_1 C1_0 CLK VPWR VGND VPWR VGND scarp__carry_1}
test cdl-ports {the block's ports are its bits, carries, clock, sums and supplies} -body {
    regexp -line {^\.SUBCKT .*$} [read_file $scratch/good/out/scarp_rows4.cdl] line
    set line
} -result {.SUBCKT scarp_rows4 A[0] A[1] A[2] A[3] B[0] B[1] B[2] B[3] CI0 CI1 CLK CO0 CO1 S[0] S[1] S[2] S[3] VGND VPWR}
# sums and completion
test sum-pins {each sum takes its bit's operands and the carry into it} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    set faults {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set sum [carry_pins $text sum$bit]
        set carry [carry_pins $text carry$bit]
        foreach pin {A B CI1 CI0} {
            if {[dict get $sum $pin] ne [dict get $carry $pin]} {
                lappend faults sum$bit.$pin
            }
        }
        if {[dict get $sum S] ne "S\[$bit\]"} {
            lappend faults sum$bit.S
        }
    }
    set faults
} -result {}
test sum-false {the second sum of bit 0 takes the carry-in rails swapped} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    dict remove [carry_pins $text false0] CLK
} -result {A {A[0]} B {B[0]} CI1 CI0 CI0 CI1 S S0F}
test pairs {each pair node takes the carries into an odd bit and the bit above, the lower nearest the foot} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    lmap row {1 3 5 7} {
        set pins [carry_pins $text pair$row]
        list [dict get $pins A1] [dict get $pins A0] [dict get $pins B1] [dict get $pins B0] [dict get $pins X]
    }
} -result {{C1_1 C1_0 C2_1 C2_0 DONE12} {C3_1 C3_0 C4_1 C4_0 DONE34} {C5_1 C5_0 C6_1 C6_0 DONE56} {C7_1 C7_0 CO1 CO0 DONE78}}
test tree {the tree takes the pairs in order, the lowest nearest the foot} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    carry_pins $text tree4
} -result {A DONE12 B DONE34 C DONE56 D DONE78 CLK CLK X CARRIES}
test last {the last node takes both rails of S0 nearest the foot, the tree and DONE itself above} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 8].netlist.v]
    carry_pins $text last0
} -result {A1 {S[0]} A0 S0F B1 CARRIES B0 DONE CLK CLK X DONE}
test tree-short {a block of four bits has no completion tree and no DONE} -body {
    set text [read_file $scratch/good/out/[generate $scratch/good 4].netlist.v]
    list [regexp {scarp__done2_1|DONE} $text] [regexp -all {scarp__sum_1} $text]
} -result {0 4}

# cell widths in sites
set widths {scarp__propagate_1 12 scarp__done4_1 10 scarp__carry_1 24 scarp__bypass4_1 20 scarp__sum_1 22
    scarp__done2_1 8 sky130_fd_sc_hs__tapvpwrvgnd_1 1}

# site
set tech_lef [file join $env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
test site-platform {the unit site of the platform's tech LEF sets the grid} -body {
    floorplan::read_site $tech_lef
} -result {0.48 3.33}
test site-missing {a tech LEF without the unit site is refused} -setup {
    write_file $scratch/nosite.tlef "SITE unitdbl\n  CLASS CORE ;\n  SIZE 0.48 BY 6.66 ;\nEND unitdbl\nEND LIBRARY"
} -body {
    floorplan::read_site $scratch/nosite.tlef
} -returnCodes error -match glob -result {*/nosite.tlef: no SITE unit}
test site-garbled {a unit site without a width is refused} -setup {
    write_file $scratch/badsite.tlef "SITE unit\n  CLASS CORE ;\n  SIZE BY 3.33 ;\nEND unit\nEND LIBRARY"
} -body {
    floorplan::read_site $scratch/badsite.tlef
} -returnCodes error -match glob -result {*/badsite.tlef:3: site SIZE is not "w BY h"}
test tech-lef-missing {a missing tech LEF is refused} -body {
    floorplan::read_site $scratch/none.tlef
} -returnCodes error -match glob -result {*/none.tlef: no such file}
test site-kept {a refused tech LEF leaves the grid as it was} -body {
    catch {floorplan::read_site $scratch/nosite.tlef}
    list $floorplan::site_width $floorplan::row_height
} -result {0.48 3.33}

# row width
test sites-whole {a whole number of sites is accepted} -body {
    floorplan::sites 18.72
} -result 39
test sites-over {a width one grid step past a site boundary is refused} -body {
    floorplan::sites 18.725
} -returnCodes error -match glob -result {*not a whole number of*}
test sites-under {a width one grid step short of a site boundary is refused} -body {
    floorplan::sites 18.715
} -returnCodes error -match glob -result {*not a whole number of*}
test sites-garbled {a width that is no number is refused} -body {
    floorplan::sites wide
} -returnCodes error -match glob -result {*not a positive number}
test sites-plan {the plan refuses a row width off the site grid} -body {
    floorplan::plan 4 $widths 34.085
} -returnCodes error -match glob -result {*not a whole number of*}

# taps
proc tap_gaps {row_sites taps} {
    set centres [lmap site $taps {expr {($site + 0.5) * $floorplan::site_width}}]
    set gaps [list [lindex $centres 0] [expr {$row_sites * $floorplan::site_width - [lindex $centres end]}]]
    foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
        lappend gaps [expr {$right - $left}]
    }
    return $gaps
}
test taps-limit {a 28-site cell between taps leaves them 13.92 um apart} -body {
    set taps [floorplan::taps 30 {1 28}]
    list $taps [format %.2f [tcl::mathfunc::max {*}[lrange [tap_gaps 30 $taps] 2 end]]]
} -result {{0 29} 13.92}
test taps-past-limit {a 29-site cell between taps is refused} -body {
    floorplan::taps 31 {1 29}
} -returnCodes error -match glob -result {no free site for a tap within 14.00 um*}
test taps-left-end {the first tap lies within half the limit of the row end} -body {
    floorplan::taps 40 {0 15}
} -returnCodes error -match glob -result {no free site for a tap within 7.00 um of x = 0.00 um}
test taps-order {the cells' order does not change the taps} -body {
    list [floorplan::taps 39 {1 12 14 24}] [floorplan::taps 39 {14 24 1 12}]
} -result {{0 13 38} {0 13 38}}
test taps-farthest {the farthest free site in reach is taken} -body {
    floorplan::taps 61 {1 9 11 9 21 9 31 9 41 19}
} -result {0 20 40 60}
test taps-overlap {overlapping cells are refused} -body {
    floorplan::taps 39 {1 12 12 24}
} -returnCodes error -result {cells overlap at site 12}
test taps-plan {every row of the plan has taps at most 14 um apart} -body {
    set placements [floorplan::plan 8 $widths]
    set worst 0
    for {set row 0} {$row < 8} {incr row} {
        set taps {}
        foreach placement $placements {
            lassign $placement name master x
            if {[string match tap${row}_* $name]} {
                lappend taps [expr {round($x / $floorplan::site_width)}]
            }
        }
        set gaps [tap_gaps [lindex [floorplan::columns 8 $widths] 1] [lsort -integer $taps]]
        set worst [tcl::mathfunc::max $worst {*}[lrange $gaps 2 end] {*}[lmap gap [lrange $gaps 0 1] {expr {2 * $gap}}]]
    }
    expr {$worst <= 14.0}
} -result 1

# placement
test plan-columns {carry cells stand at one x and rows alternate} -body {
    set placements [floorplan::plan 4 $widths]
    lmap placement [lsearch -all -inline -index 0 $placements carry*] {lreplace $placement 0 1}
} -result {{23.04 0.37 R0} {23.04 3.7 R180} {23.04 7.03 R0} {23.04 10.36 R180}}
test plan-groups {a group's last row alone holds its group propagate and bypass} -body {
    set placements [floorplan::plan 8 $widths]
    lmap placement [lsearch -all -inline -regexp -index 0 $placements {^(group|bypass)}] {
        lassign $placement name master x y orient
        list $name [format %.2f $x] [format %.2f $y] $orient
    }
} -result {{group3 17.76 10.36 R180} {bypass3 35.04 10.36 R180} {group7 17.76 23.68 R180} {bypass7 35.04 23.68 R180}}
test plan-short {a block shorter than a group is as wide as its propagate, carry and sum cells} -body {
    lmap value [floorplan::size 3 {scarp__propagate_1 12 scarp__carry_1 24 scarp__sum_1 22}] {format %.2f $value}
} -result {29.76 10.73}
test plan-narrow {a row narrower than its cells and taps is refused} -body {
    floorplan::plan 4 $widths 44.64
} -returnCodes error -result {row of 93 sites is narrower than its 94 sites of cells and taps}
test plan-wide {a wider row keeps the cells in place} -body {
    lmap value [floorplan::size 8 $widths 51.84] {format %.2f $value}
} -result {51.84 27.38}
test stripes {supply stripes stand over the cell middles} -body {
    lmap {net x} [floorplan::stripe_centres 8 $widths] {
        list $net [format %.2f $x]
    }
} -result {{VGND 3.36} {VPWR 28.80} {VPWR 20.16} {VGND 40.32} {VPWR 12.00} {VGND 48.00}}
test stripes-short {a block without group rows keeps one stripe of each supply} -body {
    floorplan::stripe_centres 3 {scarp__propagate_1 12 scarp__carry_1 24 scarp__sum_1 22}
} -result {VGND 3.36 VPWR 23.52 VPWR 12.0}
test plan-width-unknown {a master with no width is refused} -body {
    floorplan::plan 4 {scarp__propagate_1 12 scarp__done4_1 10 scarp__carry_1 24 scarp__sum_1 22 sky130_fd_sc_hs__tapvpwrvgnd_1 1}
} -returnCodes error -result {no width known for scarp__bypass4_1}
test pins-rows {operand and sum pins lie inside their own rows} -body {
    set faults {}
    foreach {pin edge y} [floorplan::edge_pins 8] {
        if {[regexp {^[ABS]\[(\d)\]$} $pin -> bit]} {
            set bottom [expr {0.37 + $bit * 3.33}]
            if {$y - 0.15 < $bottom || $y + 0.15 > $bottom + 3.33} {
                lappend faults $pin
            }
        }
    }
    set faults
} -result {}
test pins-done {DONE leaves on the left edge above bit 0's pins, on a track of its own} -body {
    set pins [floorplan::edge_pins 8]
    set left {}
    foreach {pin edge y} $pins {
        if {$edge eq "left"} {
            lappend left [format %.3f $y]
        }
    }
    set done [lsearch -inline -index 0 [lmap {pin edge y} $pins {list $pin $edge $y}] DONE]
    set s0 [lsearch -inline -index 0 [lmap {pin edge y} $pins {list $pin $edge $y}] {S[0]}]
    list [lindex $done 1] [expr {[lindex $done 2] > [lindex $s0 2]}] [expr {[lindex $done 2] < 0.37 + 2 * 3.33}] \
        [llength $left] [llength [lsort -unique $left]]
} -result {left 1 1 26 26}
test pins-short {a block of four bits has no DONE pin} -body {
    lsearch [floorplan::edge_pins 4] DONE
} -result -1

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
