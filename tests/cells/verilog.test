package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char verilog.tcl]

set scratch [file join [temporaryDirectory] cells]
file mkdir $scratch
array set tool {verilator verilator iverilog iverilog vvp vvp}
set bench_seconds 60

proc finish {} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a damaged copy keeps the model's file name, which verilator checks
proc variant {folder model text} {
    write_text [file join $::scratch $folder [file tail $model]] $text
}

proc description {model} {
    ::char::read_description [file join $::root cells "[file rootname [file tail $model]].char.tcl"]
}

# output and exit status of one command; a tool that can't be started is a failure
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    list $status $output
}

# every complaint of both tools, with and without the supply pins
proc lint {model} {
    set problems {}
    foreach define {{} -DUSE_POWER_PINS} {
        set compiled [file join $::scratch lint.vvp]
        foreach command [list \
            [list $::tool(verilator) --lint-only -Wall --quiet-stats {*}$define $model] \
            [list $::tool(iverilog) -g2012 -gspecify {*}$define -o $compiled $model]] {
            lassign [run {*}$command] status output
            if {$status || [string trim $output] ne ""} {
                lappend problems "[join $command] (status $status): $output"
            }
        }
    }
    return $problems
}

# expected outputs of every legal state with the clock high; the same inputs
# with the clock low precharge
proc cycles {cell} {
    set clock [dict get $cell clock]
    set cycles {}
    foreach values [::char::legal_states $cell] {
        if {[dict get $values $clock] != 1} continue
        set expected [lmap output [dict get $cell outputs] {
            ::char::evaluate [dict get $cell functions $output] $values
        }]
        lappend cycles [dict remove $values $clock] $expected
    }
    if {[llength $cycles] == 0} {
        error "[dict get $cell name] has no legal state with the clock high"
    }
    return $cycles
}

proc greatest_delay {model} {
    set delays {}
    foreach {- entries} [regexp -all -inline {\([A-Za-z0-9_]+ => [A-Za-z0-9_]+\) = \(([^)]*)\);} [read_text $model]] {
        lappend delays {*}[lmap value [split $entries ,] {string trim $value}]
    }
    if {[llength $delays] == 0} {
        error "$model has no specify delay"
    }
    tcl::mathfunc::max {*}$delays
}

# declarations, the cell under test and a watchdog on simulated time: every
# step and one more, then stop without the closing count
proc bench_head {cell steps wait supplied} {
    set name [dict get $cell name]
    set inputs [concat [dict get $cell inputs] [dict get $cell clock]]
    set outputs [dict get $cell outputs]
    set supplies [concat [dict get $cell power] [dict get $cell ground]]

    set lines [list "`timescale 1ns / 1ps" "" "module bench;"]
    foreach pin $inputs {
        lappend lines "  reg $pin;"
    }
    # unsupplied, the first power pin (VPWR) is held at 0
    foreach pin $supplies {
        set level [expr {$pin in [dict get $cell power]}]
        if {$pin eq [lindex [dict get $cell power] 0] && !$supplied} {
            set level 0
        }
        lappend lines "  reg $pin = 1'b$level;"
    }
    foreach pin $outputs {
        lappend lines "  wire $pin;"
    }
    lappend lines "  integer checked = 0;" "  integer mismatches = 0;" ""
    set connections [lmap pin [concat $inputs $outputs $supplies] {string cat ".$pin\($pin\)"}]
    lappend lines "  $name under_test ([join $connections {, }]);" ""

    lappend lines "  initial begin" "    #[expr {$steps * $wait}];" "    \$display(\"watchdog at %0t\", \$time);" \
        "    \$finish(0);" "  end" "" "  initial begin"
}

proc bench_check {pin want what} {
    list "    if ($pin !== 1'b$want) begin \$display(\"mismatch $what $pin %b want $want\", $pin); mismatches = mismatches + 1; end" \
        "    checked = checked + 1;"
}

proc bench_end {lines} {
    lappend lines "    \$display(\"checked %0d mismatches %0d\", checked, mismatches);" "    \$finish(0);" \
        "  end" "endmodule"
    join $lines \n
}

