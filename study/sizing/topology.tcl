namespace eval topology {
    variable shapes {single short_at_supply short_at_node}
    variable widths {0.42 0.47 0.52}
    variable target 0.47
    variable step 0.05
    variable short_length 0.15
    variable keeper_corner ff_125C_1v95
    variable light_load 5

    # 20 to 80% in 0.1 ns, drawn as a straight ramp from rail to rail
    variable ramp [expr {0.1 / 0.6}]
    variable data_delay 1.0
    variable settle 2.0
}

source [file join $sizing::root formats lef.tcl]

# variant schematics

proc topology::grid {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    set rounded [format %.2f $value]
    if {abs($rounded - $value) > 1e-9} {
        error "$what $value is not on the 0.01 um grid"
    }
    return $rounded
}

proc topology::suffix {node} {
    if {![regexp {^D(.*)$} $node -> suffix]} {
        error "dynamic node $node does not begin with D"
    }
    return $suffix
}

proc topology::keeper_lines {topology node output width length} {
    variable short_length
    set suffix [suffix $node]
    set model sky130_fd_pr__pfet_01v8_hvt
    set w [grid $width width]
    set l [grid $length length]
    set short [grid $short_length length]
    switch -- $topology {
        single {
            return [list "XKEEP$suffix $node $output VPWR VPB $model W=$w L=$l"]
        }
        short_at_supply {
            return [list "XKEEPS$suffix K$suffix $output VPWR VPB $model W=$w L=$short" \
                "XKEEPL$suffix $node VGND K$suffix VPB $model W=$w L=$l"]
        }
        short_at_node {
            return [list "XKEEPS$suffix $node $output K$suffix VPB $model W=$w L=$short" \
                "XKEEPL$suffix K$suffix VGND VPWR VPB $model W=$w L=$l"]
        }
    }
    error "unknown keeper topology $topology"
}

# The cell's schematic with every pfet_01v8_hvt replaced by the keepers of
# one topology. Each node's keepers go where its first old keeper stood, and
# every other line is kept as written.
proc topology::variant_cdl {text path name dynamic topology width length} {
    set subckt [::cdl::subckt [::cdl::parse $text $path] $name $path]
    set ports [dict get $subckt ports]
    foreach port {VPWR VPB VGND} {
        if {$port ni $ports} {
            error "$path: $name has no port $port"
        }
    }

    set nets $ports
    set fixed $ports
    dict for {device info} [dict get $subckt devices] {
        lappend nets {*}[dict get $info nodes]
        if {![string match *pfet_01v8_hvt [dict get $info model]]} {
            lappend fixed {*}[dict get $info nodes]
        }
    }
    set nets [string tolower $nets]
    set fixed [string tolower $fixed]

    set own {}
    dict for {node output} $dynamic {
        if {[string tolower $node] ni $nets} {
            error "$path: $name has no net $node for its dynamic node"
        }
        if {[string tolower $output] ni $nets} {
            error "$path: $name has no net $output for the output of $node"
        }
        set middle K[suffix $node]
        if {[string tolower $middle] in $fixed} {
            error "$path: $name already uses $middle, which the keeper of $node needs"
        }
        dict set own [string tolower $node] $node
        dict set own [string tolower $middle] $node
    }

    # lines of each old keeper, with its continuations
    set lines [split $text \n]
    set dropped {}
    set first {}
    dict for {device info} [dict get $subckt devices] {
        if {![string match *pfet_01v8_hvt [dict get $info model]]} continue
        set node ""
        foreach terminal [lmap index {0 2} {string tolower [lindex [dict get $info nodes] $index]}] {
            if {[dict exists $own $terminal]} {
                set node [dict get $own $terminal]
            }
        }
        if {$node eq ""} {
            error "$path:[dict get $info line]: $device is a pfet_01v8_hvt on no dynamic node"
        }
        set index [expr {[dict get $info line] - 1}]
        lappend dropped $index
        while {[string index [string trimleft [lindex $lines [expr {$index + 1}]]] 0] eq "+"} {
            lappend dropped [incr index]
        }
        set at [expr {[dict get $info line] - 1}]
        if {![dict exists $first $node] || $at < [dict get $first $node]} {
            dict set first $node $at
        }
    }
    dict for {node output} $dynamic {
        if {![dict exists $first $node]} {
            error "$path: $name has no keeper on $node"
        }
    }

    set result {}
    set index 0
    foreach line $lines {
        dict for {node at} $first {
            if {$at == $index} {
                lappend result {*}[keeper_lines $topology $node [dict get $dynamic $node] $width $length]
            }
        }
        if {$index ni $dropped} {
            lappend result $line
        }
        incr index
    }
    join $result \n
}

