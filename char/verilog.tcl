#!/usr/bin/env tclsh
# Verilog models from Liberty

set here [file dirname [file normalize [info script]]]
source [file join $here setup.tcl]
source [file join $here logic.tcl]
source [file join $here libread.tcl]

# Verilog expression of a Liberty function. Liberty binds ! first, then
# ^, &, and | last, where Verilog binds & before ^, so an operand that
# is itself a group of operators is bracketed.
proc char::verilog_expression {function} {
    set tokens [tokens $function]
    set position 0
    lassign [verilog_operands $function $tokens position 0] text
    if {$position != [llength $tokens]} {
        error "cannot read the function '$function' at '[lindex $tokens $position]'"
    }
    return $text
}

# one level of Liberty's operators (0 for |, 1 for &, 2 for ^, 3 for an
# operand), as its text and whether it is a group of operators
proc char::verilog_operands {function tokens positionVar level} {
    upvar 1 $positionVar position
    if {$level == 3} {
        set token [lindex $tokens $position]
        incr position
        switch -regexp -- $token {
            {^!$} {
                lassign [verilog_operands $function $tokens position 3] text
                return [list "~$text" 0]
            }
            {^\($} {
                lassign [verilog_operands $function $tokens position 0] inner
                if {[lindex $tokens $position] ne ")"} {
                    error "the function '$function' has an unclosed bracket"
                }
                incr position
                return [list "($inner)" 0]
            }
            {^0$} {return [list "1'b0" 0]}
            {^1$} {return [list "1'b1" 0]}
            {^[A-Za-z_]} {return [list $token 0]}
        }
        error "cannot read the function '$function' at '$token'"
    }
    set operator [lindex {| & ^} $level]
    set operands [list [verilog_operands $function $tokens position [expr {$level + 1}]]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        lappend operands [verilog_operands $function $tokens position [expr {$level + 1}]]
    }
    if {[llength $operands] == 1} {
        return [lindex $operands 0]
    }
    set texts {}
    foreach operand $operands {
        lassign $operand text group
        lappend texts [expr {$group ? "($text)" : $text}]
    }
    return [list [join $texts " $operator "] 1]
}

# the middle entry of a table and its indices
proc char::middle {group} {
    set slews [lindex [table_values $group index_1] 0]
    set loads [lindex [table_values $group index_2] 0]
    set values [table_values $group values]
    set i [expr {[llength $slews] / 2}]
    set j [expr {[llength $loads] / 2}]
    set value [lindex $values $i $j]
    if {$value eq ""} {
        error "[dict get $group type] has no value at the middle of its index"
    }
    return [list $value [lindex $slews $i] [lindex $loads $j]]
}

# Verilog model of one cell
proc char::verilog {library cell} {
    set group [named $library cell $cell]
    if {[llength [children $group ff]] || [llength [children $group latch]]} {
        return [verilog_sequential $library $group]
    }
    set name [lindex [dict get $library arguments] 0]
    set ports {}
    set assigns {}
    set paths {}
    set points {}
    set legal {}
    foreach pin [children $group pin] {
        set pin_name [lindex [dict get $pin arguments] 0]
        set direction [attribute $pin direction]
        switch -- $direction {
            input {
                lappend ports "    input  $pin_name"
                if {[has_attribute $pin ep_complement_of]} {
                    lappend legal "([attribute $pin ep_complement_of] ^ $pin_name)"
                }
            }
            output {
                lappend ports "    output $pin_name"
                lappend assigns [list $pin_name [verilog_expression [attribute $pin function]]]

                # one path a timing group, at the middle of its tables
                set timings [children $pin timing]
                if {![llength $timings]} {
                    error "output $pin_name of $cell has no timing arc"
                }
                foreach timing $timings {
                    set related [attribute $timing related_pin]
                    set delays {}
                    foreach table {cell_rise cell_fall} {
                        set found [children $timing $table]
                        if {[llength $found] != 1} {
                            error "the arc $related to $pin_name of $cell has no $table table"
                        }
                        lassign [middle [lindex $found 0]] value slew load
                        lappend delays [format %.3f $value]
                        lappend points [list $slew $load]
                    }
                    lappend paths "        ($related => $pin_name) = ([join $delays {, }]);"
                }
            }
            default {
                error "pin $pin_name of $cell has direction $direction, which the generator does not handle"
            }
        }
    }
    if {![llength $assigns]} {
        error "$cell has no output"
    }
    set points [lsort -unique $points]
    if {[llength $points] != 1} {
        error "the tables of $cell do not share one middle point"
    }
    lassign [lindex $points 0] slew load

    set lines [list "// $cell timed model, generated by char/verilog.tcl from $name with each delay at [format %g $slew] ns input slew and [format %g [expr {$load * 1000}]] fF; do not edit"]
    lappend lines "`timescale 1ns / 1ps" "module $cell (" [join $ports ",\n"] ");"
    foreach entry $assigns {
        lassign $entry output expression
        if {[llength $legal]} {
            lappend lines "    assign $output = [join $legal { & }] ? ($expression) : 1'bx;"
        } else {
            lappend lines "    assign $output = $expression;"
        }
    }
    lappend lines "" "    specify" {*}$paths "    endspecify" "endmodule"
    return "[join $lines \n]\n"
}

# a time of a model in ns, to the picosecond of its timescale
proc char::verilog_time {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

# the middle entry of a constraint table and its two slews, once its
# shape is checked
proc char::constraint_middle {table what} {
    set type [dict get $table type]
    foreach name {index_1 index_2 values} {
        if {![has_attribute $table $name]} {
            error "$what: $type has no $name"
        }
    }
    if {[catch {
        set clock_slews [table_values $table index_1]
        set data_slews [table_values $table index_2]
        set rows [table_values $table values]
    } message]} {
        error "$what: $message"
    }
    if {[llength $clock_slews] != 1 || [llength $data_slews] != 1} {
        error "$what: $type has an index of more than one row"
    }
    set clock_slews [lindex $clock_slews 0]
    set data_slews [lindex $data_slews 0]
    if {[llength $rows] != [llength $clock_slews]} {
        error "$what: $type has [llength $rows] rows for [llength $clock_slews] clock slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $data_slews]} {
            error "$what: $type has a row of [llength $row] values for [llength $data_slews] data slews"
        }
    }
    set i [expr {[llength $clock_slews] / 2}]
    set j [expr {[llength $data_slews] / 2}]
    return [list [lindex $rows $i $j] [lindex $clock_slews $i] [lindex $data_slews $j]]
}

# the pin and its edge of a clock expression: CLK or !CLK
proc char::clock_edge {text cell} {
    if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $text -> inverted pin]} {
        error "the clock '$text' of $cell is not a pin or an inverted pin"
    }
    return [list $pin [expr {$inverted eq "" ? "posedge" : "negedge"}]]
}

