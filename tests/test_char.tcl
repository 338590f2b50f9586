# characteriser tests

source [file join [file dirname [info script]] harness.tcl]
foreach part {setup logic deck results liberty libread verilog levels} {
    source [file join $::harness_root char $part.tcl]
}

set cases [file join $::harness_root tests cases char]
set scratch [file join $::harness_root build tests char]
file mkdir $scratch

# text of a file
proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# 5 x 5 table of made-up values that grow with slew and load
proc sample_table {base} {
    set rows {}
    for {set i 0} {$i < 5} {incr i} {
        set row {}
        for {set j 0} {$j < 5} {incr j} {
            lappend row [format %.4g [expr {$base + 0.1 * $i + 0.01 * $j}]]
        }
        lappend rows $row
    }
    return $rows
}

# child group of one type by position, or an empty group
proc child {group type index} {
    set found [lindex [char::children $group $type] $index]
    if {$found eq ""} {
        return [dict create type $type arguments {} attributes {} groups {}]
    }
    return $found
}

# value of a generated Verilog expression for a dict of input values
# Tcl's bitwise operators bind as Verilog's do (~, then &, ^, |), so the
# text is evaluated as it stands once names and constants are numbers.
proc verilog_value {expression values} {
    set text [string map {1'b0 0 1'b1 1} $expression]
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $text {[dict get $values &]} text
    return [expr "([subst -nobackslashes -novariables $text]) & 1"]
}

puts "cells, libraries and corners"
test_error char_cell_unknown {char::cell nokit_cell} "cell nokit_cell is not in the characterisation table*"
test_error char_jobs_unknown {char::jobs nokit_cell} "cell nokit_cell is not in the characterisation table*"
test_error char_deck_unknown {char::deck nokit_cell tt {}} "cell nokit_cell is not in the characterisation table*"
test_error char_pins_unknown {char::pins nokit_cell} "cannot read the extracted netlist of nokit_cell, *nokit_cell.spice"
test_error char_library_unknown {char::library nokit} "library nokit is not in the characterisation table"
test char_library_cells {char::library_cells ep_weave_gdi} {ep_gdi_and2 ep_gdi_mux2a ep_gdi_mux2}
test_error char_corner_unknown {char::corner nokit} "unknown corner 'nokit'*"
test_error char_deck_unknown_corner {char::deck ep_gdi_and2 nokit {}} "unknown corner 'nokit'*"
test char_corner_tt {dict get [char::corner tt] vdd} 3.3
test char_corner_tt_temp {dict get [char::corner tt] temp} 25
test char_corner_ff {lmap key {process vdd temp} {dict get [char::corner ff] $key}} {ff 3.6 -40}

puts "corner files"
test char_read_corners {lmap entry [char::read_corners [file join $cases corners.toml]] {dict get $entry name}} {hot cold}
test char_read_corners_comment {dict get [lindex [char::read_corners [file join $cases corners.toml]] 0] temp} 100
test char_read_corners_hash_in_string {dict get [lindex [char::read_corners [file join $cases corners.toml]] 0] note} "run # 2"
test_error char_read_corners_garbled {char::read_corners [file join $cases garbled.toml]} "*garbled.toml:5: cannot read 'Vdd: 3.3'"
test_error char_read_corners_missing {char::read_corners [file join $cases nowhere.toml]} "cannot read the corner file *nowhere.toml"

puts "pins from netlists"
set netlist [file join $cases mux2a.spice]
test char_ports {char::ports ep_gdi_mux2a $netlist} "A0 A1 S S_N Y VDD VSS"
test_error char_ports_other_cell {char::ports ep_gdi_and2 $netlist} "*mux2a.spice holds subcircuit ep_gdi_mux2a, not ep_gdi_and2"
test_error char_ports_missing {char::ports ep_gdi_and2 [file join $cases nowhere.spice]} "cannot read the extracted netlist of ep_gdi_and2, *nowhere.spice"
test char_directions {char::directions ep_gdi_mux2a $netlist} {A0 I A1 I S I S_N I Y O VDD P VSS G}
test_error char_directions_garbled {char::directions ep_test_buf [file join $cases bad_direction.spice]} "*cannot read the pin direction 'Y:Q'"
test char_grid {char::grid ep_gdi_mux2a} {{0.02 0.05 0.1 0.4 1.2} {0.001 0.0025 0.005 0.01 0.02}}
test char_ramp {format %.6f [char::ramp 0.1 {45 60}]} 0.666667

