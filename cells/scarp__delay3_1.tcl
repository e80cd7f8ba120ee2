source [file join [file dirname [info script]] .. layout scarp.tcl]

scarp::read_site $::env(SCARP_TECH_LEF)
scarp::use_schematic [file join [file dirname [info script]] scarp__delay3_1.cdl] scarp__delay3_1

# p row: N1 A V N1 N2 | N3 N2 V N3 X | S0 N1 S0 N2 S0 | S1 N1 S1 N2 S1 | S2 N1 S2 N1 S2 N2 S2 N2 S2
# the n row holds only the inverters' nfets, under their pfets
set strips {
    first {XIN XMID}
    last {XBUF XOUT}
    code0 {XC0 XD0}
    code1 {XC1 XD1}
    code2 {XC2A XC2B XD2A XD2B}
}
set inverters {XIN XMID XBUF XOUT}

proc length_of {name} {
    global inverters
    if {$name ni $inverters} {
        return [lindex [scarp::size_of $name] 1]
    }
    set length [lindex [scarp::size_of ${name}_P] 1]
    if {abs([lindex [scarp::size_of ${name}_N] 1] - $length) > 1e-9} {
        scarp::fail "${name}_N and ${name}_P differ in length, so their contacts cannot both be shared"
    }
    return $length
}

set left $scarp::diff_edge
foreach {strip names} $strips {
    set chain($strip) [scarp::chain $left [lmap name $names {length_of $name}]]
    set left [expr {[dict get $chain($strip) right] + $scarp::diff_space}]
}
set right_edge [expr {$left - $scarp::diff_space + $scarp::diff_edge}]
set sites [expr {int(ceil($right_edge / $scarp::site_width - 1e-9))}]
set width [scarp::begin_cell scarp__delay3_1 $sites]

lassign [dict get $chain(first) contacts] n1_x first_supply n2_x
lassign [dict get $chain(first) gates] in_x mid_x
lassign [dict get $chain(last) contacts] n3_x last_supply x_x
lassign [dict get $chain(last) gates] buf_x out_x

# a gate pad keeps an li1 space from the drain column beside it
set clearance [expr {$scarp::li_space + 2 * $scarp::li_half}]
set mid [scarp::snap [expr {([scarp::lane ngate] + [scarp::lane pgate]) / 2.0}]]

# inverters
foreach name $inverters x [list $in_x $mid_x $buf_x $out_x] {
    scarp::place ${name}_N nfet $x
    scarp::place ${name}_P pfet $x
}
scarp::gate_join $in_x [length_of XIN]
scarp::gate_join $mid_x [length_of XMID]
scarp::gate_join $out_x [length_of XOUT]

# rails
foreach x [list $first_supply $last_supply] {
    scarp::rail_tie $x n
    scarp::rail_tie $x p
}

# drains
foreach x [list $n1_x $n2_x $n3_x $x_x] {
    scarp::drain_column $x
}

# A
set a_pad [scarp::snap [expr {$n1_x + $clearance}]]
scarp::pad $a_pad n
scarp::mcon $a_pad [scarp::lane ngate]

# N1 from the first drains to the middle inverter's pad in li1
set n1_pad [scarp::snap [expr {$n2_x - $clearance}]]
scarp::pad $n1_pad p
scarp::li_strip [scarp::lane pgate] $n1_x $n1_pad
scarp::mcon $n1_pad [scarp::lane pgate]

# The buffer's gate is carried under the N3 column to a pad beside the N2 drains, on poly strips
# above the n row and below the p row. That leaves the middle free for the output gate's pad,
# which the two gates 0.44 apart would not otherwise make room for.
set buf_pad [scarp::snap [expr {$n3_x - $clearance}]]
set pad_bottom [scarp::snap [expr {$mid - $scarp::pad_half_height}]]
set pad_top [scarp::snap [expr {$mid + $scarp::pad_half_height}]]
set low_top [scarp::snap [expr {$pad_bottom - $scarp::poly_space}]]
set low_bottom [scarp::snap [expr {$low_top - $scarp::poly_width}]]
set high_bottom [scarp::snap [expr {$pad_top + $scarp::poly_space}]]
set high_top [scarp::snap [expr {$high_bottom + $scarp::poly_width}]]
if {$low_bottom < $scarp::n_top + $scarp::poly_diff_space - 1e-9 || $high_top > $scarp::p_bottom - $scarp::poly_diff_space + 1e-9} {
    scarp::fail "the buffer's poly strips do not fit between the rows"
}
set mid_gate_edge [expr {$mid_x + [length_of XMID] / 2.0}]
if {$buf_pad - $scarp::pad_half_width - $mid_gate_edge < $scarp::poly_space - 1e-9} {
    scarp::fail "the buffer's pad at $buf_pad is too close to the middle inverter's gate"
}
set buf_half [expr {max($scarp::gate_half, [length_of XBUF] / 2.0)}]
set buf_left [scarp::snap [expr {$buf_pad - $scarp::pad_half_width}]]
set buf_right [scarp::snap [expr {$buf_x + $buf_half}]]
scarp::poly [scarp::snap [expr {$buf_x - $buf_half}]] $scarp::n_top $buf_right $low_top
scarp::poly [scarp::snap [expr {$buf_x - $buf_half}]] $high_bottom $buf_right $scarp::p_bottom
scarp::poly $buf_left $low_bottom $buf_right $low_top
scarp::poly $buf_left $high_bottom $buf_right $high_top
scarp::poly $buf_left $low_bottom [scarp::snap [expr {$buf_pad + $scarp::pad_half_width}]] $high_top
scarp::pad_at $buf_pad $mid