# a procedural check: the condition at one event and its message
proc char::procedural_check {checksVar event condition label} {
    upvar 1 $checksVar checks
    dict lappend checks $event [list $condition $label]
}

# Verilog model of a flip-flop or a latch
proc char::verilog_sequential {library group} {
    set name [lindex [dict get $library arguments] 0]
    set cell [lindex [dict get $group arguments] 0]

    # read the storage group
    set storages [concat [children $group ff] [children $group latch]]
    if {[llength $storages] != 1} {
        error "$cell has [llength $storages] ff and latch groups, and the generator handles one"
    }
    set storage [lindex $storages 0]
    set kind [dict get $storage type]
    lassign [dict get $storage arguments] state inverse
    if {[llength [dict get $storage arguments]] != 2} {
        error "the $kind group of $cell does not name two state variables"
    }
    if {$kind eq "ff"} {
        lassign [clock_edge [attribute $storage clocked_on] $cell] clock edge
        set stored [verilog_expression [attribute $storage next_state]]
    } else {
        # A latch is checked and timed at the edge that closes it.
        lassign [clock_edge [attribute $storage enable] $cell] clock opening
        set edge [expr {$opening eq "posedge" ? "negedge" : "posedge"}]
        set open [verilog_expression [attribute $storage enable]]
        set stored [verilog_expression [attribute $storage data_in]]
    }
    set other [expr {$edge eq "posedge" ? "negedge" : "posedge"}]
    set edge_words {posedge rising negedge falling}
    set level_words {posedge high negedge low}

    # find the clock pin and its limits
    set clock_pins [lmap pin [children $group pin] {
        if {[lindex [dict get $pin arguments] 0] ne $clock} continue
        set pin
    }]
    if {[llength $clock_pins] != 1} {
        error "the clock $clock of $cell is not one of its pins"
    }
    set clock_pin [lindex $clock_pins 0]
    set widths {}
    foreach {level attribute_name} {high min_pulse_width_high low min_pulse_width_low} {
        if {[has_attribute $clock_pin $attribute_name]} {
            set value [attribute $clock_pin $attribute_name]
            if {![string is double -strict $value] || $value < 0} {
                error "the $attribute_name of $clock in $cell is '$value', not a time"
            }
            dict set widths $level $value
        }
    }
    # the longest phases: the least of each phase, and the limit of each
    # stored value with the data at each value; in a latch's open phase the
    # data is the stored value, so that phase has no limit for the other
    set holds {}
    foreach level {low high} {
        set bit [expr {$level eq "high"}]
        set open_phase [expr {$kind eq "latch" && $bit == ($opening eq "posedge")}]
        set names [list least ep_max_clock_$level "the longest $clock $level phase for which the cell holds its state"]
        foreach value {0 1} {
            foreach data {0 1} {
                set attribute_name ep_max_clock_${level}_stored_${value}_data_$data
                if {$open_phase && $data != $value} {
                    if {[has_attribute $clock_pin $attribute_name]} {
                        error "the clock pin $clock of $cell has $attribute_name, but while the latch is open its data is its stored value"
                    }
                    continue
                }
                lappend names [list $value $data] $attribute_name \
                    "the longest $clock $level phase for which the cell holds a stored $value with the data at $data"
            }
        }
        foreach {key attribute_name what} $names {
            if {![has_attribute $clock_pin $attribute_name]} {
                error "the clock pin $clock of $cell has no $attribute_name, $what"
            }
            set value [attribute $clock_pin $attribute_name]
            if {![string is double -strict $value] || $value <= 0} {
                error "the $attribute_name of $clock in $cell is '$value', not a time"
            }
            dict set holds $level $key $value
        }
        set limits [dict values [dict remove [dict get $holds $level] least]]
        if {[dict get $holds $level least] != [tcl::mathfunc::min {*}$limits]} {
            error "the ep_max_clock_$level of $clock in $cell is [dict get $holds $level least], not the least of its ep_max_clock_${level}_stored_* limits"
        }
    }

    # read the pins
    set ports {}
    set assigns {}
    set paths {}
    set points {}
    set limits {}
    set constraint_points {}
    set window {}
    set clamped 0
    set procedural {}
    set stamps {}
    foreach pin [children $group pin] {
        set pin_name [lindex [dict get $pin arguments] 0]
        set direction [attribute $pin direction]
        switch -- $direction {
            input {
                lappend ports "    input  $pin_name"
                if {$pin_name eq $clock} continue

                # gather the checks of a data pin by clock and data edge
                set checks {}
                foreach timing [children $pin timing] {
                    set type [attribute $timing timing_type]
                    set what "the $type check of $pin_name in $cell"
                    if {![regexp {^(setup|hold)_(rising|falling)$} $type -> check clock_word]} {
                        error "pin $pin_name of $cell has a $type check, which the generator does not handle"
                    }
                    set related [attribute $timing related_pin]
                    if {$related ne $clock} {
                        error "$what is related to $related, not to the clock $clock"
                    }
                    set clock_edge [expr {$clock_word eq "rising" ? "posedge" : "negedge"}]
                    set tables 0
                    foreach {table data_edge} {rise_constraint posedge fall_constraint negedge} {
                        set found [children $timing $table]
                        if {[llength $found] > 1} {
                            error "$what has [llength $found] $table tables"
                        }
                        if {![llength $found]} continue
                        lassign [constraint_middle [lindex $found 0] $what] value clock_slew data_slew
                        lappend constraint_points [list $clock_slew $data_slew]
                        set key [list $data_edge $clock_edge]
                        if {[dict exists $checks $key $check]} {
                            error "pin $pin_name of $cell has two $type checks for $pin_name [dict get $edge_words $data_edge]"
                        }
                        dict set checks $key $check $value
                        incr tables
                    }
                    if {!$tables} {
                        error "$what has no rise_constraint or fall_constraint table"
                    }
                    if {$kind eq "ff" && $clock_edge ne $edge && $pin_name ni $window} {
                        lappend window $pin_name
                    }
                }

                # demand a setup and a hold for each data edge
                foreach data_edge {posedge negedge} {
                    foreach check {setup hold} {
                        set found 0
                        foreach clock_edge [list $edge $other] {
                            if {[dict exists $checks [list $data_edge $clock_edge] $check]} {
                                set found 1
                            }
                        }
                        if {!$found} {
                            error "pin $pin_name of $cell has no $check check for $pin_name [dict get $edge_words $data_edge]"
                        }
                    }
                }

                # write each pair of limits as one check, or a lone one alone
                foreach data_edge {posedge negedge} {
                    foreach clock_edge [list $edge $other] {
                        set key [list $data_edge $clock_edge]
                        if {![dict exists $checks $key]} continue
                        set reference "$clock_edge $clock"
                        set event "$data_edge $pin_name"
                        set clock_stamp ${clock}_[dict get {posedge rise negedge fall} $clock_edge]_at
                        set data_stamp ${pin_name}_[dict get {posedge rise negedge fall} $data_edge]_at
                        set setup [expr {[dict exists $checks $key setup] ? [dict get $checks $key setup] : ""}]
                        set hold [expr {[dict exists $checks $key hold] ? [dict get $checks $key hold] : ""}]
                        if {$setup ne "" && $hold ne ""} {
                            set call "\$setuphold($reference, $event"
                            lappend limits "        $call, [verilog_time $setup], [verilog_time $hold], notifier);"

                            # The window runs from the setup before the clock edge to the
                            # hold after it, and either end may lie on the other side.
                            if {$setup > 0} {
                                set condition "\$realtime - $data_stamp < [verilog_time $setup]"
                                if {$hold < 0} {
                                    append condition " && \$realtime - $data_stamp > [verilog_time [expr {-$hold}]]"
                                }
                                procedural_check procedural $reference $condition "$call)"
                                lappend stamps $data_stamp
                            }
                            if {$hold > 0} {
                                set condition "\$realtime - $clock_stamp < [verilog_time $hold]"
                                if {$setup < 0} {
                                    append condition " && \$realtime - $clock_stamp > [verilog_time [expr {-$setup}]]"
                                }
                                procedural_check procedural $event $condition "$call)"
                                lappend stamps $clock_stamp
                            }
                        } elseif {$setup ne ""} {
                            # A lone negative limit opens no window, so it is written as 0,
                            # which is legal where the negative value is not.
                            set clamped [expr {$clamped || $setup < 0}]
                            set call "\$setup($event, $reference"
                            set setup [expr {max($setup, 0.0)}]
                            lappend limits "        $call, [verilog_time $setup], notifier);"
                            if {$setup > 0} {
                                procedural_check procedural $reference "\$realtime - $data_stamp < [verilog_time $setup]" "$call)"
                                lappend stamps $data_stamp
                            }
                        } else {
                            set clamped [expr {$clamped || $hold < 0}]
                            set call "\$hold($reference, $event"
                            set hold [expr {max($hold, 0.0)}]
                            lappend limits "        $call, [verilog_time $hold], notifier);"
                            if {$hold > 0} {
                                procedural_check procedural $event "\$realtime - $clock_stamp < [verilog_time $hold]" "$call)"
                                lappend stamps $clock_stamp
                            }
                        }
                    }
                }
            }
            output {
                lappend ports "    output $pin_name"
                set function [attribute $pin function]
                lappend assigns [list $pin_name [verilog_expression $function]]
                set polarity [expr {$function eq $state ? "+:" : $function eq $inverse ? "-:" : ":"}]

                # one path a timing group, at the middle of its tables
                set timings [children $pin timing]
                if {![llength $timings]} {
                    error "output $pin_name of $cell has no timing arc"
                }
                foreach timing $timings {
                    set related [attribute $timing related_pin]
                    set type [expr {[has_attribute $timing timing_type] ? [attribute $timing timing_type] : "combinational"}]
                    set delays {}
                    foreach table {cell_rise cell_fall} {
                        set found [children $timing $table]
                        if {[llength $found] != 1} {
                            error "the arc $related to $pin_name of $cell has no $table table"
                        }
                        lassign [middle [lindex $found 0]] value slew load
                        lappend delays [format %.3f $value]
                        lappend points [list $slew $load]
                    }
                    switch -- $type {
                        combinational {
                            lappend paths "        ($related => $pin_name) = ([join $delays {, }]);"
                        }
                        rising_edge - falling_edge {
                            if {$related ne $clock} {
                                error "the $type arc of $pin_name in $cell starts at $related, not at the clock $clock"
                            }
                            set path_edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                            lappend paths "        ($path_edge $related => ($pin_name $polarity $stored)) = ([join $delays {, }]);"
                        }
                        default {
                            error "the arc $related to $pin_name of $cell has timing_type $type, which the generator does not handle"
                        }
                    }
                }
            }
            default {
                error "pin $pin_name of $cell has direction $direction, which the generator does not handle"
            }
        }
    }
    if {![llength $assigns]} {
        error "$cell has no output"
    }
    set points [lsort -unique $points]
    if {[llength $points] != 1} {
        error "the tables of $cell do not share one middle point"
    }
    lassign [lindex $points 0] slew load
    set constraint_points [lsort -unique $constraint_points]
    if {[llength $constraint_points] != 1} {
        error "the constraint tables of $cell do not share one middle point"
    }
    lassign [lindex $constraint_points 0] clock_slew data_slew

    # check the pulse widths
    foreach {level width_edge end_edge} {high posedge negedge low negedge posedge} {
        if {![dict exists $widths $level]} continue
        set width [verilog_time [dict get $widths $level]]
        set call "\$width($width_edge $clock"
        lappend limits "        $call, $width, 0, notifier);"
        set stamp ${clock}_[dict get {posedge rise negedge fall} $width_edge]_at
        procedural_check procedural "$end_edge $clock" "\$realtime - $stamp < $width" "$call)"
        lappend stamps $stamp
    }

    # keep internal names apart from the pins
    set pin_names [lmap pin [children $group pin] {lindex [dict get $pin arguments] 0}]
    foreach internal [list $state $inverse notifier dynamic_hold hold_phase hold_over {*}$stamps] {
        if {$internal in $pin_names} {
            error "pin $internal of $cell has the name of a variable of the model"
        }
    }

    # header and ports
    set lines [list "// $cell timed model, generated by char/verilog.tcl from $name with each delay at [format %g $slew] ns input slew and [format %g [expr {$load * 1000}]] fF, and each setup and hold at [format %g $clock_slew] ns $clock slew and [format %g $data_slew] ns data slew; do not edit"]
    lappend lines "`timescale 1ns / 1ps" "module $cell (" [join $ports ",\n"] ");"
    lappend lines "    reg $state;" "    wire $inverse = ~$state;" "    reg notifier;" ""

    # storage
    if {$kind eq "ff"} {
        lappend lines "    // capture on the [dict get $edge_words $edge] edge of $clock" \
            "    always @($edge $clock) $state <= $stored;"
    } else {
        lappend lines "    // pass the data while the latch is open" \
            "    always @* if ($open) $state <= $stored;"
    }

    # violations
    lappend lines "" "    // lose the state on a timing violation" \
        "    // The X waits for #0 so that it lands after a capture in the same time step." \
        "    always @(notifier) #0 $state <= 1'bx;"
    if {[llength $window]} {
        set level [dict get $level_words $edge]
        lappend lines "" "    // lose the state when [join $window { or }] moves while $clock is $level" \
            "    always @([join $window { or }]) if ($clock === 1'b[expr {$edge eq "posedge"}]) $state <= 1'bx;"
    }

    # dynamic hold: a stored value is lost once its phase has outlasted the
    # limit of that value with the data where it is now. A timer marks in
    # hold_over, at bit 2 * value + data, each limit that the phase has
    # outlasted; it runs one wait at a time, in steps of at most 10 ns, and
    # a CLK edge ends it and clears the marks, so that a phase leaves no
    # long wait in the simulator's queue.
    set hold_step 10000
    set data [expr {[regexp {^\w+$} $stored] ? $stored : "($stored)"}]
    lappend lines "" "    // lose a stored value when a $clock phase outlasts the dynamic hold of" \
        "    // that value with the data where it is; hold_over marks, at bit" \
        "    // 2 * value + data, each hold that the phase has outlasted, timed in" \
        "    // steps of at most [format %g [expr {$hold_step / 1000.0}]] ns, and the next $clock edge clears it" \
        "    reg \[3:0\] hold_over;" \
        "    always begin : dynamic_hold" \
        "        hold_over = 4'b0000;" \
        "        fork : hold_phase" \
        "            @($clock) disable hold_phase;"
    set branch "            if"
    foreach level {low high} {
        set bit [expr {$level eq "high"}]
        set open_phase [expr {$kind eq "latch" && $bit == ($opening eq "posedge")}]
        lappend lines "$branch ($clock === 1'b$bit) begin"
        if {$open_phase} {
            lappend lines "                // while the latch is open its stored value is its data"
        }

        # group the limits by their time, shortest first
        set times {}
        dict for {key limit} [dict remove [dict get $holds $level] least] {
            set picoseconds [expr {round($limit * 1000.0)}]
            dict lappend times $picoseconds $key
        }
        set waited 0
        foreach picoseconds [lsort -integer [dict keys $times]] {
            set mask 0
            set words {}
            foreach key [lsort [dict get $times $picoseconds]] {
                lassign $key value data_value
                set mask [expr {$mask | (1 << (2 * $value + $data_value))}]
                lappend words "a stored $value with the data at $data_value"
            }
            lappend lines "                // [join $words {, }] after [verilog_time [expr {$picoseconds / 1000.0}]] ns"

            # wait in steps of at most the longest step, so that a phase
            # that ends leaves at most one short wait behind
            set wait ""
            set rest [expr {$picoseconds - $waited}]
            if {$rest > 0} {
                set steps [expr {($rest - 1) / $hold_step}]
                if {$steps > 0} {
                    lappend lines "                repeat ($steps) #([verilog_time [expr {$hold_step / 1000.0}]]);"
                }
                set wait "#([verilog_time [expr {($rest - $steps * $hold_step) / 1000.0}]]) "
            }
            lappend lines "                ${wait}hold_over = hold_over | 4'b[format %04b $mask];"
            set waited $picoseconds
        }
        set branch "            end else if"
    }
    lappend lines "            end" "        join" "    end" "" \
        "    // lose the stored value once its hold with the data where it is has run out" \
        "    always @* if ($state === 1'b0 && hold_over\[$data === 1'b0 ? 0 : 1\] ||" \
        "        $state === 1'b1 && hold_over\[$data === 1'b1 ? 3 : 2\]) $state <= 1'bx;" ""

    # outputs
    foreach entry $assigns {
        lassign $entry output expression
        lappend lines "    assign $output = $expression;"
    }

    # procedural checks
    set stamps [lsort -unique $stamps]
    lappend lines "" "`ifdef EP_WEAVE_TIMING_CHECKS" \
        "    // repeat the checks in procedural code, because iverilog skips those of the specify block"
    if {[llength $stamps]} {
        lappend lines "    realtime [join [lmap stamp $stamps {string cat $stamp " = -1.0e9"}] {, }];"
    }
    foreach pin [concat [list $clock] [lsearch -all -inline -not -exact $pin_names $clock]] {
        foreach event_edge {posedge negedge} {
            set event "$event_edge $pin"
            set stamp ${pin}_[dict get {posedge rise negedge fall} $event_edge]_at
            if {![dict exists $procedural $event] && $stamp ni $stamps} continue
            lappend lines "    always @($event) begin"
            if {[dict exists $procedural $event]} {
                foreach entry [dict get $procedural $event] {
                    lassign $entry condition label
                    lappend lines "        if ($condition) begin" \
                        "            \$display(\"%m: $label violated at %t\", \$realtime);" \
                        "            notifier = (notifier === 1'b0);" \
                        "        end"
                }
            }
            if {$stamp in $stamps} {
                lappend lines "        $stamp = \$realtime;"
            }
            lappend lines "    end"
        }
    }
    lappend lines "`endif"

    # specify block
    lappend lines "" "    specify" {*}$paths
    if {$clamped} {
        lappend lines "        // a lone negative limit opens no window and is written as 0"
    }
    lappend lines {*}$limits "    endspecify" "endmodule"
    return "[join $lines \n]\n"
}

# write the model of one cell from a Liberty file
proc char::verilog_main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh char/verilog.tcl LIB_FILE CELL VERILOG_FILE"
        exit 2
    }
    lassign $arguments path cell target
    if {[catch {
        verilog [read_liberty [slurp $path "the Liberty file"]] $cell
    } model]} {
        puts stderr "verilog: error: $path: $model"
        exit 1
    }
    spill $target $model
    puts "verilog: $cell written to $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::verilog_main $argv
}