puts "functions, states and arcs"
set mux "(S & A1) | (!S & A0)"
set mux_inputs {A0 A1 S S_N}
test char_states_plain {llength [char::states {A0 A1 S S_N} {}]} 16
test char_states_mux {llength [char::states $mux_inputs {S_N S}]} 8
test char_states_mux_distinct {llength [lsort -unique [lmap state [char::states $mux_inputs {S_N S}] {char::condition $state}]]} 8
test char_states_mux_complement {
    llength [lmap state [char::states $mux_inputs {S_N S}] {
        if {[dict get $state S_N] == ![dict get $state S]} continue
        set state
    }]
} 0
test_error char_states_bad_complement {char::states {A B} {S_N S}} "the complement pair S_N and S names a pin that is not an input"
test char_condition_order {char::condition {S 1 A1 0 S_N 0 A0 1}} "A0&!A1&S&!S_N"
test char_condition_other_order {char::condition {A0 1 S_N 0 A1 0 S 1}} "A0&!A1&S&!S_N"
test char_condition_dictionary {char::condition {A10 1 A2 0}} "!A2&A10"
test char_condition_empty {char::condition {}} ""
test char_evaluate_xor_before_and {char::evaluate "A & B ^ C" {A 0 B 0 C 1}} 0
test char_arcs_and2 {
    lmap arc [char::arcs "A & B" {A B} {}] {list [dict get $arc pin] [dict get $arc sense] [dict get $arc sides]}
} {{A positive_unate {{{B 1} rise}}} {B positive_unate {{{A 1} rise}}}}
test char_arcs_nand2 {lmap arc [char::arcs "!(A & B)" {A B} {}] {dict get $arc sense}} {negative_unate negative_unate}
test char_arcs_mux_pins {lmap arc [char::arcs $mux $mux_inputs {S_N S}] {dict get $arc pin}} {A0 A1 S}
test char_arcs_mux_select {
    set arc [lindex [char::arcs $mux $mux_inputs {S_N S}] 2]
    list [dict get $arc sense] [dict get $arc sides]
} {non_unate {{{A0 0 A1 1} rise} {{A0 1 A1 0} fall}}}
test char_arcs_mux_data {
    set arc [lindex [char::arcs $mux $mux_inputs {S_N S}] 1]
    list [dict get $arc sense] [dict get $arc sides]
} {positive_unate {{{A0 0 S 1} rise} {{A0 1 S 1} rise}}}
test_error char_arcs_not_input {char::arcs "A & C" {A B} {}} "the function 'A & C' reads C, which is not an input"
test_error char_arcs_garbled {char::arcs "A & # B" {A B} {}} "cannot read the function 'A & # B' at '# B'"
test_error char_arcs_unbalanced {char::arcs "(A & B" {A B} {}} "cannot evaluate the function '(A & B'"

puts "reading ngspice output"
set job [dict create kind arc pin A output Y sense positive_unate side {B 1} edge rise out_edge rise \
    from {A 0 B 1} to {A 1 B 1} slew 0.1 load 0.01 least 0.001 i 2 j 3]
set arc_words "ep_gdi_and2 at tt, arc A to Y (A rise, B) at slew 0.1 ns and load 10 fF"
set good "d3                  =  6.935673e-10 targ=  8.435673e-10 trig=  1.500000e-10"
test char_describe {char::describe ep_gdi_and2 tt $job} $arc_words
test char_describe_no_side {char::describe ep_gdi_and2 tt [dict replace $job side {}]} \
    "ep_gdi_and2 at tt, arc A to Y (A rise, no side pin) at slew 0.1 ns and load 10 fF"
test char_read_output {dict get [char::read_output $good] values d3} 6.935673e-10
test char_read_output_print {dict get [char::read_output "l12 = -1.250000e-09"] values l12} -1.250000e-09
test char_value {char::value [char::read_output $good] D3 ep_gdi_and2 tt $job} 6.935673e-10
test_error char_read_output_garbled {char::read_output "d3 = 1.2e-1O"} "cannot read the value of d3 in 'd3 = 1.2e-1O'"
test_error char_read_output_twice {char::read_output "$good\nd3 = 7e-10"} "d3 is printed twice with different values"
test_error char_value_failed {
    char::value [char::read_output " meas tran d3 trig v(a) val=1.65 rise=1 targ v(y) val=1.65 rise=1 failed!"] d3 ep_gdi_and2 tt $job
} "$arc_words: measurement d3 failed (the waveform never crossed its threshold)"
test_error char_value_missing {char::value [char::read_output $good] d4 ep_gdi_and2 tt $job} \
    "$arc_words: measurement d4 is missing from the ngspice output"

