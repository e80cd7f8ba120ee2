apply {{folder} {
    source [file join $folder .. formats lef.tcl]
    source [file join $folder .. formats cdl.tcl]
    foreach part {rules row devices wiring keeper} {
        source [file join $folder $part.tcl]
    }
}} [file dirname [file normalize [info script]]]