proc bench_text {cell wait supplied} {
    set clock [dict get $cell clock]
    set outputs [dict get $cell outputs]
    set lines [bench_head $cell [expr {[llength [cycles $cell]] + 1}] $wait $supplied]

    foreach {values expected} [cycles $cell] {
        set state [join [lmap {pin value} $values {string cat $pin = $value}]]
        lappend lines "    [join [lmap {pin value} $values {string cat "$pin = 1'b$value;"}]] $clock = 1'b0;" "    #$wait;"
        foreach pin $outputs {
            lappend lines {*}[bench_check $pin [expr {$supplied ? 0 : "x"}] "precharge $state"]
        }
        lappend lines "    $clock = 1'b1;" "    #$wait;"
        foreach pin $outputs value $expected {
            lappend lines {*}[bench_check $pin [expr {$supplied ? $value : "x"}] "evaluate $state"]
        }
    }
    bench_end $lines
}

# static cells

# condition, rise and fall delay of each conditional path of a model, in its order
proc coded_paths {model} {
    set paths {}
    foreach {- condition rise fall} [regexp -all -inline \
            {if \(([^)]*)\) \([A-Za-z0-9_]+ => [A-Za-z0-9_]+\) = \(([^,)]+), ([^,)]+)\);} [read_text $model]] {
        lappend paths [list $condition [string trim $rise] [string trim $fall]]
    }
    if {[llength $paths] == 0} {
        error "$model has no conditional path"
    }
    return $paths
}

# pin levels of a condition such as !S2 && S1 && !S0
proc condition_levels {condition} {
    set levels {}
    foreach term [split [string map {&& &} $condition] &] {
        if {![regexp {^\s*(!?)([A-Za-z_][A-Za-z0-9_]*)\s*$} $term - negated pin]} {
            error "condition \"$condition\" is no conjunction of pins"
        }
        lappend levels $pin [expr {$negated eq ""}]
    }
    return $levels
}

# for each code, the input rises and falls; the output must keep its level
# 5 ps before the code's delay and hold the new one 5 ps after it
proc static_bench_text {cell paths wait supplied} {
    set arc [lindex [dict get $cell arcs] 0]
    set input [dict get $arc from]
    set output [dict get $arc to]
    set function [dict get $cell functions $output]
    set lines [bench_head $cell [expr {4 * [llength $paths] + 1}] $wait $supplied]

    foreach path $paths {
        lassign $path condition rise fall
        set levels [condition_levels $condition]
        lappend lines "    [join [lmap {pin value} $levels {string cat "$pin = 1'b$value;"}]] $input = 1'b0;" "    #$wait;"
        set before [::char::evaluate $function [dict merge $levels [list $input 0]]]
        lappend lines {*}[bench_check $output [expr {$supplied ? $before : "x"}] "$condition $input=0"]
        foreach level {1 0} {
            set after [::char::evaluate $function [dict merge $levels [list $input $level]]]
            set delay [expr {$after ? $rise : $fall}]
            lappend lines "    $input = 1'b$level;" "    #[format %.3f [expr {$delay - 0.005}]];"
            lappend lines {*}[bench_check $output [expr {$supplied ? $before : "x"}] "$condition $input=$level early"]
            lappend lines "    #0.010;"
            lappend lines {*}[bench_check $output [expr {$supplied ? $after : "x"}] "$condition $input=$level late"]
            lappend lines "    #$wait;"
            set before $after
        }
    }
    bench_end $lines
}

# each step waits a nanosecond past the model's greatest path delay; a static
# cell's testbench expects the delays of the model given
proc bench_file {cell model supplied} {
    set wait [expr {int(ceil([greatest_delay $model])) + 1}]
    if {[::char::is_static $cell]} {
        set text [static_bench_text $cell [coded_paths $model] $wait $supplied]
    } else {
        set text [bench_text $cell $wait $supplied]
    }
    write_text [file join $::scratch benches [dict get $cell name].[expr {$supplied ? "on" : "off"}].v] $text
}

# compiled with the model; any output of the compiler counts against the model.
# The testbench's own watchdog bounds simulated time, and the wall-clock limit
# is there only for a loop that holds time still, which fails when reached.
proc run_bench {bench model} {
    set compiled [file rootname $bench].vvp
    file delete $compiled
    set command [list $::tool(iverilog) -g2012 -gspecify -DUSE_POWER_PINS -o $compiled $bench $model]
    lassign [run {*}$command] status output
    if {$status || [string trim $output] ne ""} {
        error "[join $command] (status $status): $output"
    }
    set command [list timeout $::bench_seconds $::tool(vvp) -n $compiled]
    lassign [run {*}$command] status output
    if {$status} {
        error "[join $command] (status $status): $output"
    }
    return $output
}

