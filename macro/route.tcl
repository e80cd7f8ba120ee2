source [file join [file dirname [info script]] floorplan.tcl]

proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# offset and pitch in um of the vertical tracks of a layer, from the block's track grid
proc track_pattern {layer_name} {
    set block [ord::get_db_block]
    set layer [[[ord::get_db] getTech] findLayer $layer_name]
    if {$layer eq "NULL"} {
        error "no layer $layer_name"
    }
    set grid [$block findTrackGrid $layer]
    if {$grid eq "NULL" || [$grid getNumGridPatternsX] != 1} {
        error "$layer_name has no single pattern of vertical tracks"
    }
    lassign [$grid getGridPatternX 0] origin count step
    set dbu [$block getDbUnitsPerMicron]
    list [expr {double($origin) / $dbu}] [expr {double($step) / $dbu}]
}

proc nearest_track {pattern x} {
    lassign $pattern offset pitch
    expr {$offset + $pitch * round(($x - $offset) / $pitch)}
}

proc pin_centre {instance pin} {
    set iterm [$instance findITerm $pin]
    if {$iterm eq "NULL"} {
        error "[$instance getName] has no pin $pin"
    }
    set box [$iterm getBBox]
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    list [expr {([$box xMin] + [$box xMax]) / 2.0 / $dbu}] [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}]
}

set name [setting MACRO_NAME scarp_rows8]
set bits [setting MACRO_BITS 8]
set out [setting MACRO_OUT build/macro]
set netlist [setting MACRO_NETLIST [file join $out $name.netlist.v]]
set platform [file join [setting FLOW_HOME] platforms sky130hs]
set cell_lefs [setting MACRO_LEFS [lsort [glob -nocomplain lef/scarp__*.lef]]]
set threads [setting MACRO_THREADS 3]
set started [clock milliseconds]

foreach path [concat [list $netlist] $cell_lefs] {
    if {![file readable $path]} {
        error "$path not found"
    }
}
if {[llength $cell_lefs] == 0} {
    error "no cell LEF given"
}
set_thread_count $threads
file mkdir $out

# design
set tech_lef [file join $platform lef sky130_fd_sc_hs.tlef]
floorplan::read_site $tech_lef
read_lef $tech_lef
read_lef [file join $platform lef sky130_fd_sc_hs_merged.lef]
foreach path $cell_lefs {
    read_lef $path
}
read_verilog $netlist
link_design $name

set block [ord::get_db_block]
set db [ord::get_db]
set dbu [$block getDbUnitsPerMicron]

# rows and tracks
set widths {}
set masters [list $floorplan::tap_master]
foreach {role master} [floorplan::block_columns $bits] {
    lappend masters $master
}
foreach master $masters {
    set lib_master [$db findMaster $master]
    if {$lib_master eq "NULL"} {
        error "no LEF holds $master"
    }
    dict set widths $master [floorplan::sites [expr {double([$lib_master getWidth]) / $dbu}]]
}
lassign [floorplan::size $bits $widths] width height
set margin $floorplan::margin
initialize_floorplan -die_area [list 0 0 $width $height] \
    -core_area [list 0 $margin $width [expr {$height - $margin}]] -site $floorplan::site_name
foreach row [$block getRows] {
    odb::dbRow_destroy $row
}
set site NULL
foreach lib [$db getLibs] {
    if {[set site [$lib findSite $floorplan::site_name]] ne "NULL"} {
        break
    }
}
set site_dbu [$site getWidth]
for {set row 0} {$row < $bits} {incr row} {
    odb::dbRow_create $block ROW_$row $site 0 \
        [expr {round(($margin + $row * $floorplan::row_height) * $dbu)}] \
        [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL [expr {round($width * $dbu) / $site_dbu}] $site_dbu
}
set core [odb::Rect]
$core init 0 [expr {round($margin * $dbu)}] [expr {round($width * $dbu)}] [expr {round(($height - $margin) * $dbu)}]
$block setCoreArea $core
source [file join $platform make_tracks.tcl]
set met2_tracks [track_pattern met2]

# fixed placement
foreach placement [floorplan::plan $bits $widths] {
    lassign $placement instance master x y orient
    if {[$block findInst $instance] eq "NULL"} {
        if {$master ne $floorplan::tap_master} {
            error "netlist has no instance $instance"
        }
        odb::dbInst_create $block [$db findMaster $master] $instance
    }
    place_inst -name $instance -location [list $x $y] -orientation $orient
    [$block findInst $instance] setPlacementStatus FIRM
}
foreach instance [$block getInsts] {
    if {[$instance getPlacementStatus] ne "FIRM"} {
        error "[$instance getName] has no planned site"
    }
}
filler_placement {sky130_fd_sc_hs__fill_8 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_1}
check_placement -verbose

# supplies
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name grid -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.49 -followpins
foreach {net centre} [floorplan::stripe_centres $bits $widths] {
    add_pdn_stripe -grid grid -layer met4 -nets $net -width $floorplan::stripe_width \
        -offset $centre -pitch $width -number_of_straps 1
}
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# pdngen also pins the rail ends on met1, and the block's supplies are pinned on met4 only
foreach net {VPWR VGND} {
    foreach bpin [[$block findBTerm $net] getBPins] {
        foreach box [$bpin getBoxes] {
            if {[[$box getTechLayer] getName] ne "met4"} {
                odb::dbBox_destroy $box
            }
        }
    }
}

# pins
foreach {pin edge y} [floorplan::edge_pins $bits] {
    set x [expr {$edge eq "left" ? 0 : $width}]
    place_pin -pin_name $pin -layer met3 -location [list $x $y] -pin_size {0.8 0.3} -force_to_die_boundary
}
set first [$block findInst carry0]
foreach rail {1 0} {
    set x [nearest_track $met2_tracks [lindex [pin_centre $first CI$rail] 0]]
    place_pin -pin_name CI$rail -layer met2 -location [list $x 0] -pin_size {0.14 0.8} -force_to_die_boundary
    place_pin -pin_name CO$rail -layer met2 -location [list $x $height] -pin_size {0.14 0.8} -force_to_die_boundary
}

# routing
set_routing_layers -signal met1-met4
global_route -verbose
set drc_report [file join $out $name.drc.rpt]
file delete -force $drc_report
detailed_route -output_drc $drc_report -verbose 0

if {![file exists $drc_report]} {
    error "detailed_route wrote no report $drc_report"
}
set file [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $file]]
close $file
if {![design_is_routed]} {
    error "$name has unrouted nets"
}

write_db [file join $out $name.odb]
write_def [file join $out $name.def]
write_verilog [file join $out $name.v]

puts [format "macro %s: %.2f x %.2f um, %d router DRC violations, %.1f s" \
    $name $width $height $violations [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$violations > 0} {
    error "$name has $violations DRC violations after routing, listed in $drc_report"
}
