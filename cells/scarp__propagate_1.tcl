source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__propagate_1.cdl] scarp__propagate_1

# keeper sits right of the output stack, its diffusion 0.27 clear of it; a split keeper's short
# gate takes its pad one met2 space clear of the P jump
set keeper [scarp::keeper ""]
set keeper_left 6.195
if {[dict get $keeper form] eq "split"} {
    set keeper_left [expr {max($keeper_left, 6.66 - $scarp::diff_extension - [dict get $keeper short_length] / 2.0)}]
}
set right_edge [expr {$keeper_left + [scarp::keeper_span $keeper] + $scarp::diff_edge}]
set sites [expr {int(ceil($right_edge / $scarp::site_width - 1e-9))}]
scarp::begin_cell scarp__propagate_1 $sites

# operand inverters
scarp::place XNA_N nfet 0.72
scarp::place XNB_N nfet 1.20
scarp::place XNA_P pfet 0.72
scarp::place XNB_P pfet 1.20
scarp::gate_join 0.72
scarp::gate_join 1.20

# evaluate stack: F B Y NA D A X NB F CLK GND
scarp::place XB nfet 2.64
scarp::place XNA nfet 3.12
scarp::place XA nfet 3.60
scarp::place XNB nfet 4.08
scarp::place XFOOT nfet 4.56

# precharge over the foot
scarp::place XPRE pfet 4.56
scarp::gate_join 4.56

# output inverter in its own diffusion, since its widths differ from the foot's and precharge's
scarp::place XOUT_N nfet 5.56
scarp::place XOUT_P pfet 5.56
scarp::gate_join 5.56

set placed [scarp::place_keeper $keeper $keeper_left right]
if {[dict get $keeper form] eq "single"} {
    # the long keeper gate takes its pad near its drain end, clear of the P jump
    set keeper_pad_x [scarp::snap [expr {max([dict get $placed long] - [dict get $keeper length] / 2.0 + $scarp::pad_half_width, 6.66)}]]
} else {
    set keeper_pad_x [dict get $placed short]
}

# rails
scarp::rail_tie 0.96 n
scarp::rail_tie 4.80 n
scarp::rail_tie 0.96 p
scarp::rail_tie 4.80 p
scarp::rail_tie 5.34 n
scarp::rail_tie 5.34 p
scarp::rail_tie [dict get $placed supply_contact] p

# A
scarp::gate_pad 0.72 p
scarp::gate_pad 3.60 p n
scarp::mcon 0.72 [scarp::lane pgate]
scarp::mcon 3.60 [scarp::lane pgate]
scarp::run pgate 0.72 3.60

# B
scarp::gate_pad 1.20 n
scarp::gate_pad 2.64 n
scarp::mcon 1.20 [scarp::lane ngate]
scarp::mcon 2.64 [scarp::lane ngate]
scarp::run ngate 1.20 2.64

# CLK
scarp::gate_pad 4.56 n
scarp::mcon 4.56 [scarp::lane ngate]
scarp::run ngate 4.08 5.04

# NA
scarp::tie 0.48 n n2
scarp::tie 0.48 p p1
scarp::jump 0.48 n2 p1
scarp::run p1 0.48 3.12
scarp::gate_pad 3.12 n
scarp::mcon 3.12 [scarp::lane ngate]
scarp::jump 3.12 p1 ngate

# NB
scarp::tie 1.44 n n2
scarp::tie 1.44 p p2
scarp::jump 1.44 n2 p2
scarp::run p2 1.44 4.08
scarp::gate_pad 4.08 p n
scarp::mcon 4.08 [scarp::lane pgate]
scarp::jump 4.08 p2 pgate

# F
scarp::tie 2.40 n n1
scarp::tie 4.32 n n1
scarp::run n1 2.40 4.32

# D
scarp::tie 3.36 n n2
scarp::run n2 3.36 3.60
scarp::jump 3.60 n2 p1
scarp::tie 4.32 p p1
scarp::tie [dict get $placed node_contact] p p1
scarp::run p1 3.60 [dict get $placed node_contact]
scarp::gate_pad 5.56 p
scarp::mcon 5.56 [scarp::lane pgate]
scarp::jump 5.56 p1 pgate

# P
scarp::tie 5.78 n n2
scarp::run n2 5.78 6.26
scarp::jump 6.26 n2 p2
scarp::tie 5.78 p p2
scarp::run p2 5.78 $keeper_pad_x
if {[dict get $keeper form] eq "single"} {
    scarp::keeper_pad $keeper_pad_x
} else {
    scarp::gate_pad $keeper_pad_x p p

    # long keeper gate to VGND, straight down through the free n row
    set ground_x [scarp::snap [expr {[dict get $placed long] - [dict get $keeper length] / 2.0 + $scarp::pad_half_width}]]
    scarp::keeper_pad $ground_x
    scarp::li [scarp::snap [expr {$ground_x - $scarp::li_half}]] 0 [scarp::snap [expr {$ground_x + $scarp::li_half}]] \
        [scarp::snap [expr {[scarp::lane pgate] - $scarp::li_contact_half_length}]]
}
scarp::mcon $keeper_pad_x [scarp::lane pgate]
scarp::jump $keeper_pad_x p2 pgate

# pins
scarp::lane_pin A pgate 0.72 3.60
scarp::lane_pin B ngate 1.20 2.64
scarp::lane_pin CLK ngate 4.08 5.04
scarp::lane_pin P p2 5.78 $keeper_pad_x output
scarp::power_pins

scarp::finish_cell build/gds build/lef
