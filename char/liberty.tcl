namespace eval ::char {}

# per grid point, the point of the slowest side state; on a tie the first
proc ::char::slowest_by_point {points output field} {
    set chosen {}
    foreach point $points {
        if {[dict get $point output] ne $output} continue
        set key [list [dict get $point slew] [dict get $point load]]
        set value [dict get $point values $field]
        if {![dict exists $chosen $key] || $value > [dict get $chosen $key values $field]} {
            dict set chosen $key $point
        }
    }
    return $chosen
}

# the points of one input edge and side state, by grid point
proc ::char::state_points {points output edge state} {
    set chosen {}
    foreach point $points {
        if {[dict get $point output] ne $output || [dict get $point edge] ne $edge} continue
        if {[dict get $point state] ne $state} continue
        dict set chosen [list [dict get $point slew] [dict get $point load]] $point
    }
    return $chosen
}

# least width from which every longer candidate works
proc ::char::least_width {points output phase limit} {
    set widths {}
    foreach point $points {
        if {[dict get $point output] ne $output || [dict get $point phase] ne $phase} continue
        set level [dict get $point values level]
        set works [expr {$phase eq "high" ? $level >= $limit : $level <= $limit}]
        lappend widths [list [dict get $point width] $works]
    }
    set widths [lsort -real -index 0 $widths]
    if {[llength $widths] == 0 || ![lindex $widths end 1]} {
        error "$output: no candidate $phase pulse works"
    }
    set least [lindex $widths end 0]
    foreach pair [lreverse $widths] {
        if {![lindex $pair 1]} break
        set least [lindex $pair 0]
    }
    if {$least == [lindex $widths 0 0]} {
        error "$output: the shortest candidate $phase pulse works, so the least width is not bracketed"
    }
    return $least
}

proc ::char::table_text {name template rows} {
    variable slews
    variable loads
    set lines [list "$name ($template) \{" \
        "  index_1 (\"[join $slews {, }]\");" \
        "  index_2 (\"[join $loads {, }]\");" \
        "  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set number 0
    foreach row $rows {
        set text "    \"[join [lmap value $row {format %.6g $value}] {, }]\""
        append text [expr {$number == $last ? " );" : ", \\"}]
        lappend lines $text
        incr number
    }
    lappend lines "\}"
    return $lines
}

# rows over slew, columns over load, from the chosen points
proc ::char::grid_rows {chosen script} {
    variable slews
    variable loads
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $loads]} {incr j} {
            if {![dict exists $chosen [list $i $j]]} {
                error "no point at grid $i $j"
            }
            set point [dict get $chosen [list $i $j]]
            lappend row [apply [list {point load} $script] $point [lindex $loads $j]]
        }
        lappend rows $row
    }
    return $rows
}

proc ::char::indent {lines depth} {
    set pad [string repeat "  " $depth]
    lmap line $lines {string cat $pad $line}
}

proc ::char::when_text {state} {
    join [lmap {name value} $state {expr {$value ? $name : "!$name"}}] " & "
}

# a code's condition, most significant pin first (S2 S1 S0)
proc ::char::code_text {state} {
    set reversed {}
    foreach {name value} $state {
        set reversed [linsert $reversed 0 $name $value]
    }
    when_text $reversed
}

# delay and transition tables of one output edge, from the chosen points
proc ::char::edge_tables {chosen edge} {
    set delay [grid_rows $chosen "expr {\[dict get \$point values ${edge}_delay\] * 1e9}"]
    set slew [grid_rows $chosen "expr {\[dict get \$point values ${edge}_slew\] * 1e9}"]
    concat [indent [table_text cell_$edge delay_template $delay] 1] \
        [indent [table_text ${edge}_transition delay_template $slew] 1]
}

proc ::char::number {value} {
    format %.6g $value
}

