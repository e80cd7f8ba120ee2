namespace eval ::char {}

# a Liberty file as nested lists: {name arguments attributes groups}, where
# attributes is a list of {name value} and groups a list of such groups
proc ::char::read_liberty {path} {
    if {![file readable $path]} {
        error "Liberty $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    parse_liberty $text $path
}

# the same from text; path only names the source in errors
proc ::char::parse_liberty {text path} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set position 0
    lassign [Liberty_body $tokens position $path] attributes groups
    if {$position != [llength $tokens] || [llength $attributes] != 0 || [llength $groups] != 1} {
        error "Liberty $path: text after the library group"
    }
    lindex $groups 0
}

proc ::char::Liberty_body {tokens positionName path} {
    upvar $positionName position
    set attributes {}
    set groups {}
    while {$position < [llength $tokens]} {
        set name [lindex $tokens $position]
        if {$name eq "\}"} {
            break
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value [string trim [lindex $tokens [expr {$position + 2}]] \"]
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "Liberty $path: attribute $name lacks its ;"
            }
            lappend attributes [list $name $value]
            incr position 4
        } elseif {$next eq "("} {
            set arguments {}
            incr position 2
            while {[lindex $tokens $position] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "Liberty $path: $name ( is never closed"
                }
                set token [lindex $tokens $position]
                if {$token ne ","} {lappend arguments [string trim $token \"]}
                incr position
            }
            incr position
            set after [lindex $tokens $position]
            if {$after eq ";"} {
                lappend attributes [list $name $arguments]
                incr position
            } elseif {$after eq "\{"} {
                incr position
                lassign [Liberty_body $tokens position $path] inner_attributes inner_groups
                if {[lindex $tokens $position] ne "\}"} {
                    error "Liberty $path: group $name is never closed"
                }
                incr position
                lappend groups [list $name $arguments $inner_attributes $inner_groups]
            } else {
                error "Liberty $path: $name (...) is followed by \"$after\""
            }
        } else {
            error "Liberty $path: can't read \"$name $next\""
        }
    }
    list $attributes $groups
}

proc ::char::liberty_attribute {group name} {
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] eq $name} {return [lindex $attribute 1]}
    }
    return ""
}

proc ::char::liberty_groups {group name} {
    lmap inner [lindex $group 3] {
        if {[lindex $inner 0] ne $name} continue
        set inner
    }
}
