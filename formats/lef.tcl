source [file join [file dirname [info script]] text.tcl]

namespace eval ::lef {
    # top-level blocks that end with END and their name; the rest are statements
    variable blocks {LAYER VIA VIARULE SITE MACRO UNITS PROPERTYDEFINITIONS NONDEFAULTRULE SPACING BEGINEXT}
}

# a LEF file as {sites {NAME {width W height H class C symmetry {...}}}
# macros {NAME {class C width W height H site S symmetry {...} pins {PIN {direction D use U}}}}},
# pins in the file's order
proc ::lef::read {path} {
    set text [::formats::text $path]
    parse $text $path
}

proc ::lef::parse {text path} {
    variable blocks
    set tokens [Tokens $text $path]
    if {[llength $tokens] == 0} {
        error "$path: empty"
    }
    set position 0
    set sites {}
    set macros {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] word number
        if {$word eq "END"} {
            lassign [lindex $tokens [expr {$position + 1}]] name
            if {$name ne "LIBRARY"} {
                error "$path:$number: END $name at the top level"
            }
            incr position 2
            if {$position != [llength $tokens]} {
                error "$path:[lindex $tokens $position 1]: text after END LIBRARY"
            }
            break
        }
        if {$word ni $blocks} {
            Statement $tokens position $path
            continue
        }
        if {$word in {UNITS PROPERTYDEFINITIONS SPACING BEGINEXT}} {
            set name $word
            incr position
        } else {
            lassign [lindex $tokens [expr {$position + 1}]] name
            if {$name eq ""} {
                error "$path:$number: $word without a name"
            }
            incr position 2
        }
        switch -- $word {
            SITE {dict set sites $name [Site [Body $tokens position $path $name $number] $path]}
            MACRO {dict set macros $name [Macro [Body $tokens position $path $name $number] $path $name]}
            default {Body $tokens position $path $name $number}
        }
    }
    dict create sites $sites macros $macros
}

# words with their line numbers; a quoted string is one word
proc ::lef::Tokens {text path} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach word [regexp -all -inline {"[^"]*"|[^\s"]+|"} $line] {
            if {[string index $word 0] eq "#"} break
            if {$word eq "\""} {
                error "$path:$number: string is never closed"
            }
            lappend tokens [list $word $number]
        }
    }
    return $tokens
}

# one statement up to its ;, returned as its words
proc ::lef::Statement {tokens positionName path} {
    upvar $positionName position
    set start [lindex $tokens $position 1]
    set words {}
    while {1} {
        if {$position >= [llength $tokens]} {
            error "$path:$start: statement \"[join $words]\" has no ;"
        }
        set word [lindex $tokens $position 0]
        incr position
        if {$word eq ";"} break
        if {[string index $word end] eq ";" && [string index $word 0] ne "\""} {
            lappend words [string range $word 0 end-1]
            break
        }
        lappend words $word
    }
    return $words
}

# statements and inner blocks up to END NAME (END alone for PORT and OBS);
# an inner block is {NAME {statements}} under its keyword
proc ::lef::Body {tokens positionName path name started {named 1}} {
    upvar $positionName position
    set items {}
    while {1} {
        if {$position >= [llength $tokens]} {
            error "$path:$started: $name is never ended"
        }
        lassign [lindex $tokens $position] word number
        if {$word eq "END"} {
            incr position
            if {$named} {
                lassign [lindex $tokens $position] last last_number
                if {$last ne $name} {
                    error "$path:$number: END $last where END $name was due"
                }
                incr position
            }
            return $items
        }
        if {$word in {PIN}} {
            lassign [lindex $tokens [expr {$position + 1}]] inner
            incr position 2
            lappend items [list PIN $inner [Body $tokens position $path $inner $number]]
        } elseif {$word in {PORT OBS}} {
            incr position
            lappend items [list $word "" [Body $tokens position $path $word $number 0]]
        } else {
            set words [Statement $tokens position $path]
            lappend items [list [lindex $words 0] "" [lrange $words 1 end] $number]
        }
    }
}

proc ::lef::Number {value path number what} {
    if {![string is double -strict $value]} {
        error "$path:$number: $what \"$value\" is no number"
    }
    return $value
}

proc ::lef::Size {words path number what} {
    if {[llength $words] != 3 || [lindex $words 1] ne "BY"} {
        error "$path:$number: $what SIZE is not \"w BY h\""
    }
    set width [Number [lindex $words 0] $path $number "$what width"]
    set height [Number [lindex $words 2] $path $number "$what height"]
    if {$width <= 0 || $height <= 0} {
        error "$path:$number: $what SIZE $width BY $height is empty"
    }
    list $width $height
}

proc ::lef::Site {items path} {
    set site [dict create class "" symmetry {}]
    foreach item $items {
        lassign $item keyword - words number
        switch -- $keyword {
            SIZE {lassign [Size $words $path $number site] width height
                dict set site width $width
                dict set site height $height}
            CLASS {dict set site class [lindex $words 0]}
            SYMMETRY {dict set site symmetry $words}
        }
    }
    if {![dict exists $site width]} {
        error "$path: a SITE has no SIZE"
    }
    return $site
}

proc ::lef::Macro {items path name} {
    set macro [dict create class "" site "" symmetry {} pins {}]
    foreach item $items {
        lassign $item keyword inner words number
        switch -- $keyword {
            SIZE {lassign [Size $words $path $number $name] width height
                dict set macro width $width
                dict set macro height $height}
            CLASS {dict set macro class $words}
            SITE {dict set macro site [lindex $words 0]}
            SYMMETRY {dict set macro symmetry $words}
            PIN {
                set pin [dict create direction "" use ""]
                foreach statement $words {
                    lassign $statement key - values
                    switch -- $key {
                        DIRECTION {dict set pin direction [lindex $values 0]}
                        USE {dict set pin use [lindex $values 0]}
                    }
                }
                dict set macro pins $inner $pin
            }
        }
    }
    if {![dict exists $macro width]} {
        error "$path: MACRO $name has no SIZE"
    }
    return $macro
}

proc ::lef::macro {lef name {path LEF}} {
    if {![dict exists $lef macros $name]} {
        error "$path: no MACRO $name"
    }
    dict get $lef macros $name
}

proc ::lef::site {lef name {path LEF}} {
    if {![dict exists $lef sites $name]} {
        error "$path: no SITE $name"
    }
    set site [dict get $lef sites $name]
    list [dict get $site width] [dict get $site height]
}

proc ::lef::area {lef name {path LEF}} {
    set macro [macro $lef $name $path]
    expr {[dict get $macro width] * [dict get $macro height]}
}

# a cell's width in sites of the tech LEF, from the SITE that its MACRO names
proc ::lef::sites {lef_path tech_path name} {
    set macro [macro [read $lef_path] $name $lef_path]
    set site [dict get $macro site]
    if {$site eq ""} {
        error "$lef_path: MACRO $name names no SITE"
    }
    set site_width [lindex [site [read $tech_path] $site $tech_path] 0]
    set width [dict get $macro width]
    set count [expr {round($width / $site_width)}]
    if {abs($count * $site_width - $width) > 1e-6} {
        error "$lef_path: $name is $width um wide, not a whole number of $site_width um sites"
    }
    return $count
}