# extracted netlists

proc topology::read_extracted {path name ports dynamic} {
    set text [::formats::text $path]
    set subckt [::cdl::subckt [::cdl::parse $text $path] $name $path]
    if {[dict get $subckt ports] ne $ports} {
        error "$path: ports of $name {[dict get $subckt ports]}\
            differ from the description's {$ports}"
    }

    # the extraction writes inner nets in lower case
    set nets [string tolower $ports]
    dict for {device info} [dict get $subckt devices] {
        lappend nets {*}[string tolower [dict get $info nodes]]
    }
    dict for {node output} $dynamic {
        foreach net [list $node $output] {
            if {[string tolower $net] ni $nets} {
                error "$path: $name has no net $net"
            }
        }
    }

    set lines {}
    foreach line [lrange [split $text \n] [expr {[dict get $subckt line] - 1}] end] {
        lappend lines $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} break
    }
    dict create name $name ports $ports devices [dict get $subckt devices] lines $lines path $path
}

proc topology::subckt_text {extracted variant} {
    set lines [lrange [dict get $extracted lines] 1 end-1]
    join [list ".subckt $variant [dict get $extracted ports]" {*}$lines ".ends $variant"] \n
}

# every keeper device of the extraction has the drawn width and length
proc topology::check_keepers {extracted topology width length count} {
    variable short_length
    set expected {}
    for {set node 0} {$node < $count} {incr node} {
        if {$topology ne "single"} {
            lappend expected [format "%.3f %.3f" $width $short_length]
        }
        lappend expected [format "%.3f %.3f" $width $length]
    }
    set found {}
    dict for {device info} [dict get $extracted devices] {
        if {![string match *pfet_01v8_hvt [dict get $info model]]} continue
        if {[catch {::cdl::size $info $device} size]} {
            error "[dict get $extracted path]: $size"
        }
        lappend found [format "%.3f %.3f" {*}$size]
    }
    if {[lsort $found] ne [lsort $expected]} {
        error "[dict get $extracted path]: keepers (W L) {[lsort $found]}\
            where $topology drew {[lsort $expected]}"
    }
}

# length pick

# sweep: length, then width and lowest level pairs. A length meets the rule when
# the target width is the narrowest passing one. Of those, the length with the
# largest smaller margin is taken, the longer on a tie.
proc topology::pick_length {sweep limit} {
    variable target
    variable step
    if {[llength $sweep] == 0 || [llength $sweep] % 2} {
        error "no keeper lengths"
    }
    set rows {}
    set best ""
    foreach {length levels} $sweep {
        if {![string is double -strict $length]} {
            error "length '$length' is not a number"
        }
        if {[dict exists $rows $length]} {
            error "length $length is given twice"
        }
        if {[llength $levels] == 0 || [llength $levels] % 2} {
            error "length $length: no keeper levels"
        }
        foreach {width level} $levels {
            if {![string is double -strict $width] || ![string is double -strict $level]} {
                error "length $length: not a number: $width $level"
            }
        }
        if {[catch {sizing::narrowest $levels $limit} pick]} {
            dict set rows $length [dict create note $pick]
            continue
        }
        lassign $pick chosen chosen_level narrower narrower_level
        if {abs($chosen - $target) > 1e-9} {
            dict set rows $length [dict create pick $pick note "narrowest passing width is $chosen"]
            continue
        }
        if {abs($narrower - ($target - $step)) > 1e-9} {
            dict set rows $length [dict create pick $pick note "next narrower simulated width is $narrower"]
            continue
        }
        set margin [expr {min($chosen_level - $limit, $limit - $narrower_level)}]
        dict set rows $length [dict create pick $pick margin $margin note ""]
        if {$best eq "" || $margin > [lindex $best 1]
            || ($margin == [lindex $best 1] && $length > [lindex $best 0])} {
            set best [list $length $margin]
        }
    }
    dict create length [lindex $best 0] margin [lindex $best 1] rows $rows
}