proc ::char::cell_lines {cell corner} {
    variable settled
    variable pulse_point
    set vdd [dict get $corner vdd]
    set name [dict get $cell name]
    set results [dict get $cell results]
    set clock [dict get $cell clock]
    set static [dict get $results static]

    set lines [list "cell ($name) \{" "  area : [number [dict get $cell area]];"]

    # leakage by state, nW
    set total 0.0
    set count 0
    set states {}
    foreach point $static {
        if {[dict get $point kind] ne "leakage"} continue
        set value [expr {[dict get $point values leakage] * 1e9}]
        set total [expr {$total + $value}]
        incr count
        lappend states "  leakage_power () \{" \
            "    when : \"[when_text [dict get $point state]]\";" \
            "    value : [number $value];" "  \}"
    }
    lappend lines "  cell_leakage_power : [number [expr {$total / $count}]];" {*}$states

    # supplies
    foreach pin [dict get $cell power] type {primary_power nwell} {
        lappend lines "  pg_pin ($pin) \{" "    pg_type : $type;" "    voltage_name : $pin;" "  \}"
    }
    foreach pin [dict get $cell ground] type {primary_ground pwell} {
        lappend lines "  pg_pin ($pin) \{" "    pg_type : $type;" "    voltage_name : $pin;" "  \}"
    }
    set power [lindex [dict get $cell power] 0]
    set ground [lindex [dict get $cell ground] 0]

    # inputs: capacitance from charge over swing, energy less leakage (pJ)
    foreach point $static {
        if {[dict get $point kind] ne "pin"} continue
        set pin [dict get $point pin]
        set values [dict get $point values]
        set rise [expr {abs([dict get $values rise_charge]) / $vdd * 1e12}]
        set fall [expr {abs([dict get $values fall_charge]) / $vdd * 1e12}]
        set leakage [dict get $values leakage]
        set rise_energy [expr {([dict get $values rise_energy] - $leakage * [dict get $point windows rise] * 1e-9) * 1e12}]
        set fall_energy [expr {([dict get $values fall_energy] - $leakage * [dict get $point windows fall] * 1e-9) * 1e12}]
        lappend lines "  pin ($pin) \{" "    direction : input;"
        if {$pin eq $clock} {
            lappend lines "    clock : true;"
        }
        lappend lines "    related_power_pin : $power;" "    related_ground_pin : $ground;" \
            "    capacitance : [number [expr {($rise + $fall) / 2}]];" \
            "    rise_capacitance : [number $rise];" "    fall_capacitance : [number $fall];"
        if {$pin eq $clock} {
            set pulses [dict get $results pulse]
            set high 0.0
            set low 0.0
            foreach output [dict get $cell outputs] {
                if {![has_clock_arc $cell $output]} continue
                set high [expr {max($high, [least_width $pulses $output high [expr {(1 - $settled) * $vdd}]])}]
                set low [expr {max($low, [least_width $pulses $output low [expr {$settled * $vdd}]])}]
            }
            lappend lines "    min_pulse_width_high : [number $high];" "    min_pulse_width_low : [number $low];"
        }
        # the supply energy of an input that moves a static cell's output
        # belongs to the arc's internal_power, so the pin has none of its own
        if {![is_static $cell] || ![moves_output $cell $pin]} {
            lappend lines "    internal_power () \{" \
                "      rise_power (scalar) \{ values (\"[format %.6f $rise_energy]\"); \}" \
                "      fall_power (scalar) \{ values (\"[format %.6f $fall_energy]\"); \}" \
                "    \}"
        }
        lappend lines "  \}"
    }

    # outputs
    variable loads
    foreach output [dict get $cell outputs] {
        lappend lines "  pin ($output) \{" "    direction : output;" \
            "    function : \"[dict get $cell functions $output]\";" \
            "    related_power_pin : $power;" "    related_ground_pin : $ground;" \
            "    max_capacitance : [number [lindex $loads end]];"
        set timing {}
        set energy {}
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc to] ne $output} continue
            set from [dict get $arc from]
            set points [dict get $results $from]
            if {[is_static $cell]} {
                lassign [static_arc_lines $cell $arc $points $vdd] arc_timing arc_energy
                lappend timing {*}$arc_timing
                lappend energy {*}$arc_energy
                continue
            }
            set rise [slowest_by_point $points $output rise_delay]
            set rise_power [grid_rows $rise "::char::rise_energy $vdd \$point \$load"]
            set sense [arc_sense [arc_cases $cell $arc]]
            lappend timing "timing () \{" "  related_pin : \"$from\";" "  timing_sense : $sense;"
            if {$from eq $clock} {
                set fall [slowest_by_point $points $output fall_delay]
                set fall_power [grid_rows $fall {::char::fall_energy $point}]
                lappend timing "  timing_type : combinational;" \
                    {*}[edge_tables $rise rise] {*}[edge_tables $fall fall]
                lappend energy "internal_power () \{" "  related_pin : \"$from\";" \
                    {*}[indent [table_text rise_power energy_template $rise_power] 1] \
                    {*}[indent [table_text fall_power energy_template $fall_power] 1] "\}"
            } else {
                # one table for each side state, selected by when, because
                # the slowest state differs across the grid and from the one
                # that a re-simulation takes as worst
                set first 1
                foreach case [arc_cases $cell $arc] {
                    lassign $case edge state
                    set chosen [state_points $points $output $edge $state]
                    set rise_power [grid_rows $chosen "::char::rise_energy $vdd \$point \$load"]
                    set condition [when_text [dict merge [list $clock 1] $state]]
                    if {!$first} {
                        lappend timing "\}" "timing () \{" "  related_pin : \"$from\";" \
                            "  timing_sense : [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}];"
                    } else {
                        set timing [lreplace $timing end end \
                            "  timing_sense : [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}];"]
                    }
                    set first 0
                    lappend timing "  timing_type : combinational_rise;" "  when : \"$condition\";" \
                        "  sdf_cond : \"[sdf_condition $condition]\";" {*}[edge_tables $chosen rise]
                    lappend energy "internal_power () \{" "  related_pin : \"$from\";" \
                        "  when : \"$condition\";" \
                        {*}[indent [table_text rise_power energy_template $rise_power] 1] "\}"
                }
            }
            lappend timing "\}"
        }
        lappend lines {*}[indent $timing 2] {*}[indent $energy 2] "  \}"
    }
    lappend lines "\}"
    return $lines
}

