source [file join [file dirname [info script]] text.tcl]

namespace eval ::liberty {}

# a Liberty file as nested lists: {name arguments attributes groups}, where
# attributes is a list of {name value} and groups a list of such groups
proc ::liberty::read {path} {
    set text [::formats::text $path]
    parse $text $path
}

# the same from text; path only names the source in errors
proc ::liberty::parse {text path} {
    set tokens [Tokens $text $path]
    if {[llength $tokens] == 0} {
        error "$path: empty"
    }
    set position 0
    lassign [Body $tokens position $path] attributes groups
    if {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] word number
        error "$path:$number: \"$word\" closes no group"
    }
    if {[llength $attributes] != 0 || [llength $groups] != 1} {
        error "$path: holds other than one library group"
    }
    lindex $groups 0
}

# words, strings and punctuation with their line numbers; comments and
# line continuations are dropped, and anything else between tokens fails
proc ::liberty::Tokens {text path} {
    set pattern {/\*([^*]|\*+[^*/])*\*+/|"([^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"\\/]+|/}
    set tokens {}
    set number 1
    set last 0
    foreach match [regexp -all -indices -inline $pattern $text] {
        lassign $match start end
        if {$end < $start} continue
        if {$start < $last} continue
        set gap [string range $text $last [expr {$start - 1}]]
        incr number [regexp -all {\n} $gap]
        if {[string trim $gap] ne ""} {
            Unread $gap $path $number
        }
        set word [string range $text $start $end]
        set last [expr {$end + 1}]
        if {[string match /\\** $word] || $word eq "\\\n"} {
            incr number [regexp -all {\n} $word]
            continue
        }
        lappend tokens [list $word $number]
        incr number [regexp -all {\n} $word]
    }
    set rest [string range $text $last end]
    if {[string trim $rest] ne ""} {
        Unread $rest $path $number
    }
    return $tokens
}

proc ::liberty::Unread {text path number} {
    regexp {^\s*} $text space
    incr number [regexp -all {\n} $space]
    set text [string trim $text]
    if {[string index $text 0] eq "\""} {
        error "$path:$number: string is never closed"
    }
    if {[string range $text 0 1] eq "/*"} {
        error "$path:$number: comment is never closed"
    }
    error "$path:$number: can't read \"[string range $text 0 20]\""
}

proc ::liberty::Body {tokens positionName path} {
    upvar $positionName position
    set attributes {}
    set groups {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] name number
        if {$name eq "\}"} {
            break
        }
        if {$name in {\{ ( ) ; : ,}} {
            error "$path:$number: \"$name\" where a name was due"
        }
        set next [lindex $tokens [expr {$position + 1}] 0]
        if {$next eq ""} {
            error "$path:$number: the file ends after \"$name\", inside a group"
        }
        if {$next eq ":"} {
            set value [string trim [lindex $tokens [expr {$position + 2}] 0] \"]
            if {[lindex $tokens [expr {$position + 3}] 0] ne ";"} {
                error "$path:$number: attribute $name lacks its ;"
            }
            lappend attributes [list $name $value]
            incr position 4
        } elseif {$next eq "("} {
            set arguments {}
            incr position 2
            while {[lindex $tokens $position 0] ne ")"} {
                if {$position >= [llength $tokens]} {
                    error "$path:$number: $name ( is never closed"
                }
                set token [lindex $tokens $position 0]
                if {$token in {\{ \} ; :}} {
                    error "$path:[lindex $tokens $position 1]: \"$token\" inside $name (...)"
                }
                if {$token ne ","} {lappend arguments [string trim $token \"]}
                incr position
            }
            incr position
            set after [lindex $tokens $position 0]
            if {$after eq ";"} {
                lappend attributes [list $name $arguments]
                incr position
            } elseif {$after eq "\{"} {
                incr position
                lassign [Body $tokens position $path] inner_attributes inner_groups
                if {[lindex $tokens $position 0] ne "\}"} {
                    error "$path:$number: group $name ([join $arguments ,]) is never closed"
                }
                incr position
                lappend groups [list $name $arguments $inner_attributes $inner_groups]
            } elseif {$after eq ""} {
                error "$path:$number: $name (...) ends the file"
            } else {
                error "$path:[lindex $tokens $position 1]: $name (...) is followed by \"$after\""
            }
        } else {
            error "$path:$number: can't read \"$name $next\""
        }
    }
    list $attributes $groups
}

proc ::liberty::attribute {group name} {
    foreach attribute [lindex $group 2] {
        if {[lindex $attribute 0] eq $name} {return [lindex $attribute 1]}
    }
    return ""
}

proc ::liberty::groups {group name} {
    lmap inner [lindex $group 3] {
        if {[lindex $inner 0] ne $name} continue
        set inner
    }
}

# one cell's group of a large library, found in the text without parsing the
# rest; errors keep the file's line numbers
proc ::liberty::read_cell {path cell} {
    set text [::formats::text $path]
    set pattern "(^|\\s)cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b"
    if {![regexp -indices $pattern $text match]} {
        error "$path: no cell $cell"
    }
    set start [lindex $match 0]
    set depth 0
    set end -1
    for {set index [lindex $match 1]} {$index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                set end $index
                break
            }
        }
    }
    set before [regexp -all {\n} [string range $text 0 $start]]
    if {$end < 0} {
        error "$path:[expr {$before + 1}]: cell $cell is never closed"
    }
    set fragment "[string repeat \n $before]library (fragment) \{ [string range $text $start $end] \}"
    lindex [groups [parse $fragment $path] cell] 0
}

# a numeric attribute of one pin of a cell
proc ::liberty::pin_number {path cell pin name} {
    set group [read_cell $path $cell]
    foreach candidate [groups $group pin] {
        if {[lindex $candidate 1] ne $pin} continue
        set value [attribute $candidate $name]
        if {$value eq ""} {
            error "$path: pin $pin of $cell has no $name"
        }
        if {![string is double -strict $value]} {
            error "$path: $name of pin $pin of $cell is \"$value\", no number"
        }
        return $value
    }
    error "$path: $cell has no pin $pin"
}