puts "a measurement that never crosses (never_crosses.sp through ngspice)"
set folder [file join $scratch ngspice]
file mkdir $folder
set log [file join $folder never_crosses.log]
set current [pwd]
cd $folder
set status [catch {exec ngspice -b [file join $cases never_crosses.sp] >& $log} message]
cd $current
test char_ngspice_runs {list $status $message} {0 {}}
set measured [char::read_output [expr {[file readable $log] ? [slurp $log] : ""}]]
# the RC step reaches half its swing RC ln 2 after the input's midpoint
test char_ngspice_reached {
    set delay [char::value $measured d0 ep_gdi_and2 tt $job]
    expr {abs($delay - 1e3 * 1e-12 * log(2)) < 0.01 * 1e-9}
} 1
test_error char_ngspice_never_crosses {char::value $measured d1 ep_gdi_and2 tt $job} \
    "$arc_words: measurement d1 failed*"

puts "worst side state"
set first {{1 5} {3 2}}
set second {{2 4} {1 6}}
test char_worst {char::worst [list $first $second]} {{2 5} {3 6}}
test char_worst_reversed {char::worst [list $second $first]} {{2 5} {3 6}}
test char_worst_one {char::worst [list $first]} $first
test_error char_worst_rows {char::worst [list $first {{1 2}}]} "tables of unequal shape"
test_error char_worst_columns {char::worst [list $first {{1 2 3} {4 5 6}}]} "tables of unequal shape"
test_error char_worst_ragged {char::worst [list $first {{1 2} {3}}]} "tables of unequal shape"
test_error char_worst_ragged_reversed {char::worst [list {{1 2} {3}} $first]} "tables of unequal shape"
test_error char_worst_none {char::worst {}} "no table to pick the worst from"

puts "transition energy"
# all: 2.0 pJ drawn, 0.1 pJ leakage, less half C V^2 of 10 fF load and
# inputs of 2 and 1 fF at 3.3 V: 0.5 * 13 fF * 10.89 V^2 = 70.785 fJ
test char_energy_all {format %.6e [char::internal_energy all 2.0e-12 0.1e-12 3.3 10e-15 rise {2e-15 1e-15}]} 1.829215e-12
test char_energy_all_fall {format %.6e [char::internal_energy all 2.0e-12 0.1e-12 3.3 10e-15 fall {2e-15 1e-15}]} 1.829215e-12
# supplies: 10 fF * 10.89 V^2 = 108.9 fJ on a rise, nothing on a fall
test char_energy_supplies_rise {format %.6e [char::internal_energy supplies 2.0e-12 0.1e-12 3.3 10e-15 rise {2e-15 1e-15}]} 1.791100e-12
test char_energy_supplies_fall {format %.6e [char::internal_energy supplies 2.0e-12 0.1e-12 3.3 10e-15 fall {2e-15 1e-15}]} 1.900000e-12
test_error char_energy_unknown {char::internal_energy inputs 2.0e-12 0.1e-12 3.3 10e-15 rise {}} "unknown energy mode 'inputs'"

puts "constraints rounded toward the passing side"
test char_rounded_up_past {char::rounded_up 0.4973958 3} 0.498
test char_rounded_up_round {char::rounded_up 0.497 3} 0.497
test char_rounded_up_just_past {char::rounded_up 0.49700001 3} 0.498
test char_rounded_up_negative {char::rounded_up -0.03714 4} -0.0371
test_error char_rounded_up_garbled {char::rounded_up 0.49x 3} "'0.49x' is not a number"

