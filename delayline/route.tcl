source [file join [file dirname [file dirname [file normalize [info script]]]] blocks openroad.tcl]
source [file join [file dirname [info script]] floorplan.tcl]
source [file join [file dirname [info script]] netlist.tcl]

set name [block::setting DELAYLINE_NAME scarp_delayline]
set length [delayline::check_length [block::setting DELAYLINE_LENGTH]]
set out [block::setting DELAYLINE_OUT build/delayline]
set netlist [block::setting DELAYLINE_NETLIST [file join $out $name.netlist.v]]
set cell_lef [block::setting DELAYLINE_CELL_LEF [file join lef $delayline::cell.lef]]
set platform [file join [block::setting FLOW_HOME] platforms sky130hs]
set threads [block::setting DELAYLINE_THREADS 2]

set_thread_count $threads
file mkdir $out
block::read_design $platform [list $cell_lef] $netlist $name
set block [ord::get_db_block]

# rows and tracks
set cell_sites [dict get [block::widths [list $delayline::cell]] $delayline::cell]
set per_row [delayline::per_row $length $cell_sites]
set rows [delayline::rows $length $per_row]
lassign [delayline::size $length $cell_sites] width height
block::rows $platform $width $height $rows

block::place [delayline::plan $length $cell_sites $delayline::cell]
block::grid $width [delayline::stripes $width]

# pins on met3 at the left edge, X at the edge nearest the chain's end
set first [$block findInst x0]
set last [$block findInst x[expr {$length - 1}]]
set pins {}
set heights {}
foreach pin {A S0 S1 S2} {
    lappend pins $pin
    lappend heights [lindex [block::pin_centre $first $pin] 1]
}
lassign [block::pin_centre $last X] x y
set right [expr {$x >= $width / 2.0}]
if {$right} {
    place_pin -pin_name X -layer met3 -location [list $width [floorplan::met3_track $y]] \
        -pin_size {0.8 0.3} -force_to_die_boundary
} else {
    lappend pins X
    lappend heights $y
}
foreach pin $pins y [delayline::spread $heights $floorplan::met3_offset $floorplan::met3_pitch] {
    place_pin -pin_name $pin -layer met3 -location [list 0 $y] -pin_size {0.8 0.3} -force_to_die_boundary
}

lassign [block::route $name $out] violations seconds
write_abstract_lef [file join $out $name.lef]

# wiring between the cells, for OpenSTA
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
write_spef [file join $out $name.spef]
puts [format "delayline %s: length %d, rows %d, %.2f x %.2f um, %d router DRC violations, routed in %.1f s" \
    $name $length $rows $width $height $violations $seconds]
if {$violations > 0} {
    error "$name has $violations DRC violations after routing, listed in [file join $out $name.drc.rpt]"
}