# delay bench

# CLK to the output in each state that turns its node on, and each given
# input to the output under every side state in which an edge raises it
proc topology::delay_deck {cell corner subckts loads inputs output} {
    variable ramp
    variable data_delay
    variable settle
    set description [dict get $sizing::cells $cell description]
    set clock [dict get $description clock]
    if {$output ni [dict get $description outputs]} {
        error "$cell has no output $output"
    }
    set cases {}
    foreach case [::char::arc_cases $description [dict create from $clock to $output]] {
        lappend cases [list clock $clock $output {*}$case]
    }
    foreach pin $inputs {
        if {$pin ni [dict get $description inputs]} {
            error "$cell has no input $pin"
        }
        set found [::char::arc_cases $description [dict create from $pin to $output]]
        if {[llength $found] == 0} {
            error "no edge of $pin raises $output of $cell while $clock is high"
        }
        foreach case $found {
            lappend cases [list data $pin $output {*}$case]
        }
    }

    set vdd [dict get $sizing::corners $corner vdd]
    set half [expr {$vdd / 2.0}]
    set rise $sizing::precharge_ns
    set change [expr {$rise + $data_delay}]
    set stop [expr {$change + $settle}]
    set lines [sizing::header "delay bench $cell" $corner]
    foreach {name text} $subckts {
        lappend lines $text
    }
    lappend lines "vclk clk 0 [sizing::pwl [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd $stop $vdd]]"

    set measures {}
    set keys {}
    set copy 0
    foreach {name text} $subckts {
        foreach load $loads {
            foreach case $cases {
                lassign $case arc pin target edge state
                set drives {}
                dict for {side value} $state {
                    dict set drives $side "dc [expr {$value * $vdd}]"
                }
                set probe clk
                if {$arc eq "data"} {
                    set from [expr {$edge eq "rise" ? 0 : $vdd}]
                    set to [expr {$vdd - $from}]
                    dict set drives $pin [sizing::pwl [list 0 $from $change $from [expr {$change + $ramp}] $to $stop $to]]
                    set probe [string tolower $pin]_$copy
                }
                lappend lines {*}[sizing::instance $cell $copy $name $drives $load]
                set key [string index $arc 0]$copy
                lappend measures "meas tran $key trig v($probe) val=$half $edge=1\
                    targ v([string tolower $target]_$copy) val=$half rise=1"
                lappend keys $key [dict create variant $name load $load arc $arc pin $pin \
                    edge $edge output $target state $state]
                incr copy
            }
        }
    }
    sizing::deck_text $lines "tran 1p ${stop}n" $measures $keys
}

# slowest delay of each variant, load and arc: variant, load, arc, then
# delay and key
proc topology::slowest {results keys} {
    set groups {}
    dict for {key value} $results {
        if {![dict exists $keys $key]} {
            error "result $key belongs to no case"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "delay $key is $value, not a positive time"
        }
        set info [dict get $keys $key]
        dict lappend groups [list [dict get $info variant] [dict get $info load] [dict get $info arc]] $key $value
    }
    set slowest {}
    dict for {group values} $groups {
        lassign [sizing::greatest $values] key value
        dict set slowest $group [list $value $key]
    }
    return $slowest
}