# the pad lies closer to the N2 column than li1 spacing, so the gap is filled to the pad's height
scarp::li [scarp::snap [expr {$n2_x - $scarp::li_half}]] [scarp::snap [expr {$mid - $scarp::li_contact_half_length}]] \
    [scarp::snap [expr {$buf_pad + $scarp::li_half}]] [scarp::snap [expr {$mid + $scarp::li_contact_half_length}]]

# N3 to the output gate, whose pad abuts it on the supply side
set out_pad [scarp::snap [expr {$out_x - $scarp::pad_half_width - [length_of XOUT] / 2.0}]]
scarp::pad_at $out_pad $mid
scarp::li_strip $mid $n3_x $out_pad

# varactors: N1 gates take pads on pgate, N2 gates on ngate with a drop in li1 to n2
set n2_drop_bottom [scarp::snap [expr {[scarp::lane n2] - $scarp::li_half}]]
set n1_gates {}
set n2_gates {}
set code_pins {}
foreach strip {code0 code1 code2} lane {p1 p2 p1} {
    foreach name [dict get $strips $strip] x [dict get $chain($strip) gates] {
        scarp::place $name pfet $x
        lassign [scarp::nets_of $name] code gate
        if {$gate eq "N1"} {
            scarp::gate_pad $x p p [length_of $name]
            scarp::mcon $x [scarp::lane pgate]
            lappend n1_gates $x
        } elseif {$gate eq "N2"} {
            scarp::gate_pad $x n p [length_of $name]
            scarp::li [scarp::snap [expr {$x - $scarp::li_half}]] $n2_drop_bottom \
                [scarp::snap [expr {$x + $scarp::li_half}]] [scarp::lane ngate]
            scarp::mcon $x [scarp::lane n2]
            lappend n2_gates $x
        } else {
            scarp::fail "$name has its gate on $gate, not N1 or N2"
        }
    }
    set contacts [dict get $chain($strip) contacts]
    foreach x $contacts {
        scarp::tie $x p $lane
    }
    lappend code_pins $code $lane [lindex $contacts 0] [lindex $contacts end]
}

# N1 and N2 along the varactors
scarp::run pgate $n1_pad [tcl::mathfunc::max {*}$n1_gates]
scarp::mcon $n2_x [scarp::lane n2]
scarp::run n2 $n2_x [tcl::mathfunc::max {*}$n2_gates]

# pins: each input reaches three met2 tracks at least
proc pin_run {name lane x1 x2 {direction input}} {
    scarp::run $lane $x1 $x2
    scarp::lane_pin $name $lane $x1 $x2 $direction
    if {$direction eq "input"} {
        scarp::pin_tracks $name [scarp::snap [expr {min($x1, $x2) - $scarp::mcon_metal_half_length}]] \
            [scarp::snap [expr {max($x1, $x2) + $scarp::mcon_metal_half_length}]] 3
    }
}

# a run ending this far short of a track takes a via1 landing there
set reach [expr {$scarp::via1_metal_half_length - $scarp::mcon_metal_half_length}]
set first_track [scarp::track_beside 0 right]
pin_run A ngate [scarp::snap [expr {$first_track - $reach}]] [scarp::snap [expr {$first_track + 3 * $scarp::site_width + $reach}]]

set x_track [scarp::track_beside $x_x right]
scarp::tie $x_x p p2
pin_run X p2 [scarp::snap [expr {$x_track - 2 * $scarp::site_width - $reach}]] [scarp::snap [expr {$x_track + $reach}]] output

# code pins reach on to the tracks just past their end contacts, inside the cell
set last_track [scarp::track_beside $width left]
foreach {code lane x1 x2} $code_pins {
    set from [expr {max($first_track, [scarp::track_beside $x1 left])}]
    set to [expr {min($last_track, [scarp::track_beside $x2 right])}]
    pin_run $code $lane [scarp::snap [expr {$from - $reach}]] [scarp::snap [expr {$to + $reach}]]
}
scarp::power_pins

scarp::finish_cell build/gds build/lef