# the mismatch lines, once the closing count agrees with them and with the
# number of checks expected
proc bench_result {output expected} {
    set lines [split [string trimright $output \n] \n]
    set mismatches [lrange $lines 0 end-1]
    if {![regexp {^checked (\d+) mismatches (\d+)$} [lindex $lines end] - checked counted]} {
        error "testbench printed no closing count: \"[lindex $lines end]\""
    }
    foreach line $mismatches {
        if {![string match "mismatch *" $line]} {
            error "testbench printed \"$line\""
        }
    }
    if {$checked != $expected || $counted != [llength $mismatches]} {
        error "testbench checked $checked of $expected and counted $counted mismatches in [llength $mismatches] lines"
    }
    return $mismatches
}

# checks of a testbench: each output after precharge and evaluation in each
# state, or five for each code of a static cell
proc check_count {cell model} {
    if {[::char::is_static $cell]} {
        return [expr {5 * [llength [coded_paths $model]]}]
    }
    expr {[llength [cycles $cell]] * [llength [dict get $cell outputs]]}
}

# the testbench of the model, or of another whose delays it should have, run on the model
proc simulate {cell model supplied {expected ""}} {
    if {$expected eq ""} {
        set expected $model
    }
    bench_result [run_bench [bench_file $cell $expected $supplied] $model] [check_count $cell $expected]
}

set models [lsort [glob -nocomplain -directory [file join $root cells] *.v]]

test verilog-models {every committed model has its description} -body {
    if {[llength $models] == 0} {
        error "no model in cells"
    }
    lmap model $models {
        dict get [description $model] name
    }
} -result [lmap model $models {file rootname [file tail $model]}]

# a static cell's model, written from its description and a made-up typical Liberty
set generated [file join $scratch generated scarp__delay3_1.v]
file delete $generated

test verilog-generate-static {the writer makes the delay cell's model from a Liberty with a table for each code} -body {
    file mkdir [file dirname $generated]
    exec [info nameofexecutable] [file join $root char verilog.tcl] [file join $root cells scarp__delay3_1.char.tcl] \
        [file join $root tests cases cells scarp__delay3_1.lib] $generated
    llength [coded_paths $generated]
} -result 8

set under_test {}
foreach model $models {
    dict set under_test [file rootname [file tail $model]] $model
}
dict set under_test generated_scarp__delay3_1 $generated

dict for {label model} $under_test {
    if {[catch {
        set cell [description $model]
        set static [::char::is_static $cell]
        set checks [check_count $cell $model]
        set states [expr {$static ? [llength [coded_paths $model]] : $checks / (2 * [llength [dict get $cell outputs]])}]
    } message]} {
        set static 0
        set states "no count: $message"
        set checks $states
    }

    test verilog-lint-$label "$label is clean in verilator and icarus, with and without supply pins" -body {
        lint $model
    } -result {}

    test verilog-cycles-$label "$label follows its function in every legal state, after its delays" -body {
        simulate [description $model] $model 1
    } -result {}

    test verilog-unpowered-$label "$label outputs read X with VPWR at 0" -body {
        simulate [description $model] $model 0
    } -result {}

    test verilog-ignored-supplies-$label "$label with outputs that ignore the supplies fails the testbench with VPWR at 0" -body {
        if {![regsub {wire powered = [^;]*;} [read_text $model] "wire powered = 1'b1;" text]} {
            error "$model has no powered wire"
        }
        llength [simulate [description $model] [variant ignored $model $text] 0]
    } -result $checks

    test verilog-wrong-function-$label "$label with one output inverted fails the testbench in every state" -body {
        set cell [description $model]
        set output [lindex [dict get $cell outputs] 0]
        set inverted [expr {$static ? "~(" : "[dict get $cell clock] \\& ~("}]
        set text [read_text $model]
        if {![regsub "assign $output = powered \\? \\(" $text "assign $output = powered ? $inverted" text]} {
            error "$model has no assign of $output"
        }
        set mismatches [simulate $cell [variant wrong $model $text] 1]
        if {$static} {
            llength [lsort -unique [lmap line $mismatches {regexp -inline {!?S2 && !?S1 && !?S0} $line}]]
        } else {
            list [llength $mismatches] [llength [lsearch -all -glob $mismatches "mismatch evaluate * $output *"]]
        }
    } -result [expr {$static ? $states : [list $states $states]}]

    test verilog-no-pragma-$label "$label without the lint pragma fails verilator alone" -body {
        set text [regsub -all -line {^ *// verilator lint_(off|on) SPECIFYIGN\n} [read_text $model] ""]
        set problems [lint [variant bare $model $text]]
        list [llength $problems] [llength [lsearch -all -glob $problems "*--lint-only*Warning-SPECIFYIGN*"]]
    } -result {2 2}

    if {!$static} continue

    test verilog-codes-$label "$label has a path for each code in order, each slower on both edges than the one before" -body {
        set cell [description $model]
        set found {}
        set last {}
        foreach case [::char::coded_cases $cell [lindex [dict get $cell arcs] 0]] path [coded_paths $model] {
            lassign $path condition rise fall
            set levels [condition_levels $condition]
            foreach {pin value} [lindex $case 1] {
                if {![dict exists $levels $pin] || [dict get $levels $pin] != $value} {
                    lappend found "\"$condition\" is not the state [lindex $case 1]"
                }
            }
            if {$last ne "" && ($rise <= [lindex $last 0] || $fall <= [lindex $last 1])} {
                lappend found "\"$condition\" ($rise, $fall) is no slower than the code before ([join $last {, }])"
            }
            set last [list $rise $fall]
        }
        set found
    } -result {}

    test verilog-one-delay-$label "$label with the first code's delays on every path fails the testbench in every other code" -body {
        set paths [coded_paths $model]
        lassign [lindex $paths 0] first rise fall
        set text [regsub -all {(=> [A-Za-z0-9_]+\) = )\([^)]*\)} [read_text $model] "\\1($rise, $fall)"]
        set mismatches [simulate [description $model] [variant one_delay $model $text] 1 $model]
        list [llength $mismatches] [llength [lsearch -all -glob $mismatches "*$first *"]] \
            [llength [lsort -unique [lmap line $mismatches {regexp -inline {!?S2 && !?S1 && !?S0} $line}]]]
    } -result [list [expr {2 * ($states - 1)}] 0 [expr {$states - 1}]]
}