# drawing and extraction

proc topology::tail {path} {
    if {![file readable $path]} {
        return "(no log $path)"
    }
    set lines [split [string trimright [::formats::text $path]] \n]
    join [lrange $lines end-19 end] \n
}

proc topology::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc topology::tools {} {
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set tech_lef [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs.tlef]
    foreach path [list $magicrc $tech_lef] {
        if {![file readable $path]} {
            error "$path: no such file"
        }
    }
    foreach tool {magic signoff} {
        array unset ::auto_execs $tool
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    dict create magicrc $magicrc tech_lef $tech_lef
}

# one variant drawn by magic and extracted by signoff in its own folder
proc topology::build {folder name cdl tools} {
    set root $sizing::root
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder signoff]
    foreach link {layout formats} {
        file link -symbolic [file join $folder $link] [file join $root $link]
    }
    file copy [file join $root cells $name.tcl] [file join $folder cells $name.tcl]
    write_file [file join $folder cells $name.cdl] $cdl
    write_file [file join $folder signoff study.toml] [join [list \
        {kind = "cells"} {kit = "sky130"} "" {[library]} "cells = \[\"$name\"\]" \
        {layout = "build/gds/{cell}.gds"} {schematic = "cells/{cell}.cdl"} ""] \n]

    set draw [list SCARP_TECH_LEF=[dict get $tools tech_lef] magic -dnull -noconsole \
        -rcfile [dict get $tools magicrc] layout/run.tcl cells/$name.tcl]
    if {[catch {exec sh -c "cd \"\$1\" && exec env $draw </dev/null >draw.log 2>&1" sh $folder}]
        || ![file exists [file join $folder build gds $name.gds]]
        || ![file exists [file join $folder build lef $name.lef]]} {
        error "$folder: drawing $name failed\n[tail [file join $folder draw.log]]"
    }
    if {[catch {exec sh -c "cd \"\$1\" && exec signoff extract signoff/study.toml $name </dev/null >extract.log 2>&1" sh $folder}]
        || ![file exists [file join $folder build extracted $name.spice]]} {
        error "$folder: extracting $name failed\n[tail [file join $folder extract.log]]"
    }
    list [file join $folder build extracted $name.spice] [file join $folder build lef $name.lef]
}

# Every variant folder links the repository's layout and formats, so an edit
# there while the variants are drawn would mix two versions in one sweep.
proc topology::sources {root name} {
    set paths [concat [glob -nocomplain -directory [file join $root layout] *.tcl] \
        [glob -nocomplain -directory [file join $root formats] *.tcl] [list [file join $root cells $name.tcl]]]
    set texts {}
    foreach path [lsort $paths] {
        dict set texts $path [::formats::text $path]
    }
    return $texts
}

proc topology::changed {before after} {
    set paths {}
    foreach path [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $path] || ![dict exists $after $path]
            || [dict get $before $path] ne [dict get $after $path]} {
            lappend paths $path
        }
    }
    return $paths
}

# the study

proc topology::variant_name {cell topology length width} {
    string map {. p} "${cell}_${topology}_l${length}_w$width"
}

