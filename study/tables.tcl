namespace eval tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable command "tclsh study/tables.tcl"
    variable keeper_model sky130_fd_pr__pfet_01v8_hvt
    variable kit_prefix sky130_fd_sc_hd__
    variable typical tt_027C_1v80
    variable begin_marker "<!-- cell table written by tclsh study/tables.tcl (make doc); do not edit -->"
    variable end_marker "<!-- end of the cell table -->"
}
source [file join $tables::root study compare.tcl]
foreach format {cdl lef} {
    source [file join $tables::root formats $format.tcl]
}

# paths inside the project are shown from its top
proc tables::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc tables::counted {text count} {
    switch -- $count {
        1 {return $text}
        2 {return "$text (twice)"}
        default {return "$text ($count times)"}
    }
}

proc tables::short_kit_name {name} {
    variable kit_prefix
    if {[string first $kit_prefix $name] == 0} {
        return [string range $name [string length $kit_prefix] end]
    }
    return $name
}

# functions

# a description's function as a tree of {or ...}, {xor ...}, {and ...}, {not X} and {name N}
proc tables::parse_function {expression what} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $expression]
    set position 0
    set tree [Either $tokens position $what]
    if {$position != [llength $tokens]} {
        error "$what: can't read \"[lrange $tokens $position end]\" in $expression"
    }
    return $tree
}

proc tables::Either {tokens positionName what} {
    upvar $positionName position
    Chain or | Exclusive $tokens position $what
}

proc tables::Exclusive {tokens positionName what} {
    upvar $positionName position
    Chain xor ^ Both $tokens position $what
}

proc tables::Both {tokens positionName what} {
    upvar $positionName position
    Chain and & Single $tokens position $what
}

# operands joined by one operator, nested chains of the same operator merged
proc tables::Chain {kind operator inner tokens positionName what} {
    upvar $positionName position
    set operands {}
    while {1} {
        set operand [$inner $tokens position $what]
        if {[lindex $operand 0] eq $kind} {
            lappend operands {*}[lrange $operand 1 end]
        } else {
            lappend operands $operand
        }
        if {[lindex $tokens $position] ne $operator} break
        incr position
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    linsert $operands 0 $kind
}

proc tables::Single {tokens positionName what} {
    upvar $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [Single $tokens position $what]]
    }
    if {$token eq "("} {
        set tree [Either $tokens position $what]
        if {[lindex $tokens $position] ne ")"} {
            error "$what: a parenthesis is never closed"
        }
        incr position
        return $tree
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
        error "$what: \"$token\" where a signal was due"
    }
    list name $token
}

# sum of products as the data book writes it: A B + C (A + B), !A, A ^ B
proc tables::written {tree {outer 0}} {
    set levels {or 1 xor 2 and 3 not 4 name 5}
    set kind [lindex $tree 0]
    set level [dict get $levels $kind]
    switch -- $kind {
        name {return [lindex $tree 1]}
        not {return "![written [lindex $tree 1] $level]"}
    }
    set separator [dict get {or " + " xor " ^ " and " "} $kind]
    set text [join [lmap operand [lrange $tree 1 end] {written $operand $level}] $separator]
    if {$level < $outer} {
        return "($text)"
    }
    return $text
}

# function while the clock is high, for a function of the form CLK & ...
proc tables::evaluated {expression clock what} {
    set tree [parse_function $expression $what]
    set clock_name [list name $clock]
    if {[lindex $tree 0] ne "and" || $clock_name ni [lrange $tree 1 end]} {
        error "$what: $expression is not $clock & ..."
    }
    set rest [lsearch -all -inline -not -exact [lrange $tree 1 end] $clock_name]
    if {[llength $rest] == 1} {
        return [written [lindex $rest 0]]
    }
    written [linsert $rest 0 and]
}

