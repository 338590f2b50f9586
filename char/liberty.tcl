#!/usr/bin/env tclsh
# Liberty writer

set here [file dirname [file normalize [info script]]]
source [file join $here setup.tcl]
source [file join $here hold.tcl]

# A constraint or pulse width rounded up to a number of decimals. A
# smaller figure is the failing side of every check, so rounding to the
# nearest could state a value that the cell does not meet. A figure
# within a millionth of a step above a round value keeps it.
proc char::rounded_up {value decimals} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set scale [expr {10.0 ** $decimals}]
    return [format %.${decimals}f [expr {ceil($value * $scale - 1e-6) / $scale}]]
}

# number as written in Liberty
proc char::number {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# quoted list of numbers
proc char::numbers {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# a table group with its own indices
proc char::table {name template slews loads rows indent} {
    if {[llength $rows] != [llength $slews]} {
        error "table $name has [llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "table $name has a row of [llength $row] values for [llength $loads] loads"
        }
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad    index_1 ([numbers $slews]);"
    lappend lines "$pad    index_2 ([numbers $loads]);"
    set quoted [lmap row $rows {numbers $row}]
    lappend lines "$pad    values ([join $quoted ", \\\n$pad            "]);"
    lappend lines "$pad\}"
    return [join $lines \n]
}

# width and height of a cell from its LEF
proc char::lef_size {path} {
    set text [slurp $path "the LEF"]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$path has no SIZE line"
    }
    return [list $width $height]
}

# header of a library at one corner
proc char::header {name corner results} {
    set settings [library $name]
    lassign [dict get $settings slew] low high
    set slews [dict get $settings slews]
    set vdd [dict get $results vdd]
    set temp [dict get $results temp]

    # Each table states its own loads, because they follow the cell's
    # rated load, so the templates count the loads as the kit's do.
    variable load_shares
    set places [numbers [lmap share $load_shares {incr count}]]
    set lines [list "library (${name}__$corner) \{"]
    foreach line [list \
        "technology (cmos);" \
        "delay_model : table_lookup;" \
        "time_unit : \"1ns\";" \
        "voltage_unit : \"1V\";" \
        "current_unit : \"1mA\";" \
        "pulling_resistance_unit : \"1kohm\";" \
        "leakage_power_unit : \"1nW\";" \
        "capacitive_load_unit (1, pf);" \
        "define (ep_complement_of, pin, string);" \
        "nom_process : 1;" \
        "nom_voltage : [number $vdd];" \
        "nom_temperature : [number $temp];" \
        "operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    voltage : [number $vdd];" \
        "    temperature : [number $temp];" \
        "\}" \
        "default_operating_conditions : $corner;" \
        "input_threshold_pct_rise : 50;" \
        "input_threshold_pct_fall : 50;" \
        "output_threshold_pct_rise : 50;" \
        "output_threshold_pct_fall : 50;" \
        "slew_lower_threshold_pct_rise : [number $low];" \
        "slew_lower_threshold_pct_fall : [number $low];" \
        "slew_upper_threshold_pct_rise : [number $high];" \
        "slew_upper_threshold_pct_fall : [number $high];" \
        "slew_derate_from_library : 1;" \
        "default_cell_leakage_power : 0;" \
        "default_fanout_load : 1;" \
        "default_inout_pin_cap : 0;" \
        "default_input_pin_cap : 0;" \
        "default_output_pin_cap : 0;" \
        "default_leakage_power_density : 0;" \
        "voltage_map (VDD, [number $vdd]);" \
        "voltage_map (VSS, 0);" \
        "lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([numbers $slews]);" \
        "    index_2 ($places);" \
        "\}" \
        "power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([numbers $slews]);" \
        "    index_2 ($places);" \
        "\}" \
        "lu_table_template (driver_waveform_template) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : normalized_voltage;" \
        "    index_1 ([numbers $slews]);" \
        "    index_2 (\"0, 1\");" \
        "\}" \
        ] {
        lappend lines "    $line"
    }

    # sequential cells: constraint tables and the longest CLK phases
    if {[dict exists $settings constraint_slews]} {
        set constraint_slews [numbers [dict get $settings constraint_slews]]
        foreach line [list \
            "define (ep_max_clock_low, pin, float);" \
            "define (ep_max_clock_high, pin, float);" \
            "define (ep_max_clock_low_stored_0_data_0, pin, float);" \
            "define (ep_max_clock_low_stored_0_data_1, pin, float);" \
            "define (ep_max_clock_low_stored_1_data_0, pin, float);" \
            "define (ep_max_clock_low_stored_1_data_1, pin, float);" \
            "define (ep_max_clock_high_stored_0_data_0, pin, float);" \
            "define (ep_max_clock_high_stored_0_data_1, pin, float);" \
            "define (ep_max_clock_high_stored_1_data_0, pin, float);" \
            "define (ep_max_clock_high_stored_1_data_1, pin, float);" \
            "power_lut_template (clock_energy_template) \{" \
            "    variable_1 : input_transition_time;" \
            "    index_1 ([numbers $slews]);" \
            "\}" \
            "lu_table_template (constraint_template) \{" \
            "    variable_1 : related_pin_transition;" \
            "    variable_2 : constrained_pin_transition;" \
            "    index_1 ($constraint_slews);" \
            "    index_2 ($constraint_slews);" \
            "\}" \
            ] {
            lappend lines "    $line"
        }
    }

    # a straight ramp: the time at each share of the swing
    set shares [list 0 [expr {$low / 100.0}] [expr {$high / 100.0}] 1]
    set span [expr {($high - $low) / 100.0}]
    lappend lines "    normalized_driver_waveform (driver_waveform_template) \{"
    lappend lines "        index_1 ([numbers $slews]);"
    lappend lines "        index_2 ([numbers $shares]);"
    set rows {}
    foreach slew $slews {
        lappend rows [numbers [lmap share $shares {expr {$share * $slew / $span}}]]
    }
    lappend lines "        values ([join $rows ", \\\n                "]);"
    lappend lines "    \}"
    return [join $lines \n]
}

# one cell group
proc char::cell_group {results lef} {
    set cell [dict get $results cell]
    lassign [lef_size $lef] width height
    set pad "        "
    set lines [list "    cell ($cell) \{"]
    lappend lines "${pad}area : [number [format %.4f [expr {$width * $height}]]];"
    lappend lines "${pad}cell_leakage_power : [number [dict get $results cell_leakage]];"
    lappend lines "${pad}pg_pin ([dict get $results power]) \{" "${pad}    pg_type : primary_power;" "${pad}    voltage_name : VDD;" "${pad}\}"
    lappend lines "${pad}pg_pin ([dict get $results ground]) \{" "${pad}    pg_type : primary_ground;" "${pad}    voltage_name : VSS;" "${pad}\}"
    foreach {when value} [dict get $results leakage] {
        if {$when eq ""} continue
        lappend lines "${pad}leakage_power () \{" "${pad}    when : \"$when\";" "${pad}    value : [number $value];" "${pad}\}"
    }
    set complements [dict get $results complements]
    set sequential [expr {[dict exists $results sequential] ? [dict get $results sequential] : {}}]
    if {[dict exists $sequential kind]} {
        set clock [dict get $sequential clock]
        if {[dict get $sequential kind] eq "ff"} {
            lappend lines "${pad}ff (IQ, IQN) \{" "${pad}    clocked_on : \"$clock\";" "${pad}    next_state : \"[dict get $sequential next_state]\";" "${pad}\}"
        } else {
            lappend lines "${pad}latch (IQ, IQN) \{" "${pad}    enable : \"!$clock\";" "${pad}    data_in : \"[dict get $sequential data_in]\";" "${pad}\}"
        }
    }
    foreach pin [dict get $results inputs] {
        lappend lines "${pad}pin ($pin) \{"
        lappend lines "${pad}    direction : input;"
        lappend lines "${pad}    capacitance : [number [dict get $results capacitance $pin capacitance]];"
        if {[dict exists $complements $pin]} {
            lappend lines "${pad}    ep_complement_of : \"[dict get $complements $pin]\";"
        }
        lappend lines "${pad}    related_power_pin : [dict get $results power];"
        lappend lines "${pad}    related_ground_pin : [dict get $results ground];"
        if {[dict exists $sequential kind] && $pin eq $clock} {
            lappend lines "${pad}    clock : true;"
            foreach {level name} {high min_pulse_width_high low min_pulse_width_low} {
                if {[dict exists $results pulses $level]} {
                    lappend lines "${pad}    $name : [number [rounded_up [dict get $results pulses $level] 3]];"
                }
            }
            if {[dict exists $results holds]} {
                foreach level {low high} {
                    lappend lines "${pad}    ep_max_clock_$level : [number [dict get $results holds ${level}_ns]];"
                }
                # an open latch's data is its stored value, so it has
                # no limit with the data at the other value
                foreach level {low high} {
                    foreach value {0 1} {
                        foreach data {0 1} {
                            set key ${level}_${value}_${data}_ns
                            if {[dict exists $results holds $key]} {
                                lappend lines "${pad}    ep_max_clock_${level}_stored_${value}_data_$data : [number [dict get $results holds $key]];"
                            }
                        }
                    }
                }
            }

            # energy of CLK edges that leave the output as it is
            if {[dict exists $results clock_power]} {
                set slews [dict get [library [dict get $results library]] slews]
                dict for {when edges} [dict get $results clock_power] {
                    lappend lines "${pad}    internal_power () \{"
                    if {$when ne ""} {
                        lappend lines "${pad}        when : \"$when\";"
                    }
                    foreach edge {rise fall} {
                        lappend lines "${pad}        ${edge}_power (clock_energy_template) \{" \
                            "${pad}            index_1 ([numbers $slews]);" \
                            "${pad}            values ([numbers [dict get $edges $edge]]);" \
                            "${pad}        \}"
                    }
                    lappend lines "${pad}    \}"
                }
            }
        }
        foreach constraint [expr {[dict exists $results constraints] ? [dict get $results constraints] : {}}] {
            if {[dict get $constraint pin] ne $pin} continue
            set slews [dict get $constraint slews]
            set related_slews [dict get $constraint related_slews]
            lappend lines "${pad}    timing () \{"
            lappend lines "${pad}        related_pin : \"[dict get $constraint related]\";"
            lappend lines "${pad}        timing_type : [dict get $constraint type];"
            foreach name {rise_constraint fall_constraint} {
                if {[dict exists $constraint $name]} {
                    set rows [lmap row [dict get $constraint $name] {lmap value $row {rounded_up $value 4}}]
                    lappend lines [table $name constraint_template $related_slews $slews $rows [expr {[string length $pad] + 8}]]
                }
            }
            lappend lines "${pad}    \}"
        }
        lappend lines "${pad}\}"
    }
    foreach pin [dict get $results outputs] {
        lappend lines "${pad}pin ($pin) \{"
        lappend lines "${pad}    direction : output;"
        lappend lines "${pad}    function : \"[dict get $results functions $pin]\";"
        lappend lines "${pad}    max_capacitance : [number [dict get $results rated]];"
        lappend lines "${pad}    related_power_pin : [dict get $results power];"
        lappend lines "${pad}    related_ground_pin : [dict get $results ground];"
        foreach arc [dict get $results arcs] {
            if {[dict get $arc output] ne $pin} continue
            set slews [dict get $arc slews]
            set loads [dict get $arc loads]
            lappend lines "${pad}    timing () \{"
            lappend lines "${pad}        related_pin : \"[dict get $arc pin]\";"
            set type [expr {[dict exists $arc type] ? [dict get $arc type] : "combinational"}]
            if {[dict get $arc sense] ne ""} {
                lappend lines "${pad}        timing_sense : [dict get $arc sense];"
            }
            lappend lines "${pad}        timing_type : $type;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [table $name delay_template $slews $loads [dict get $arc $name] [expr {[string length $pad] + 8}]]
            }
            lappend lines "${pad}    \}"
        }
        foreach arc [dict get $results arcs] {
            if {[dict get $arc output] ne $pin} continue
            lappend lines "${pad}    internal_power () \{"
            lappend lines "${pad}        related_pin : \"[dict get $arc pin]\";"
            foreach name {rise_power fall_power} {
                lappend lines [table $name energy_template [dict get $arc slews] [dict get $arc loads] [dict get $arc $name] [expr {[string length $pad] + 8}]]
            }
            lappend lines "${pad}    \}"
        }
        lappend lines "${pad}\}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# a whole library from the results of its cells
proc char::liberty {name corner cells_results lef_folder} {
    if {![llength $cells_results]} {
        error "library $name at $corner has no cell"
    }
    set first [lindex $cells_results 0]
    set text "/* $name at $corner, generated by char/liberty.tcl from the characterisation in build/char; do not edit */\n"
    append text [header $name $corner $first] \n
    foreach results $cells_results {
        foreach key {vdd temp} {
            if {[dict get $results $key] != [dict get $first $key]} {
                error "[dict get $results cell] was characterised at another $key than [dict get $first cell]"
            }
        }
        if {[dict get $results library] ne $name} {
            error "[dict get $results cell] belongs to library [dict get $results library], not $name"
        }
        append text [cell_group $results [file join $lef_folder [dict get $results cell].lef]] \n
    }
    append text "\}\n"
    return $text
}

# write one library file
proc char::liberty_main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh char/liberty.tcl LIBRARY CORNER LIB_FILE LEF_FOLDER"
        exit 2
    }
    lassign $arguments name corner target lef_folder
    if {[catch {
        set all [lmap cell [library_cells $name] {read_results $corner $cell}]

        # dynamic cells: the longest CLK phases, the least of every hot process
        set holds {}
        foreach results $all {
            if {[dict exists $results sequential]} {
                set holds [read_holds [file join $::char::root doc dynamic_hold.md]]
                break
            }
        }
        set all [lmap results $all {
            if {[dict exists $results sequential]} {
                set cell [dict get $results cell]
                if {![dict exists $holds $cell]} {
                    error "doc/dynamic_hold.md has no limits of $cell"
                }
                dict set results holds [dict get $holds $cell]
            }
            set results
        }]
        liberty $name $corner $all $lef_folder
    } text]} {
        puts stderr "liberty: error: $text"
        exit 1
    }
    spill $target $text
    puts "liberty: $name at $corner written to $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::liberty_main $argv
}