proc topology::study {cell topologies lengths loads inputs output work} {
    variable shapes
    variable widths
    variable keeper_corner
    variable light_load
    foreach topology $topologies {
        if {$topology ni $shapes} {
            error "unknown keeper topology $topology, not one of $shapes"
        }
    }
    if {[llength $lengths] == 0} {
        error "no keeper lengths"
    }
    set lengths [lmap length $lengths {grid $length length}]
    set loads [lsort -real -unique [concat $light_load $loads]]
    foreach load $loads {
        if {![string is double -strict $load] || $load <= 0} {
            error "load '$load' is not a positive number of fF"
        }
    }
    set info [dict get $sizing::cells $cell]
    set name [dict get $info name]
    set description [dict get $info description]
    set dynamic [dict get $description dynamic]
    set tools [tools]
    set schematic [file join $sizing::root cells $name.cdl]
    set text [::formats::text $schematic]
    set started [clock milliseconds]
    set before [sources $sizing::root $name]

    # draw and extract every variant
    set variants {}
    foreach topology $topologies {
        foreach length $lengths {
            foreach width $widths {
                set cdl [variant_cdl $text $schematic $name $dynamic $topology $width $length]
                set folder [file join $work $cell $topology ${length}_$width]
                lassign [build $folder $name $cdl $tools] spice lef
                set extracted [read_extracted $spice $name [dict get $description ports] $dynamic]
                check_keepers $extracted $topology $width $length [dict size $dynamic]
                set variant [variant_name $cell $topology $length $width]
                dict set variants $topology $length $width [dict create name $variant \
                    text [subckt_text $extracted $variant] \
                    sites [::lef::sites $lef [dict get $tools tech_lef] $name]]
            }
        }
    }
    set moved [changed $before [sources $sizing::root $name]]
    if {[llength $moved] > 0} {
        error "layout sources changed while the variants were drawn: [join $moved {, }]"
    }
    set drawn [clock milliseconds]

    # keeper row, one deck for the widths of each length
    set jobs {}
    foreach topology $topologies {
        foreach length $lengths {
            set texts [lmap width $widths {dict get $variants $topology $length $width text}]
            set names [lmap width $widths {dict get $variants $topology $length $width name}]
            lassign [sizing::keeper_deck $cell $keeper_corner $names $texts 0.3 $light_load] deck keys
            set job [string map {. p} keeper_${cell}_${topology}_$length]
            lappend jobs $job $deck $keys
            dict set decks $job [list $topology $length $keys]
        }
    }
    set results [sizing::run_all $work $jobs]
    set vdd [dict get $sizing::corners $keeper_corner vdd]
    set levels {}
    dict for {job values} $results {
        lassign [dict get $decks $job] topology length keys
        set shares {}
        dict for {key value} $values {
            set width [lindex $widths [dict get $keys $key size]]
            dict lappend shares $width $key [expr {$value / $vdd}]
        }
        foreach width $widths {
            lassign [sizing::lowest [dict get $shares $width]] key level
            set where "[dict get $keys $key node] [sizing::state_name [dict get $keys $key state]]"
            dict set levels $topology $length $width [list $level $where]
        }
    }
    set kept [clock milliseconds]

    # length pick for each topology
    set limit [dict get $info limit]
    set picks {}
    foreach topology $topologies {
        set sweep {}
        foreach length $lengths {
            set row {}
            foreach width $widths {
                lappend row $width [lindex [dict get $levels $topology $length $width] 0]
            }
            lappend sweep $length $row
        }
        dict set picks $topology [pick_length $sweep $limit]
    }

    # delays of each chosen variant
    set chosen {}
    foreach topology $topologies {
        set length [dict get $picks $topology length]
        if {$length eq ""} continue
        set variant [dict get $variants $topology $length [format %.2f $topology::target]]
        lappend chosen [dict get $variant name] [dict get $variant text]
    }
    set delays {}
    if {[llength $chosen] > 0} {
        set jobs {}
        foreach corner [sizing::delay_corners $sizing::corners] {
            lassign [delay_deck $cell $corner $chosen $loads $inputs $output] deck keys
            lappend jobs delay_${cell}_$corner $deck $keys
            dict set delay_keys $corner $keys
        }
        dict for {job values} [sizing::run_all $work $jobs] {
            set corner [string range $job [string length delay_${cell}_] end]
            dict set delays $corner [dict create slowest [slowest $values [dict get $delay_keys $corner]] \
                keys [dict get $delay_keys $corner]]
        }
    }
    set timed [clock milliseconds]

    report $cell $topologies $lengths $loads $inputs $output $limit $variants $levels $picks $delays
    puts [format "\ntimes: drawing and extraction %.0f s, keeper runs %.0f s, delay runs %.0f s" \
        [expr {($drawn - $started) / 1000.0}] [expr {($kept - $drawn) / 1000.0}] \
        [expr {($timed - $kept) / 1000.0}]]
}

