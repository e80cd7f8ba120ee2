set here [file dirname [file normalize [info script]]]
foreach format {cdl lef toml} {
    source [file join $here .. formats $format.tcl]
}
foreach part {settings logic description corners models simulate check liberty} {
    source [file join $here $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh char/char.tcl cells FOLDER LIBRARY
       tclsh char/char.tcl corners LIMITS
       tclsh char/char.tcl groups DESCRIPTION
       tclsh char/char.tcl run -description FILE -netlist FILE -limits FILE -corner NAME -group NAME -out FILE ?-clock FILE?
       tclsh char/char.tcl liberty -limits FILE -corner NAME -library NAME -results FOLDER -lef PATTERN -out FILE DESCRIPTION..."
    exit 2
}

proc options {arguments names} {
    set options {}
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set name [string range $option 1 end]
        if {$name ni $names} {
            error "unknown option $option"
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name] && $name ne "clock"} {
            error "-$name is needed"
        }
    }
    list $options $arguments
}

proc command_run {arguments} {
    lassign [options $arguments {description netlist limits corner group out clock}] options
    set cell [::char::read_description [dict get $options description]]
    set corner [::char::find_corner [::char::read_corners [dict get $options limits]] [dict get $options corner]]
    set netlist [file normalize [dict get $options netlist]]
    set ports [::cdl::ports [::cdl::read $netlist] [dict get $cell name] $netlist]
    if {$ports ne [dict get $cell ports]} {
        error "[dict get $cell name]: netlist ports {$ports} differ from the description's {[dict get $cell ports]}"
    }
    dict set cell internal [::char::internal_nodes [::cdl::read $netlist] [dict get $cell name] $netlist]
    set group [dict get $options group]
    set clock_results {}
    if {$group eq "pulse"} {
        if {![dict exists $options clock]} {
            error "group pulse needs -clock, the results of group [dict get $cell clock]"
        }
        set clock_results [dict get [::char::read_results_file [dict get $options clock]] points]
    }

    set points [::char::group_points $cell $corner $group $clock_results]
    set title "[dict get $cell name] $group at [dict get $corner name]"
    set deck [::char::write_deck $cell $corner $netlist $ports $points $title]
    set out [dict get $options out]
    set folder [file rootname $out].run
    set started [clock milliseconds]
    set log [::char::run_ngspice $deck $folder]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set results [::char::read_log $log $points]
    if {$group eq "static"} {
        set results [::char::settled_leakage $cell $corner $netlist $ports $results [file rootname $out].op]
    }
    set results [::char::check_results $cell $corner $results]

    set channel [open $out.tmp w]
    puts $channel [list cell [dict get $cell name] corner [dict get $corner name] group $group \
        transients [llength $points] points $results]
    close $channel
    file rename -force $out.tmp $out
    puts "[dict get $cell name] $group [dict get $corner name]: [llength $points] transients, [format %.1f $seconds] s"
}

proc command_cells {arguments} {
    if {[llength $arguments] != 2} usage
    puts [::char::library_cells {*}$arguments]
}

proc command_corners {arguments} {
    if {[llength $arguments] != 1} usage
    puts [lmap corner [::char::read_corners [lindex $arguments 0]] {dict get $corner name}]
}

proc command_groups {arguments} {
    if {[llength $arguments] != 1} usage
    puts [::char::groups [::char::read_description [lindex $arguments 0]]]
}

proc command_liberty {arguments} {
    lassign [options $arguments {limits corner library results lef out}] options descriptions
    if {[llength $descriptions] == 0} {
        error "no cell description given"
    }
    set corner [::char::find_corner [::char::read_corners [dict get $options limits]] [dict get $options corner]]
    set cells {}
    foreach path $descriptions {
        set cell [::char::read_description $path]
        set name [dict get $cell name]
        set lef [string map [list \{cell\} $name] [dict get $options lef]]
        dict set cell area [::lef::area [::lef::read $lef] $name $lef]
        set results {}
        foreach group [::char::groups $cell] {
            set file [file join [dict get $options results] [dict get $corner name] $name.$group.tcl]
            dict set results $group [dict get [::char::read_results_file $file] points]
        }
        dict set cell results $results
        lappend cells $cell
    }
    set text [::char::liberty [dict get $options library] $corner $cells]
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv command]
    if {$command ni {cells corners groups run liberty}} usage
    if {[catch {command_$command $arguments} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
