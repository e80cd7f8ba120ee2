source [file join [file dirname [info script]] floorplan.tcl]

namespace eval block {
    variable fill_masters {sky130_fd_sc_hs__fill_8 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_1}
}

proc block::setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

proc block::dbu {} {
    [ord::get_db_block] getDbUnitsPerMicron
}

# offset and pitch in um of the vertical tracks of a layer, from the block's track grid
proc block::track_pattern {layer_name} {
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
    set dbu [dbu]
    list [expr {double($origin) / $dbu}] [expr {double($step) / $dbu}]
}

proc block::nearest_track {pattern x} {
    lassign $pattern offset pitch
    expr {$offset + $pitch * round(($x - $offset) / $pitch)}
}

proc block::pin_centre {instance pin} {
    set iterm [$instance findITerm $pin]
    if {$iterm eq "NULL"} {
        error "[$instance getName] has no pin $pin"
    }
    set box [$iterm getBBox]
    set dbu [dbu]
    list [expr {([$box xMin] + [$box xMax]) / 2.0 / $dbu}] [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}]
}

# tech LEF, the platform's cells for taps and fill, the block's own cells, then the netlist
proc block::read_design {platform cell_lefs netlist name} {
    if {[llength $cell_lefs] == 0} {
        error "no cell LEF given"
    }
    foreach path [concat [list $netlist] $cell_lefs] {
        if {![file readable $path]} {
            error "$path not found"
        }
    }
    set tech_lef [file join $platform lef sky130_fd_sc_hs.tlef]
    floorplan::read_site $tech_lef
    read_lef $tech_lef
    read_lef [file join $platform lef sky130_fd_sc_hs_merged.lef]
    foreach path $cell_lefs {
        read_lef $path
    }
    read_verilog $netlist
    link_design $name
}

# master name to width in sites
proc block::widths {masters} {
    set db [ord::get_db]
    set widths {}
    foreach master $masters {
        set lib_master [$db findMaster $master]
        if {$lib_master eq "NULL"} {
            error "no LEF holds $master"
        }
        dict set widths $master [floorplan::sites [expr {double([$lib_master getWidth]) / [dbu]}]]
    }
    return $widths
}

# die of width x height um, rows alternating R0 and MX inside the margins, and the platform's tracks
proc block::rows {platform width height count} {
    set block [ord::get_db_block]
    set db [ord::get_db]
    set dbu [dbu]
    set margin $floorplan::margin

    # The site's rows are replaced below. A core within the margins snaps its
    # lower edge up to a whole row, which leaves a one-row block without rows.
    initialize_floorplan -die_area [list 0 0 $width $height] \
        -core_area [list 0 0 $width $height] -site $floorplan::site_name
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
    for {set row 0} {$row < $count} {incr row} {
        odb::dbRow_create $block ROW_$row $site 0 \
            [expr {round(($margin + $row * $floorplan::row_height) * $dbu)}] \
            [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL [expr {round($width * $dbu) / $site_dbu}] $site_dbu
    }
    set core [odb::Rect]
    $core init 0 [expr {round($margin * $dbu)}] [expr {round($width * $dbu)}] [expr {round(($height - $margin) * $dbu)}]
    $block setCoreArea $core
    source [file join $platform make_tracks.tcl]
}

# every instance at its planned site, taps created as planned, then fill
proc block::place {placements} {
    variable fill_masters
    set block [ord::get_db_block]
    set db [ord::get_db]
    foreach placement $placements {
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
    filler_placement $fill_masters
    check_placement -verbose
}

# met1 rails joined by met4 stripes, given as net and centre x; the supplies are pinned on met4 only
proc block::grid {width stripes} {
    set block [ord::get_db_block]
    add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -pin_pattern {^VPB$}
    add_global_connection -net VGND -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -power VPWR -ground VGND
    define_pdn_grid -name grid -pins met4
    add_pdn_stripe -grid grid -layer met1 -width 0.49 -followpins
    foreach {net centre} $stripes {
        add_pdn_stripe -grid grid -layer met4 -nets $net -width $floorplan::stripe_width \
            -offset $centre -pitch $width -number_of_straps 1
    }
    add_pdn_connect -grid grid -layers {met1 met4}
    pdngen

    # pdngen also pins the rail ends on met1
    foreach net {VPWR VGND} {
        foreach bpin [[$block findBTerm $net] getBPins] {
            foreach box [$bpin getBoxes] {
                if {[[$box getTechLayer] getName] ne "met4"} {
                    odb::dbBox_destroy $box
                }
            }
        }
    }
}

# route on met1 to the top layer given, write the database, DEF and netlist;
# returns the router's DRC count and seconds
proc block::route {name out {top met4}} {
    set started [clock milliseconds]
    set_routing_layers -signal met1-$top
    global_route -verbose
    set drc_report [file join $out $name.drc.rpt]
    file delete -force $drc_report
    detailed_route -output_drc $drc_report -verbose 0
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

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
    list $violations $seconds
}