proc topology::report {cell topologies lengths loads inputs output limit variants levels picks delays} {
    variable widths
    variable target
    variable keeper_corner
    set corners [dict keys $delays]
    set narrow [format %.2f [expr {$target - $topology::step}]]
    set width [format %.2f $target]
    puts "\n$cell: keeper limit [format %.3f $limit] of VDD at $keeper_corner,\
        delays in ps at [join $loads " and "] fF, data arc [join $inputs /] to $output"

    set heading [format "%-16s %-10s %-6s %-8s %-5s" topology "W/L (um)" level narrower sites]
    set second [format "%-49s" ""]
    foreach corner $corners {
        foreach load $loads {
            append heading [format "  %-17s" "$corner $load fF"]
            append second [format "  %-8s %-8s" CLK [join $inputs /]]
        }
    }
    puts $heading
    puts $second
    foreach topology $topologies {
        set length [dict get $picks $topology length]
        if {$length eq ""} {
            puts [format "%-16s no length meets the rule" $topology]
            continue
        }
        set variant [dict get $variants $topology $length $width]
        set row [format "%-16s %-10s %-6.3f %-8.3f %-5d" $topology $width/$length \
            [lindex [dict get $levels $topology $length $width] 0] \
            [lindex [dict get $levels $topology $length $narrow] 0] [dict get $variant sites]]
        foreach corner $corners {
            foreach load $loads {
                set slowest [dict get $delays $corner slowest]
                set clock [lindex [dict get $slowest [list [dict get $variant name] $load clock]] 0]
                set data [lindex [dict get $slowest [list [dict get $variant name] $load data]] 0]
                append row [format "  %-8.1f %-8.1f" [expr {$clock * 1e12}] [expr {$data * 1e12}]]
            }
        }
        puts $row
    }

    puts "\nhold states and slowest cases"
    foreach topology $topologies {
        set length [dict get $picks $topology length]
        if {$length eq ""} continue
        lassign [dict get $levels $topology $length $width] level where
        puts [format "  %-16s W %s: %.3f on %s" $topology $width $level $where]
        lassign [dict get $levels $topology $length $narrow] level where
        puts [format "  %-16s W %s: %.3f on %s" $topology $narrow $level $where]
        set name [dict get $variants $topology $length $width name]
        foreach corner $corners {
            foreach load $loads {
                foreach arc {clock data} {
                    lassign [dict get $delays $corner slowest [list $name $load $arc]] delay key
                    set case [dict get $delays $corner keys $key]
                    puts [format "  %-16s %s %s fF: %s %s to %s %.1f ps at %s" $topology $corner $load \
                        [dict get $case pin] [dict get $case edge] [dict get $case output] \
                        [expr {$delay * 1e12}] [sizing::state_name [dict get $case state]]]
                }
            }
        }
    }

    puts "\nlowest level per length"
    set heading [format "%-16s %-6s" topology "L (um)"]
    foreach width $widths {
        append heading [format " %-7s" "W $width"]
    }
    puts "$heading [format %-10s sites] result"
    foreach topology $topologies {
        foreach length $lengths {
            set row [format "%-16s %-6s" $topology $length]
            foreach width $widths {
                append row [format " %-7.3f" [lindex [dict get $levels $topology $length $width] 0]]
            }
            set sites [join [lmap width $widths {dict get $variants $topology $length $width sites}] /]
            set result [dict get $picks $topology rows $length]
            if {[dict exists $result margin]} {
                set text [format "meets the rule, margin %.3f" [dict get $result margin]]
            } else {
                set text [dict get $result note]
            }
            if {$length eq [dict get $picks $topology length]} {
                append text ", chosen"
            }
            puts "$row [format %-10s $sites] $text"
        }
    }
}
