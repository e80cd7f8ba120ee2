package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root study tables.tcl]
set cases [file join $root tests cases study]
set scratch [makeDirectory tables_scratch]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a folder of copies of the committed files that match, with one file's text
# changed by a string map, or left out when the map is "drop"
proc copies {name folder pattern {changed ""} {map {}}} {
    set target [file join $::scratch $name]
    file delete -force $target
    file mkdir $target
    foreach path [glob -directory [file join $::root $folder] $pattern] {
        set tail [file tail $path]
        if {$tail eq $changed && $map eq "drop"} continue
        set text [read_text $path]
        if {$tail eq $changed} {
            set before $text
            set text [string map $map $text]
            if {$text eq $before} {
                error "$tail holds none of $map"
            }
        }
        write [file join $target $tail] $text
    }
    return $target
}

proc render {args} {
    tables::render [tables::options $args]
}

# the committed files

test committed {the committed tables are those of a fresh run} -body {
    tables::stale [render]
} -result {}

test rerun {a second run gives the same bytes} -body {
    expr {[render] eq [render]}
} -result 1

test changed-function {a description with one function changed gives another port table and README} -body {
    set cells [copies function cells *.char.tcl scarp__carry_1.char.tcl {"(CI1 & (A | B))" "(CI1 & (A ^ B))"}]
    set files [render -cells $cells]
    list [tables::stale $files] \
        [string match "*CO1 = A B + CI1 (A ^ B),*" [dict get $files [file join $root doc tables ports.rst]]]
} -result {{README.md doc/tables/ports.rst} 1}

test static-function {a static cell without a summary has its function written as it is, with no clock taken out} -body {
    set description [::char::read_description [file join $root cells scarp__delay3_1.char.tcl]]
    tables::functions [dict set description summary ""]
} -result {X = A}

test summary {a description's summary stands in for its functions} -body {
    tables::functions [::char::read_description [file join $root cells scarp__delay3_1.char.tcl]]
} -result {X = A after a delay set by S2 S1 S0}

test second-library-lef {the LEF of the delay-line cell is read like the domino cells'} -body {
    set lef [copies other_lef lef *.lef scarp__delay3_1.lef {"SIZE 11.520 BY" "SIZE 12.480 BY"}]
    tables::stale [render -lef $lef]
} -result {README.md doc/tables/area.rst}

# the second library

proc table_lines {files name} {
    lsearch -all -inline [split [dict get $files [file join $::root $name]] \n] "*scarp__delay3_1*"
}

test second-library {the delay-line cell has its row in the README and in every table but the keepers'} -body {
    set files [render]
    list [table_lines $files README.md] [llength [table_lines $files doc/tables/ports.rst]] \
        [llength [table_lines $files doc/tables/area.rst]] [llength [table_lines $files doc/tables/delay.rst]] \
        [llength [table_lines $files doc/tables/keepers.rst]]
} -result {{{| `scarp__delay3_1` | X = A after a delay set by S2 S1 S0 | `dlygate4sd3_1` | 24 | 38.36 |}} 1 1 5 0}

# delay of the delay-line cell at one code and edge, read by its exact when text
proc coded_delay {lib edge when} {
    set cell [::liberty::read_cell [file join $lib delayline_tt_027C_1v80.lib] scarp__delay3_1]
    format %.1f [expr {[compare::lookup [compare::table $cell X A cell_$edge $when] 0.1 0.005] * 1000}]
}

# arc and delay of the delay-line cell's rows
proc coded_rows {files} {
    set lines [split [dict get $files [file join $::root doc tables delay.rst]] \n]
    lmap index [lsearch -all $lines "   * - ``scarp__delay3_1``"] {
        list [string range [lindex $lines $index+1] 7 end] [string range [lindex $lines $index+2] 7 end]
    }
}

set code0 {!S2 & !S1 & !S0}
set code7 {S2 & S1 & S0}

