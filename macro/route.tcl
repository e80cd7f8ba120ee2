source [file join [file dirname [file dirname [file normalize [info script]]]] blocks openroad.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

set name [block::setting MACRO_NAME scarp_rows8]
set bits [block::setting MACRO_BITS 8]
set out [block::setting MACRO_OUT build/macro]
set netlist [block::setting MACRO_NETLIST [file join $out $name.netlist.v]]
set platform [file join [block::setting FLOW_HOME] platforms sky130hs]
set cell_lefs [block::setting MACRO_LEFS [lsort [glob -nocomplain lef/scarp__*.lef]]]
set threads [block::setting MACRO_THREADS 3]
set started [clock milliseconds]

set_thread_count $threads
file mkdir $out
block::read_design $platform $cell_lefs $netlist $name
set block [ord::get_db_block]

# rows and tracks
set masters [lsort -unique [concat $floorplan::tap_master [dict values [floorplan::block_roles $bits]]]]
set widths [block::widths $masters]
lassign [floorplan::size $bits $widths] width height
block::rows $platform $width $height $bits
set met2_tracks [block::track_pattern met2]

block::place [floorplan::plan $bits $widths]
block::grid $width [floorplan::stripe_centres $bits $widths]

# pins
foreach {pin edge y} [floorplan::edge_pins $bits] {
    set x [expr {$edge eq "left" ? 0 : $width}]
    place_pin -pin_name $pin -layer met3 -location [list $x $y] -pin_size {0.8 0.3} -force_to_die_boundary
}
set first [$block findInst carry0]
foreach rail {1 0} {
    set x [block::nearest_track $met2_tracks [lindex [block::pin_centre $first CI$rail] 0]]
    place_pin -pin_name CI$rail -layer met2 -location [list $x 0] -pin_size {0.14 0.8} -force_to_die_boundary
    place_pin -pin_name CO$rail -layer met2 -location [list $x $height] -pin_size {0.14 0.8} -force_to_die_boundary
}

# met5 takes the long horizontal runs of the operands, carries and CLK over the carry cells
lassign [block::route $name $out met5] violations
puts [format "macro %s: %.2f x %.2f um, %d router DRC violations, %.1f s" \
    $name $width $height $violations [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$violations > 0} {
    error "$name has $violations DRC violations after routing, listed in [file join $out $name.drc.rpt]"
}
