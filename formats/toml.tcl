source [file join [file dirname [info script]] text.tcl]

namespace eval ::toml {}

# the part of TOML that the project's files use: comments, key = value with
# strings, numbers, booleans and arrays of them (over several lines too),
# [table] and [[array of tables]]. A table is a dict, an array of tables a
# list of dicts, an array a list.
proc ::toml::read {path} {
    set text [::formats::text $path]
    parse $text $path
}

proc ::toml::parse {text path} {
    set lines [split $text \n]
    set document {}
    set table {}
    set where ""
    set arrays {}
    set filled 0
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [Strip [lindex $lines $index] $path $number]]
        if {$line eq ""} continue
        set filled 1

        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
            set document [Close $document $where $table $arrays]
            if {[dict exists $document $name] && $name ni $arrays} {
                error "$path:$number: \[\[$name\]\] after $name was set"
            }
            lappend arrays $name
            set where $name
            set table {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            set document [Close $document $where $table $arrays]
            if {[dict exists $document $name]} {
                error "$path:$number: table \[$name\] is defined twice"
            }
            set where $name
            set table {}
            continue
        }
        if {[string index $line 0] eq "\["} {
            error "$path:$number: can't read table header $line"
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: can't read \"$line\""
        }
        if {$value eq ""} {
            error "$path:$number: $key has no value"
        }

        # an array may run over several lines, until its brackets balance
        while {[string index $value 0] eq "\[" && [lindex [Split $value] 0] > 0} {
            incr index
            if {$index >= $count} {
                error "$path:$number: array of $key is never closed"
            }
            append value " " [string trim [Strip [lindex $lines $index] $path [expr {$index + 1}]]]
        }
        if {[dict exists $table $key]} {
            error "$path:$number: $key is set twice"
        }
        dict set table $key [Value $value $path $number $key]
    }
    if {!$filled} {
        error "$path: empty"
    }
    Close $document $where $table $arrays
}

# the line without its comment; a # inside a string stays
proc ::toml::Strip {line path number} {
    set inside 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $line $index]
        if {$inside && $character eq "\\"} {
            incr index
        } elseif {$character eq "\""} {
            set inside [expr {!$inside}]
        } elseif {!$inside && $character eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    if {$inside} {
        error "$path:$number: string is never closed"
    }
    return $line
}

proc ::toml::Close {document where table arrays} {
    if {$where eq ""} {
        return [dict merge $document $table]
    }
    if {$where in $arrays} {
        dict lappend document $where $table
    } else {
        dict set document $where $table
    }
    return $document
}

proc ::toml::Value {text path number key} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {$text in {true false}} {
        return $text
    }
    if {[string is double -strict [string map {_ ""} $text]]} {
        return [string map {_ ""} $text]
    }
    if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
        set items {}
        foreach item [Items [string range $text 1 end-1] $path $number $key] {
            lappend items [Value $item $path $number $key]
        }
        return $items
    }
    error "$path:$number: $key = $text is no string, number, boolean or array"
}

# the bracket depth at the end of a text, and its pieces split on commas
# outside strings and brackets
proc ::toml::Split {text} {
    set pieces {}
    set current ""
    set depth 0
    set inside 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$inside && $character eq "\\"} {
            append current $character [string index $text [incr index]]
            continue
        }
        if {$character eq "\""} {
            set inside [expr {!$inside}]
        } elseif {!$inside && $character eq "\["} {
            incr depth
        } elseif {!$inside && $character eq "\]"} {
            incr depth -1
        } elseif {!$inside && $depth == 0 && $character eq ","} {
            lappend pieces $current
            set current ""
            continue
        }
        append current $character
    }
    lappend pieces $current
    list $depth $pieces
}

proc ::toml::Items {body path number key} {
    set pieces [lindex [Split $body] 1]
    if {[string trim [lindex $pieces end]] eq ""} {
        set pieces [lrange $pieces 0 end-1]
    }
    foreach piece $pieces {
        if {[string trim $piece] eq ""} {
            error "$path:$number: $key has an empty item"
        }
    }
    return $pieces
}