# one timing and one internal_power group for each side state of a static
# cell's arc, in order of the state's code
proc ::char::static_arc_lines {cell arc points vdd} {
    set from [dict get $arc from]
    set output [dict get $arc to]
    set timing {}
    set energy {}
    foreach case [coded_cases $cell $arc] {
        lassign $case edge state
        set chosen [state_points $points $output $edge $state]
        set condition [code_text $state]
        if {[dict size $chosen] == 0} {
            error "[dict get $cell name]: no points of $from to $output for \"$condition\""
        }
        set sense [expr {$edge eq "rise" ? "positive_unate" : "negative_unate"}]
        set rise_power [grid_rows $chosen "::char::rise_energy $vdd \$point \$load"]
        set fall_power [grid_rows $chosen {::char::fall_energy $point}]
        set selected {}
        if {$condition ne ""} {
            set selected [list "  when : \"$condition\";" "  sdf_cond : \"[sdf_condition $condition]\";"]
        }
        lappend timing "timing () \{" "  related_pin : \"$from\";" "  timing_sense : $sense;" \
            "  timing_type : combinational;" {*}$selected \
            {*}[edge_tables $chosen rise] {*}[edge_tables $chosen fall] "\}"
        lappend energy "internal_power () \{" "  related_pin : \"$from\";" {*}[lrange $selected 0 0] \
            {*}[indent [table_text rise_power energy_template $rise_power] 1] \
            {*}[indent [table_text fall_power energy_template $fall_power] 1] "\}"
    }
    list $timing $energy
}

proc ::char::moves_output {cell pin} {
    expr {$pin in [lmap arc [dict get $cell arcs] {dict get $arc from}]}
}

proc ::char::sdf_condition {condition} {
    string map {! ~ & &&} $condition
}

# energy of a falling output less leakage, pJ
proc ::char::fall_energy {point} {
    expr {([dict get $point values fall_energy]
        - [dict get $point values low_leakage] * [dict get $point windows fall] * 1e-9) * 1e12}
}

# energy of a rising output less leakage and the load's C V^2, pJ
proc ::char::rise_energy {vdd point load} {
    set values [dict get $point values]
    expr {([dict get $values rise_energy] - [dict get $values high_leakage] * [dict get $point windows rise] * 1e-9) * 1e12
        - $load * $vdd * $vdd}
}

proc ::char::liberty {library corner cells} {
    variable slews
    variable loads
    variable delay_level
    variable slew_low
    variable slew_high
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set delay [number [expr {$delay_level * 100}]]
    set low [number [expr {$slew_low * 100}]]
    set high [number [expr {$slew_high * 100}]]
    set process [dict get {tt 1 ss 1 ff 1 sf 1 fs 1} [dict get $corner process]]
    set lines [list "library (${library}_$name) \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1mA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : $process;" \
        "  nom_voltage : [number $vdd];" \
        "  nom_temperature : [number [dict get $corner temp]];" \
        "  operating_conditions ($name) \{" \
        "    process : $process;" \
        "    voltage : [number $vdd];" \
        "    temperature : [number [dict get $corner temp]];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  voltage_map (VPWR, [number $vdd]);" \
        "  voltage_map (VPB, [number $vdd]);" \
        "  voltage_map (VGND, 0);" \
        "  voltage_map (VNB, 0);"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : $delay;" "  output_threshold_pct_$edge : $delay;" \
            "  slew_lower_threshold_pct_$edge : $low;" "  slew_upper_threshold_pct_$edge : $high;"
    }
    lappend lines "  slew_derate_from_library : 1;" \
        "  default_max_transition : [number [lindex $slews end]];" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $slews {, }]\");" \
        "    index_2 (\"[join $loads {, }]\");" \
        "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $slews {, }]\");" \
        "    index_2 (\"[join $loads {, }]\");" \
        "  \}"
    foreach cell $cells {
        lappend lines {*}[indent [cell_lines $cell $corner] 1]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}