# a description's summary if it has one, else a domino cell's functions while
# the clock is high and a static cell's as they are
proc tables::functions {description} {
    if {[dict get $description summary] ne ""} {
        return [dict get $description summary]
    }
    set name [dict get $description name]
    set clock [dict get $description clock]
    join [lmap output [dict get $description outputs] {
        set function [dict get $description functions $output]
        if {$clock eq ""} {
            string cat "$output = " [written [parse_function $function "$name $output"]]
        } else {
            string cat "$output = " [evaluated $function $clock "$name $output"]
        }
    }] ", "
}

# keepers

# for each dynamic node, the keeper device gated by its output and, in a split
# keeper, the always-on device in series with it
proc tables::keepers {description path} {
    variable keeper_model
    set name [dict get $description name]
    set devices [dict get [::cdl::subckt [::cdl::read $path] $name $path] devices]
    set hvt [dict filter $devices script {device value} {
        expr {[dict get $value model] eq $keeper_model}
    }]
    set used {}
    set keepers {}
    dict for {node output} [dict get $description dynamic] {
        set gated {}
        dict for {device value} $hvt {
            lassign [dict get $value nodes] drain gate source
            if {$gate eq $output && $node in [list $drain $source]} {
                lappend gated $device
            }
        }
        if {[llength $gated] != 1} {
            error "$path: [llength $gated] keeper devices gated by $output on $node, not one"
        }
        set short [lindex $gated 0]
        lassign [dict get $hvt $short nodes] drain - source
        set inner [expr {$drain eq $node ? $source : $drain}]
        set series {}
        dict for {device value} $hvt {
            if {$device eq $short} continue
            lassign [dict get $value nodes] drain - source
            if {$inner in [list $drain $source]} {
                lappend series $device
            }
        }
        if {[llength $series] > 1} {
            error "$path: [llength $series] keeper devices in series with $short, not one"
        }
        set keeper [list [::cdl::size [dict get $hvt $short] $short]]
        lappend used $short
        if {[llength $series] == 1} {
            set long [lindex $series 0]
            lappend keeper [::cdl::size [dict get $hvt $long] $long]
            lappend used $long
        }
        lappend keepers $keeper
    }
    foreach device [dict keys $hvt] {
        if {$device ni $used} {
            error "$path: $keeper_model device $device is in no keeper"
        }
    }
    return $keepers
}

# inputs