test codes-committed {codes 0 and 7 are read from the groups that name them} -body {
    coded_rows [render]
} -result [list [list {A rise to X rise (code 0)} [coded_delay [file join $root lib] rise $code0]] \
    [list {A rise to X rise (code 7)} [coded_delay [file join $root lib] rise $code7]] \
    [list {A fall to X fall (code 0)} [coded_delay [file join $root lib] fall $code0]] \
    [list {A fall to X fall (code 7)} [coded_delay [file join $root lib] fall $code7]]]

test codes-reordered {with code 7 first and code 0 last, the rows follow the when and not the order} -body {
    set lib [copies reordered lib *_tt_027C_1v80.lib delayline_tt_027C_1v80.lib \
        [list "when : \"$code0\"" "when : \"$code7\"" "when : \"$code7\"" "when : \"$code0\""]]
    coded_rows [render -lib $lib]
} -result [list [list {A rise to X rise (code 0)} [coded_delay [file join $root lib] rise $code7]] \
    [list {A rise to X rise (code 7)} [coded_delay [file join $root lib] rise $code0]] \
    [list {A fall to X fall (code 0)} [coded_delay [file join $root lib] fall $code7]] \
    [list {A fall to X fall (code 7)} [coded_delay [file join $root lib] fall $code0]]]

test codes-note {a note under the delay table names the codes shown} -body {
    lindex [split [string trimright [dict get [render] [file join $root doc tables delay.rst]] \n] \n] end
} -result {``scarp__delay3_1`` is shown at code 0 and code 7 of S2 S1 S0, the ends of its range, rather than at its slowest side state.}

test codes-note-domino {a domino library alone has no note under the delay table} -body {
    set cells [copies domino_only cells *.char.tcl scarp__delay3_1.char.tcl drop]
    set lef [copies domino_only_lef lef *.lef scarp__delay3_1.lef drop]
    string match "*shown at code*" [dict get [render -cells $cells -lef $lef] [file join $root doc tables delay.rst]]
} -result 0

test generated-header {every generated rst opens with a comment that forbids editing} -body {
    lmap path [lsort [glob -directory [file join $root doc tables] *.rst]] {
        string match ".. written by tclsh study/tables.tcl (make doc); do not edit\n\n*" [read_text $path]
    }
} -result {1 1 1 1}

# missing and broken inputs

test missing-lef {a described cell without its LEF fails and names the file} -body {
    render -lef [copies lef lef *.lef scarp__done4_1.lef drop]
} -returnCodes error -match glob -result {*/lef/scarp__done4_1.lef: no such file}

test missing-own-cell {a cell that the own Liberty lacks fails and names the file} -body {
    set lib [copies own_cell lib *_tt_027C_1v80.lib]
    write [file join $lib domino_tt_027C_1v80.lib] [read_text [file join $cases two_states.lib]]
    render -lib $lib
} -returnCodes error -match glob -result {*/own_cell/domino_tt_027C_1v80.lib: no cell scarp__bypass4_1}

test missing-typical {a library without its typical Liberty fails and names the file} -body {
    render -lib [copies typical lib *_tt_027C_1v80.lib delayline_tt_027C_1v80.lib drop]
} -returnCodes error -match glob -result {library delayline has no typical Liberty */typical/delayline_tt_027C_1v80.lib}

test unknown-library {a description that names a library with no Liberty at all fails and names the file} -body {
    render -cells [copies unknown_library cells *.char.tcl scarp__delay3_1.char.tcl {"library delayline" "library spare"}]
} -returnCodes error -match glob -result {library spare has no typical Liberty lib/spare_tt_027C_1v80.lib}

test missing-kit-cell {a nearest cell that the kit Liberty lacks fails and names the file} -body {
    render -kit [file join $cases two_states.lib]
} -returnCodes error -match glob -result {*/two_states.lib: no cell sky130_fd_sc_hd__a21o_1}

test missing-description {a LEF without a description fails and names the description} -body {
    render -cells [copies description cells *.char.tcl scarp__done4_1.char.tcl drop]
} -returnCodes error -match glob -result {lef/scarp__done4_1.lef has no description */description/scarp__done4_1.char.tcl}

