source [file join [file dirname [info script]] text.tcl]

namespace eval ::cdl {}

# a CDL or SPICE netlist as a dict of subcircuits, each {ports {...} devices {...}};
# a device is {nodes {...} model M params {key value ...} line N}, with lower-case
# parameter keys and, for C and R elements, the value under params value
proc ::cdl::read {path} {
    set text [::formats::text $path]
    parse $text $path
}

proc ::cdl::parse {text path} {
    if {[string trim $text] eq ""} {
        error "$path: empty"
    }

    # continuation lines, each kept under the number of its first line
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "$path:$number: continuation with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    set subckts {}
    set current ""
    foreach statement $statements {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "$path:$number: .SUBCKT inside $current"
                }
                set current [lindex $words 1]
                if {$current eq ""} {
                    error "$path:$number: .SUBCKT without a name"
                }
                if {[dict exists $subckts $current]} {
                    error "$path:$number: second .SUBCKT $current"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word]} break
                    lappend ports $word
                }
                dict set subckts $current [dict create ports $ports devices {} line $number]
            }
            .ends {
                if {$current eq ""} {
                    error "$path:$number: .ENDS without .SUBCKT"
                }
                set current ""
            }
            .end - .include - .lib - .param - .option - .options - .global - .temp {}
            .* {
                error "$path:$number: unknown card [lindex $words 0]"
            }
            x* - m* - c* - r* {
                if {$current eq ""} {
                    error "$path:$number: device [lindex $words 0] outside a .SUBCKT"
                }
                set name [lindex $words 0]
                if {[dict exists $subckts $current devices $name]} {
                    error "$path:$number: second device $name in $current"
                }
                dict set subckts $current devices $name [Device $words $path $number]
            }
            default {
                error "$path:$number: can't read \"$line\""
            }
        }
    }
    if {$current ne ""} {
        error "$path:[dict get $subckts $current line]: .SUBCKT $current has no .ENDS"
    }
    if {[dict size $subckts] == 0} {
        error "$path: no .SUBCKT"
    }
    return $subckts
}

proc ::cdl::Device {words path number} {
    set name [lindex $words 0]
    set params {}
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[string match *=* $word]} {
            error "$path:$number: $name has a parameter without a value: $word"
        } elseif {[dict size $params] > 0} {
            error "$path:$number: $name has \"$word\" after its parameters"
        } else {
            lappend plain $word
        }
    }
    switch -- [string tolower [string index $name 0]] {
        x - m {
            if {[llength $plain] < 2} {
                error "$path:$number: $name has no nodes and model"
            }
            set nodes [lrange $plain 0 end-1]
            set model [lindex $plain end]
        }
        default {
            if {[llength $plain] != 3} {
                error "$path:$number: $name needs two nodes and a value"
            }
            set nodes [lrange $plain 0 1]
            set model ""
            dict set params value [lindex $plain 2]
        }
    }
    dict create nodes $nodes model $model params $params line $number
}

proc ::cdl::subckt {netlist name {path netlist}} {
    if {![dict exists $netlist $name]} {
        error "$path: no .SUBCKT $name"
    }
    dict get $netlist $name
}

proc ::cdl::ports {netlist name {path netlist}} {
    dict get [subckt $netlist $name $path] ports
}

# width and length of a transistor, um
proc ::cdl::size {device name} {
    set params [dict get $device params]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "device $name (line [dict get $device line]) has no [string toupper $key]"
        }
        if {![string is double -strict [dict get $params $key]]} {
            error "device $name (line [dict get $device line]) has [string toupper $key]=[dict get $params $key]"
        }
    }
    list [dict get $params w] [dict get $params l]
}