proc tables::options {arguments} {
    variable root
    set kit ""
    if {[info exists ::env(PDK_ROOT)]} {
        set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    }
    set tech ""
    if {[info exists ::env(FLOW_HOME)]} {
        set tech [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
    }
    set options [dict create -cells [file join $root cells] -schematics [file join $root cells] \
        -lef [file join $root lef] -tech $tech -lib [file join $root lib] -kit $kit \
        -pending [file join $root signoff pending] -readme [file join $root README.md] \
        -doc [file join $root doc tables] -slew 0.1 -load 0.005]
    if {[llength $arguments] % 2} {
        error "usage: tables.tcl ?-cells FOLDER? ?-schematics FOLDER? ?-lef FOLDER? ?-tech LEF? ?-lib FOLDER? ?-kit LIB?\
            ?-pending FILE? ?-readme FILE? ?-doc FOLDER? ?-slew NS? ?-load PF?"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    if {[dict get $options -kit] eq ""} {
        error "no kit Liberty: give -kit or set PDK_ROOT"
    }
    if {[dict get $options -tech] eq ""} {
        error "no technology LEF: give -tech or set FLOW_HOME"
    }
    return $options
}

# cells that signoff/pending lists as not built, with their reasons
proc tables::pending_cells {path} {
    set cells {}
    set number 0
    foreach line [split [::formats::text $path] \n] {
        incr number
        if {![regexp {^todo:cell:(\S+)\s*(.*)$} $line -> name reason]} continue
        set reason [string trim $reason]
        if {$reason eq ""} {
            error "$path:$number: todo:cell:$name gives no reason"
        }
        dict set cells $name $reason
    }
    return $cells
}

# the typical Liberty of a library
proc tables::own_liberty {options library} {
    variable typical
    file join [dict get $options -lib] ${library}_$typical.lib
}

proc tables::gather {options} {
    set folder [dict get $options -cells]
    set libraries {}
    foreach library [::char::libraries $folder] {
        set path [own_liberty $options $library]
        if {![file exists $path]} {
            error "library $library has no typical Liberty [shown $path]"
        }
        foreach name [::char::library_cells $folder $library] {
            dict set libraries $name $library
        }
    }
    set names [lsort [dict keys $libraries]]

    # every LEF described
    foreach path [lsort [glob -nocomplain -directory [dict get $options -lef] *.lef]] {
        set name [file rootname [file tail $path]]
        set description [file join $folder $name.char.tcl]
        if {![file exists $description]} {
            error "[shown $path] has no description [shown $description]"
        }
    }

    set pending [pending_cells [dict get $options -pending]]
    set kit [dict get $options -kit]
    set cells {}
    foreach name $names {
        if {[dict exists $pending $name]} {
            error "$name is described and also pending in [shown [dict get $options -pending]]"
        }
        set description [::char::read_description [file join $folder $name.char.tcl]]

        set path [file join [dict get $options -lef] $name.lef]
        set lef [::lef::read $path]
        set macro [::lef::macro $lef $name $path]
        set sites [::lef::sites $path [dict get $options -tech] $name]

        set kit_name [dict get $description nearest]
        set kit_area [::liberty::attribute [::compare::cell_group $kit $kit_name] area]
        if {![string is double -strict $kit_area]} {
            error "$kit: $kit_name has no numeric area"
        }

        set cell_keepers {}
        if {![::char::is_static $description]} {
            set cell_keepers [keepers $description [file join [dict get $options -schematics] $name.cdl]]
        }

        dict set cells $name [dict create description $description library [dict get $libraries $name] \
            sites $sites width [dict get $macro width] height [dict get $macro height] \
            area [::lef::area $lef $name $path] \
            kit_area [expr {$kit_area * [dict get $description nearest_count]}] keepers $cell_keepers]
    }

    set rows {}
    foreach name $names {
        lappend rows {*}[::compare::rows [list [dict get $cells $name description]] \
            [own_liberty $options [dict get $libraries $name]] $kit [dict get $options -slew] [dict get $options -load]]
    }
    dict create cells $cells pending $pending rows $rows
}

# the timing sense of an arc in a Liberty cell
proc tables::sense {cell pin related path} {
    set senses {}
    foreach timing [::compare::timings $cell $pin $related] {
        set sense [::liberty::attribute $timing timing_sense]
        if {$sense ni {positive_unate negative_unate non_unate}} {
            error "$path: [lindex $cell 1] has timing from $related to $pin with timing_sense \"$sense\""
        }
        lappend senses $sense
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] == 0} {
        error "$path: [lindex $cell 1] has no timing from $related to $pin"
    }
    if {[llength $senses] > 1} {
        return non_unate
    }
    return $senses
}

proc tables::arc_text {from to edge sense} {
    switch -- $sense {
        positive_unate {return "$from $edge to $to $edge"}
        negative_unate {return "$from [expr {$edge eq "rise" ? "fall" : "rise"}] to $to $edge"}
        default {return "$from to $to $edge"}
    }
}

# rst

proc tables::header {} {
    variable command
    return ".. written by $command (make doc); do not edit\n"
}

# a list-table with a header row
proc tables::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach entry $row {
            lappend lines [expr {$first ? "   * - $entry" : "     - $entry"}]
            set first 0
        }
    }
    join $lines \n
}