set model [lindex $models 0]

foreach missing {verilator iverilog} {
    test verilog-lint-no-$missing "lint fails without $missing" -body {
        set tool($missing) no-such-$missing
        set problems [lint $model]
        list [llength $problems] [llength [lsearch -all -glob $problems "no-such-$missing *"]]
    } -cleanup {
        set tool($missing) $missing
    } -result {2 2}
}

foreach missing {iverilog vvp timeout} {
    test verilog-bench-no-$missing "the testbench fails without $missing" -setup {
        set path $env(PATH)
        set folder [file join $scratch path-without-$missing]
        file delete -force $folder
        file mkdir $folder
        foreach command {iverilog vvp timeout} {
            if {$command ne $missing} {
                file link -symbolic [file join $folder $command] [lindex [auto_execok $command] 0]
            }
        }
        set env(PATH) $folder
    } -body {
        simulate [description $model] $model 1
    } -cleanup {
        set env(PATH) $path
    } -returnCodes error -match regexp -result "couldn't execute \"$missing\"|failed to run command .$missing.: No such file"
}

test verilog-bench-runs-on {a testbench that never reaches its closing count is stopped by its watchdog and fails} -body {
    set cell [description $model]
    set text [string map [list "\$display(\"checked" "forever #1 checked = checked + 0; \$display(\"checked"] \
        [bench_text $cell 2 1]]
    bench_result [run_bench [write_text [file join $scratch benches runs_on.v] $text] $model] 4
} -returnCodes error -match glob -result {testbench printed no closing count: "watchdog at *"}

test verilog-bench-hangs {a testbench whose loop holds time still fails at the wall-clock limit} -body {
    set cell [description $model]
    set text [string map [list "\$display(\"checked" "forever checked = checked + 0; \$display(\"checked"] \
        [bench_text $cell 2 1]]
    set bench_seconds 2
    run_bench [write_text [file join $scratch benches hang.v] $text] $model
} -cleanup {
    set bench_seconds 60
} -returnCodes error -match glob -result {*status 1*}

test verilog-bench-silent {a testbench that prints nothing fails} -body {
    bench_result "" 4
} -returnCodes error -result {testbench printed no closing count: ""}

test verilog-bench-short {a testbench that stops before its last check fails} -body {
    bench_result "checked 3 mismatches 0\n" 4
} -returnCodes error -result {testbench checked 3 of 4 and counted 0 mismatches in 0 lines}

test verilog-bench-stray {a line that is neither a mismatch nor the count fails} -body {
    bench_result "VCD warning\nchecked 4 mismatches 0\n" 4
} -returnCodes error -result {testbench printed "VCD warning"}

finish
