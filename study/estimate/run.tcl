#!/usr/bin/env tclsh
source [file join [file dirname [info script]] estimate.tcl]

if {[catch {estimate::main $argv} message]} {
    puts stderr "estimate: $message"
    exit 1
}