proc tables::keepers_rst {data options} {
    variable keeper_model
    set rows {}
    dict for {name cell} [dict get $data cells] {
        set sizes {}
        foreach keeper [dict get $cell keepers] {
            dict incr sizes $keeper
        }
        dict for {keeper count} $sizes {
            set texts [lmap device $keeper {format "%.2f / %.2f" {*}$device}]
            if {[llength $texts] == 1} {
                lappend texts none
            }
            lappend rows [list "``$name``" $count {*}$texts]
        }
    }
    set folder [shown [dict get $options -schematics]]
    string cat [header] \n \
        "The keeper devices are the ``$keeper_model`` devices of each cell's schematic\
        (``$folder/NAME.cdl``). The short device is the one gated by the output.\n\n" \
        [list_table {Cell Keepers "Short device W / L (um)" "Long device W / L (um)"} $rows] \n
}

proc tables::ports_rst {data options} {
    set rows {}
    dict for {name cell} [dict get $data cells] {
        set description [dict get $cell description]
        lappend rows [list "``$name``" \
            [join [concat [dict get $description inputs] [dict get $description clock]] ", "] \
            [join [dict get $description outputs] ", "] [functions $description]]
    }
    string cat [header] \n \
        "Ports and functions are those of the cell descriptions\
        (``[shown [dict get $options -cells]]/NAME.char.tcl``). A domino cell's function is the one while\
        its clock is high.\n\n" \
        [list_table {Cell Inputs Outputs Function} $rows] \n
}

proc tables::area_rst {data options} {
    set rows {}
    dict for {name cell} [dict get $data cells] {
        set description [dict get $cell description]
        lappend rows [list "``$name``" [dict get $cell sites] \
            [format "%.2f x %.2f" [dict get $cell width] [dict get $cell height]] \
            [format %.2f [dict get $cell area]] \
            [counted "``[dict get $description nearest]``" [dict get $description nearest_count]] \
            [format %.2f [dict get $cell kit_area]]]
    }
    string cat [header] \n \
        "Sizes are read from the committed ``[shown [dict get $options -lef]]/NAME.lef``\
        and hd areas from the kit's ``[file tail [dict get $options -kit]]``.\
        A cell that stands for more than one hd cell is given their total area.\n\n" \
        [list_table {Cell Sites "Size (um)" "Area (um2)" "Nearest hd cell" "hd area (um2)"} $rows] \n
}

# a sentence for each cell whose rows are picked by code, naming the codes
proc tables::code_notes {rows} {
    set codes {}
    set inputs {}
    foreach row $rows {
        set state [dict get $row state]
        if {$state eq ""} continue
        dict lappend codes [dict get $row cell] [::char::state_code $state]
        dict set inputs [dict get $row cell] [lreverse [dict keys $state]]
    }
    lmap name [lsort [dict keys $codes]] {
        string cat "``$name`` is shown at code [join [lsort -integer -unique [dict get $codes $name]] " and code "]\
            of [join [dict get $inputs $name]], the ends of its range, rather than at its slowest side state."
    }
}

proc tables::delay_rst {data options} {
    set kit_path [dict get $options -kit]
    set rows {}
    foreach row [dict get $data rows] {
        set name [dict get $row cell]
        set kit_name [dict get $row kit_cell]
        set own_path [own_liberty $options [dict get $data cells $name library]]
        set own_cell [::compare::cell_group $own_path $name]
        set kit_cell [::compare::cell_group $kit_path $kit_name]
        set arc [dict get $row arc]
        dict with arc {
            set own_text [arc_text $from $to $edge [sense $own_cell $to $from $own_path]]
            set kit_text [arc_text $kit_from $kit_to $kit_edge [sense $kit_cell $kit_to $kit_from $kit_path]]
            set clock [dict get $data cells $name description clock]
            if {$from eq $clock} {
                append own_text [expr {$edge eq "rise" ? " (evaluation)" : " (precharge)"}]
            }
        }
        if {[dict get $row state] ne ""} {
            append own_text " (code [::char::state_code [dict get $row state]])"
        }
        lappend rows [list "``$name``" $own_text [format %.1f [expr {[dict get $row own_delay] * 1000}]] \
            "``[short_kit_name $kit_name]`` $kit_text" [format %.1f [expr {[dict get $row kit_delay] * 1000}]]]
    }
    set notes [code_notes [dict get $data rows]]
    set note ""
    if {[llength $notes] > 0} {
        set note "\n[join $notes " "]\n"
    }
    string cat [header] \n \
        "Delays are read from the committed ``[shown [own_liberty $options LIBRARY]]`` of each cell's library\
        and from the kit's ``[file tail $kit_path]`` at a [format %g [dict get $options -slew]] ns input\
        transition and a [format %g [expr {[dict get $options -load] * 1000}]] fF load. Each is the slowest\
        side state of its arc, interpolated in its table.\n\n" \
        [list_table {Cell Arc "Delay (ps)" "hd cell and arc" "hd delay (ps)"} $rows] \n $note
}