puts "Liberty writer"
set slews [dict get [char::library ep_weave_gdi] slews]
set loads [lmap share $char::load_shares {expr {$share * 0.02}}]
set arcs {}
foreach pin {A B} base {0.06 0.07} {
    lappend arcs [dict create output Y pin $pin sense positive_unate slews $slews loads $loads \
        cell_rise [sample_table $base] rise_transition [sample_table 0.08] \
        cell_fall [sample_table [expr {$base + 0.04}]] fall_transition [sample_table 0.09] \
        rise_power [sample_table 0.002] fall_power [sample_table 0.001]]
}
set results [dict create cell ep_test_and2 corner tt library ep_weave_gdi vdd 3.3 temp 25 process tt \
    ports {A B Y VDD VSS} inputs {A B} outputs Y power VDD ground VSS \
    functions {Y "A & B"} rated 0.02 complements {} \
    capacitance {A {capacitance 0.0032 state B edge {A rise}} B {capacitance 0.0039 state A edge {B fall}}} \
    leakage {!A&!B 0.019 !A&B 0.030 A&!B 0.022 A&B 0.031} cell_leakage 0.0255 \
    arcs $arcs levels {}]
set target [file join $scratch ep_weave_gdi__tt.lib]
test char_liberty_write {
    set fd [open $target w]
    puts -nonewline $fd [char::liberty ep_weave_gdi tt [list $results] $cases]
    close $fd
    file exists $target
} 1
set library [dict create type none arguments {} attributes {} groups {}]
test char_liberty_read_back {
    set library [char::read_liberty [slurp $target]]
    lmap cell [char::children $library cell] {dict get $cell arguments}
} ep_test_and2
set cell [child $library cell 0]
set output [child $cell pin 2]
test char_liberty_timings {
    lmap timing [char::children $output timing] {char::attribute $timing related_pin}
} {A B}
test char_liberty_table_shape {
    set table [child [child $output timing 0] cell_rise 0]
    set rows [char::table_values $table values]
    list [llength $rows] [lsort -unique [lmap row $rows {llength $row}]] \
        [llength [lindex [char::table_values $table index_1] 0]] [llength [lindex [char::table_values $table index_2] 0]]
} {5 5 5 5}
test char_liberty_middle_value {
    set table [child [child $output timing 1] cell_fall 0]
    lindex [char::table_values $table values] 2 2
} [lindex [sample_table 0.11] 2 2]
test char_liberty_time_unit {char::attribute $library time_unit} 1ns
test char_liberty_load_unit {char::attribute $library capacitive_load_unit} {1 pf}
test char_liberty_leakage_unit {char::attribute $library leakage_power_unit} 1nW
test char_liberty_slew_thresholds {
    lmap name {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        char::attribute $library $name
    }
} {45 45 60 60}
test char_liberty_delay_thresholds {
    lmap name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        char::attribute $library $name
    }
} {50 50 50 50}
# SIZE 1.380 BY 6.800 in ep_test_and2.lef
test char_liberty_area {char::attribute $cell area} 9.384
test char_lef_size {char::lef_size [file join $cases ep_test_and2.lef]} {1.380 6.800}
test_error char_lef_no_size {char::lef_size [file join $cases no_size.lef]} "*no_size.lef has no SIZE line"
test_error char_cell_group_no_size {char::cell_group $results [file join $cases no_size.lef]} "*no_size.lef has no SIZE line"
test_error char_table_row_length {
    char::table cell_rise delay_template $slews $loads [lreplace [sample_table 0.06] 3 3 {0.1 0.2 0.3 0.4}] 16
} "table cell_rise has a row of 4 values for 5 loads"
test_error char_table_rows {char::table cell_rise delay_template $slews $loads [lrange [sample_table 0.06] 0 3] 16} \
    "table cell_rise has 4 rows for 5 slews"
test_error char_liberty_other_library {char::liberty ep_weave tt [list $results] $cases} \
    "ep_test_and2 belongs to library ep_weave_gdi, not ep_weave"
test_error char_liberty_no_cell {char::liberty ep_weave_gdi tt {} $cases} "library ep_weave_gdi at tt has no cell"
test char_number_negative_zero {char::number -0.0} 0

puts "Liberty reader"
test_error char_read_liberty_unclosed {
    char::read_liberty "library (x) \{\n    time_unit : \"1ns\";\n    cell (a) \{\n        area : 1;\n    \}\n"
} "line *"
test_error char_read_liberty_semicolon {
    char::read_liberty "library (x) \{\n    time_unit : \"1ns\"\n    voltage_unit : \"1V\";\n\}\n"
} "line *: attribute time_unit does not end with ';'"
test_error char_read_liberty_string {
    char::read_liberty "library (x) \{\n    time_unit : \"1ns;\n\}\n"
} "line 2: a string is not closed"
test_error char_read_liberty_not_library {char::read_liberty "cell (x) \{\n\}\n"} "the text does not start with a library group"
test char_read_liberty_committed {
    set committed [char::read_liberty [slurp [file join $::harness_root lib ep_weave_gdi__tt.lib]]]
    lmap group [char::children $committed cell] {dict get $group arguments}
} {ep_gdi_and2 ep_gdi_mux2a ep_gdi_mux2}