test missing-schematic {a described cell without its CDL fails and names the file} -body {
    render -schematics [copies schematic cells *.cdl scarp__propagate_1.cdl drop]
} -returnCodes error -match glob -result {*/schematic/scarp__propagate_1.cdl: no such file}

test missing-kit {no kit Liberty fails and names the file} -body {
    render -kit [file join $scratch no_such.lib]
} -returnCodes error -match glob -result {*/no_such.lib: no such file}

test nearest-arc-lacking {a nearest_arc that names an arc the cell lacks fails} -body {
    render -cells [copies nearest_arc cells *.char.tcl scarp__carry_1.char.tcl \
        {"nearest_arc CI1 CO1 rise C X rise" "nearest_arc CI0 CO1 rise C X rise"}]
} -returnCodes error -match glob -result {*scarp__carry_1: nearest_arc CI0 CO1 names no arc of the cell}

test nearest-arc-kit {a nearest_arc that names an arc the kit cell lacks fails} -body {
    render -cells [copies kit_arc cells *.char.tcl scarp__done4_1.char.tcl \
        {"nearest_arc D X rise D X rise" "nearest_arc D X rise E X rise"}]
} -returnCodes error -match glob -result {*no cell_rise table from E to X*}

test fractional-site {a LEF width that is no whole number of sites fails} -body {
    render -lef [copies site lef *.lef scarp__carry_1.lef {"SIZE 12.480 BY" "SIZE 12.500 BY"}]
} -returnCodes error -match glob -result {*/scarp__carry_1.lef: scarp__carry_1 is 12.500 um wide, not a whole number of 0.48 um sites}

test stray-keeper {an hvt device outside every keeper fails} -body {
    render -schematics [copies stray cells *.cdl scarp__propagate_1.cdl \
        {".ENDS" "XSTRAY KN VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.47 L=1.00\n.ENDS"}]
} -returnCodes error -match glob -result {*/scarp__propagate_1.cdl: sky130_fd_pr__pfet_01v8_hvt device XSTRAY is in no keeper}

test unmarked-readme {a README without the table's markers fails and names the file} -body {
    set readme [write [file join $scratch README.md] "# scarp-adder\n\n## Cells\n"]
    render -readme $readme
} -returnCodes error -match glob -result {*/README.md: 0 lines "<!-- cell table written by*", not one}

test reasonless-pending {a todo:cell row without a reason fails and names the line} -body {
    set pending [write [file join $scratch pending] "# open items\n\ntodo:cell:scarp__sum_1\n"]
    render -pending $pending
} -returnCodes error -match glob -result {*/pending:3: todo:cell:scarp__sum_1 gives no reason}

test built-and-pending {a described cell that signoff/pending still lists as todo fails} -body {
    set pending [write [file join $scratch pending] "todo:cell:scarp__carry_1  not built\n"]
    render -pending $pending
} -returnCodes error -match glob -result {scarp__carry_1 is described and also pending in *}

# functions as the tables write them

test function-carry {the carry's rail 0 is written as a sum of products} -body {
    tables::evaluated {CLK & ((!A & !B) | (CI0 & (!A | !B)))} CLK test
} -result {!A !B + CI0 (!A + !B)}

test function-grouped {an inverted group and an xor inside a product keep their parentheses} -body {
    list [tables::evaluated {CLK & !(A & B)} CLK test] [tables::evaluated {CLK & C & (A ^ B)} CLK test] \
        [tables::evaluated {CLK & (A | B ^ C)} CLK test]
} -result {{!(A B)} {C (A ^ B)} {A + B ^ C}}

test function-no-clock {a function that is not the clock and a product fails} -body {
    tables::evaluated {A | CLK} CLK test
} -returnCodes error -result {test: A | CLK is not CLK & ...}

test function-garbled {a function with an unclosed parenthesis fails} -body {
    tables::evaluated {CLK & (A | B} CLK test
} -returnCodes error -result {test: a parenthesis is never closed}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
