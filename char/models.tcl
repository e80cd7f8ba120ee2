namespace eval ::char {}

# model cards of a corner: the section of the combined library written out
# with whole paths.  The kit pairs its res and cap corners with typical
# transistors only, so for ss and ff the passive corner is swapped into the
# transistor section, as the sign-off simulations load it.
proc ::char::model_lines {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "models: PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "models: $library: no such file"
    }
    set text [join [Section $library [dict get $corner process]] \n]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ"} {
        if {[string first res_nom $text] < 0} {
            error "models: section [dict get $corner process] names no passive corner"
        }
        set text [string map [list res_typical__cap_typical res_${res}__cap_${cap} \
            res_nom res_$res cap_nom cap_$cap] $text]
    }
    split $text \n
}

proc ::char::Section {path name} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set inside 0
    set found 0
    set cards {}
    foreach line $lines {
        if {!$inside} {
            if {[regexp "^\\.lib\\s+$name\\s*$" $line]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp {^\.endl} $line]} break
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        if {[string match .lib* $line]} {
            lappend cards {*}[Section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match .include* $line]} {
            lappend cards ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    if {!$found} {
        error "models: $path has no section $name"
    }
    return $cards
}

proc ::char::spiceinit {} {
    join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } \n
}