puts "Verilog generator"
set fixture [char::read_liberty [slurp [file join $cases cells.lib]]]
set model [split [char::verilog $fixture ep_test_nand2] \n]
test char_verilog_header {lindex $model 0} \
    "// ep_test_nand2 timed model, generated by char/verilog.tcl from ep_test with each delay at 0.1 ns input slew and 5 fF; do not edit"
test char_verilog_module {lsearch -exact -inline $model "module ep_test_nand2 ("} "module ep_test_nand2 ("
test char_verilog_ports {lsearch -all -inline -regexp $model {^    (input|output) }} {{    input  A,} {    input  B,} {    output Y}}
test char_verilog_assign {lsearch -all -inline $model "*assign*"} {{    assign Y = ~(A & B);}}
# middle entries of the fixture: A 0.1234 and 0.0876, B 0.1312 and 0.0944
test char_verilog_paths {lsearch -all -inline $model "*=>*"} {{        (A => Y) = (0.123, 0.088);} {        (B => Y) = (0.131, 0.094);}}
test char_verilog_complement {lsearch -all -inline [split [char::verilog $fixture ep_test_mux2] \n] "*assign*"} \
    {{    assign Y = (S ^ S_N) ? ((S & A1) | (~S & A0)) : 1'bx;}}
test_error char_verilog_no_timing {char::verilog $fixture ep_test_two_outputs} "output Z of ep_test_two_outputs has no timing arc"
test_error char_verilog_no_cell_fall {char::verilog $fixture ep_test_no_fall} "the arc A to Y of ep_test_no_fall has no cell_fall table"
test_error char_verilog_unknown_cell {char::verilog $fixture nokit_cell} "* has no cell nokit_cell"
test char_verilog_mux_values {
    set expression [char::verilog_expression $mux]
    set wrong {}
    foreach values [char::assignments {A0 A1 S}] {
        if {[verilog_value $expression $values] != [char::evaluate $mux $values]} {
            lappend wrong [char::condition $values]
        }
    }
    set wrong
} {}
# Liberty applies XOR before AND, Verilog AND before XOR
test char_verilog_xor_precedence {
    set function "A & B ^ C"
    set expression [char::verilog_expression $function]
    set wrong {}
    foreach values [char::assignments {A B C}] {
        if {[verilog_value $expression $values] != [char::evaluate $function $values]} {
            lappend wrong [char::condition $values]
        }
    }
    set wrong
} {}
test char_verilog_committed {
    set committed [char::read_liberty [slurp [file join $::harness_root lib ep_weave_gdi__tt.lib]]]
    set stale {}
    foreach name [char::library_cells ep_weave_gdi] {
        if {[char::verilog $committed $name] ne [slurp [file join $::harness_root verilog $name.v]]} {
            lappend stale $name
        }
    }
    set stale
} {}

puts "reach of the GDI outputs into the tables of their loads"
# reach_gdi.lib: the greatest transition at a cell's rated load is 2.0 ns
# (gdi_a fall, 45 to 60 %); gdi_b reaches 4.0 ns only past its rated load
set gdi [char::read_liberty [slurp [file join $cases reach_gdi.lib]]]
set seq [char::read_liberty [slurp [file join $cases reach_seq.lib]]]
test char_reach_converted {
    lassign [char::converted_reach $gdi {20 80}] slew cell pin related edge
    list [format %.3f $slew] $cell $pin $related $edge
} {8.000 gdi_a Y A fall}
test char_reach_same_thresholds {format %.3f [lindex [char::converted_reach $gdi {45 60}] 0]} 2.000
test char_reach_rated_column {
    lassign [char::converted_reach [char::read_liberty [string map {"max_capacitance : 0.01;" "max_capacitance : 0.02;"} [slurp [file join $cases reach_gdi.lib]]]] {20 80}] slew cell
    list [format %.3f $slew] $cell
} {16.000 gdi_b}

# the greatest of two cells in either order
proc swapped_cells {text} {
    set first [string first "    cell (gdi_a)" $text]
    set second [string first "    cell (gdi_b)" $text]
    set end [string last "\n\}" $text]
    return "[string range $text 0 [expr {$first - 1}]][string range $text $second [expr {$end - 1}]]\n[string range $text $first [expr {$second - 1}]]\}\n"
}
test char_reach_order {
    lassign [char::converted_reach [char::read_liberty [swapped_cells [slurp [file join $cases reach_gdi.lib]]]] {20 80}] slew cell
    list [format %.3f $slew] $cell
} {8.000 gdi_a}
test char_reach_pin {char::pin_reach $seq flop D} {8.5 {rise_constraint of D from CLK}}
test char_reach_pin_arc {char::pin_reach [char::read_liberty [string map {"index_1 (\"0.05, 9.0\")" "index_1 (\"0.05, 8.0\")"} [slurp [file join $cases reach_seq.lib]]]] flop D} \
    {8.0 {cell_rise of Q from D}}
test char_reach_check {format %.3f [char::check_reach $seq $gdi {{flop D}}]} 8.000

# a transition just past what the index holds, and an index just short
test_error char_reach_past {
    char::check_reach $seq [char::read_liberty [string map {"0.2, 0.6, 2.0" "0.2, 0.6, 2.126"} [slurp [file join $cases reach_gdi.lib]]]] {{flop D}}
} "flop D: the rise_constraint of D from CLK ends at 8.5 ns, short of 8.504 ns, the fall transition of gdi_a Y from A at its rated load"
test char_reach_just_inside {
    format %.3f [char::check_reach $seq [char::read_liberty [string map {"0.2, 0.6, 2.0" "0.2, 0.6, 2.124"} [slurp [file join $cases reach_gdi.lib]]]] {{flop D}}]
} 8.496
test_error char_reach_no_rated_load {
    char::converted_reach [char::read_liberty [string map {"max_capacitance : 0.02;" "max_capacitance : 0.03;"} [slurp [file join $cases reach_gdi.lib]]]] {20 80}
} "gdi_a Y: the rise_transition table from A has no column at the rated load 0.03"
test_error char_reach_no_max_capacitance {
    char::converted_reach [char::read_liberty [string map {"max_capacitance : 0.02;" ""} [slurp [file join $cases reach_gdi.lib]]]] {20 80}
} "pin (Y) has no max_capacitance"
test_error char_reach_no_thresholds {
    char::converted_reach [char::read_liberty [string map {"slew_upper_threshold_pct_rise : 60;" ""} [slurp [file join $cases reach_gdi.lib]]]] {20 80}
} "library (reach_gdi) has no slew_upper_threshold_pct_rise"
test_error char_reach_no_pin_table {char::pin_reach $seq flop Q} "flop has no table that takes the slew of Q"

# The committed libraries: at every corner the D tables of the cells
# that a GDI output may drive reach the GDI outputs' converted slews,
# and the characteriser's index holds the greatest of them.
set gdi_pins {}
dict for {name settings} $char::cells {
    foreach pin [expr {[dict exists $settings gdi_inputs] ? [dict get $settings gdi_inputs] : {}}] {
        lappend gdi_pins [list $name $pin]
    }
}
test char_reach_pins {set gdi_pins} {{ep_tspc_dff D} {ep_tspc_dffe D} {ep_tspc_latch D}}
set reaches {}
foreach corner {tt ss ff sf fs} {
    set folder [expr {$corner in {tt ss} ? "lib" : "lib/corners"}]
    set weave_lib [file join $::harness_root $folder ep_weave__$corner.lib]
    set gdi_lib [file join $::harness_root $folder ep_weave_gdi__$corner.lib]
    test char_reach_committed_$corner {
        set reach [char::check_reach [char::read_liberty [slurp $weave_lib]] [char::read_liberty [slurp $gdi_lib]] $gdi_pins]
        lappend reaches $reach
        expr {$reach > 0}
    } 1
}
test char_reach_index {
    expr {[llength $reaches] == 5 && [lindex [dict get [char::library ep_weave] gdi_slews] end] >= [tcl::mathfunc::max {*}$reaches]}
} 1

puts "slew thresholds from levels"
set levels {{a 40.8 65.0} {b 43.8 61.5}}
test char_slew_pair {char::slew_pair $levels} {45 60}
test char_slew_pair_reversed {char::slew_pair [lreverse $levels]} {45 60}
test char_slew_pair_low_edge {char::slew_pair [linsert $levels end {c 45.0 62.0}]} {50 60}
test char_slew_pair_low_edge_reversed {char::slew_pair [lreverse [linsert $levels end {c 45.0 62.0}]]} {50 60}
test char_slew_pair_high_edge {char::slew_pair [linsert $levels end {c 42.0 60.0}]} {45 55}
test char_slew_pair_high_edge_reversed {char::slew_pair [lreverse [linsert $levels end {c 42.0 60.0}]]} {45 55}
test_error char_slew_pair_none {char::slew_pair {}} "no levels to derive slew thresholds from"
test_error char_slew_pair_inverted {char::slew_pair {{a 65.0 40.8}}} "a: low level 65.0 % is not below high level 40.8 %"
test char_check_slew_pair {char::check_slew_pair {45 60} $levels} {45 60}
test_error char_check_slew_pair_low {char::check_slew_pair {45 60} [linsert $levels end {c 45.1 62.0}]} \
    "the lower slew threshold 45 % is not above the low level of c (45.1 %)"
test_error char_check_slew_pair_low_reversed {char::check_slew_pair {45 60} [lreverse [linsert $levels end {c 45.1 62.0}]]} \
    "the lower slew threshold 45 % is not above the low level of c (45.1 %)"
test_error char_check_slew_pair_high {char::check_slew_pair {45 60} [linsert $levels end {c 42.0 59.9}]} \
    "the upper slew threshold 60 % is not below the high level of c (59.9 %)"
test_error char_check_slew_pair_high_reversed {char::check_slew_pair {45 60} [lreverse [linsert $levels end {c 42.0 59.9}]]} \
    "the upper slew threshold 60 % is not below the high level of c (59.9 %)"
set report [slurp [file join $::harness_root doc gdi_levels.md]]
test char_read_levels {llength [char::read_levels $report]} 10
test char_read_levels_first {lindex [char::read_levels $report] 0} {ep_gdi_and2/tt 40.8 65.0}
test char_levels_derive {char::slew_pair [char::read_levels $report]} [dict get [char::library ep_weave_gdi] slew]
test_error char_read_levels_garbled {
    char::read_levels "## Levels\n\n| cell | corner | low (V) | high (V) | low (% of VDD) | high (% of VDD) |\n|---|---|---|---|---|---|\n| ep_gdi_and2 | tt | 1.345 | 2.144 | 40.8 | 6S.0 |\n"
} "cannot read the levels line '| ep_gdi_and2 | tt | 1.345 | 2.144 | 40.8 | 6S.0 |'"
test_error char_read_levels_none {char::read_levels "# GDI output levels\n"} "the report has no levels under '## Levels'"

puts "levels against the threshold estimate of the swing guide"
# The swing guide's estimate (benches/swing_estimate.sp, run through
# tclsh benches/swing_check.tcl tt ss) puts the settled levels of
# ep_gdi_mux2 where each pass device stops at its threshold with body
# effect: 1.255 and 2.090 V at tt (3.3 V), 1.153 and 1.833 V at ss
# (3.0 V). The characterisation reads its levels at the end of a run, a
# little less settled, so they may lie up to 6 % of VDD inside the
# estimate; halved or doubled levels, or swapped ones, lie 20 % or more away.
proc level_gap {rows corner low high} {
    set estimate_low [expr {100.0 * $low}]
    set estimate_high [expr {100.0 * $high}]
    foreach row $rows {
        lassign $row name measured_low measured_high
        if {$name ne "ep_gdi_mux2/$corner"} continue
        return [expr {max(abs($measured_low - $estimate_low), abs($measured_high - $estimate_high))}]
    }
    error "no levels of ep_gdi_mux2 at $corner"
}
set rows [char::read_levels $report]
test char_levels_estimate_tt {expr {[level_gap $rows tt [expr {1.255 / 3.3}] [expr {2.090 / 3.3}]] < 6}} 1
test char_levels_estimate_ss {expr {[level_gap $rows ss [expr {1.153 / 3.0}] [expr {1.833 / 3.0}]] < 6}} 1
test char_levels_estimate_swapped {expr {[level_gap $rows tt [expr {2.090 / 3.3}] [expr {1.255 / 3.3}]] < 6}} 0
test char_levels_estimate_halved {expr {[level_gap $rows tt [expr {1.255 / 6.6}] [expr {2.090 / 6.6}]] < 6}} 0

harness_done