# readme

proc tables::readme_table {data options} {
    variable begin_marker
    variable end_marker
    set lines [list $begin_marker "" \
        "| Cell | Function | Nearest sky130_fd_sc_hd cell | Sites | Area (um2) |" "|---|---|---|---|---|"]
    dict for {name cell} [dict get $data cells] {
        set description [dict get $cell description]
        set kit "`[short_kit_name [dict get $description nearest]]`"
        lappend lines [format "| `%s` | %s | %s | %d | %.2f |" $name [functions $description] \
            [counted $kit [dict get $description nearest_count]] [dict get $cell sites] [dict get $cell area]]
    }
    lappend lines "" "Sites and areas are read from the committed `[shown [dict get $options -lef]]/NAME.lef`."
    set pending [dict get $data pending]
    if {[dict size $pending] > 0} {
        lappend lines "The following cells are not built yet, as `[shown [dict get $options -pending]]` lists them." \
            "" "| Cell | Reason |" "|---|---|"
        foreach name [lsort [dict keys $pending]] {
            set reason [dict get $pending $name]
            lappend lines "| `$name` | [string toupper $reason 0 0] |"
        }
    }
    lappend lines "" $end_marker
    join $lines \n
}

# the README's text with the lines from the first marker to the second replaced
proc tables::spliced {text table path} {
    variable begin_marker
    variable end_marker
    set lines [split $text \n]
    foreach marker [list $begin_marker $end_marker] {
        set found [lsearch -all -exact $lines $marker]
        if {[llength $found] != 1} {
            error "$path: [llength $found] lines \"$marker\", not one"
        }
    }
    set begin [lsearch -exact $lines $begin_marker]
    set end [lsearch -exact $lines $end_marker]
    if {$end < $begin} {
        error "$path: the table's end marker comes before its start"
    }
    join [concat [lrange $lines 0 [expr {$begin - 1}]] [split $table \n] [lrange $lines [expr {$end + 1}] end]] \n
}

# output

# file path and text of every generated file, cells sorted by name
proc tables::render {options} {
    set data [gather $options]
    dict set data cells [dict create {*}[lsort -stride 2 -index 0 [dict get $data cells]]]
    set folder [dict get $options -doc]
    set files {}
    foreach table {keepers ports area delay} {
        dict set files [file join $folder $table.rst] [${table}_rst $data $options]
    }
    set readme [dict get $options -readme]
    dict set files $readme [spliced [::formats::text $readme] [readme_table $data $options] $readme]
    return $files
}

# generated files whose committed text differs from the given
proc tables::stale {files} {
    set found {}
    dict for {path text} $files {
        if {![file exists $path] || [::formats::text $path] ne $text} {
            lappend found [shown $path]
        }
    }
    lsort $found
}

proc tables::write {files} {
    dict for {path text} $files {
        file mkdir [file dirname $path]
        set channel [open $path w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tables::write [tables::render [tables::options $argv]]} message]} {
        puts stderr "tables: $message"
        exit 1
    }
}
