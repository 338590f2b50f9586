# OpenSTA of the 2/3 stage against ngspice

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root tools sta_stage.tcl]
source [file join $::harness_root benches stage_setup.tcl]

set cases [file join $::harness_root tests cases stage_sta]
set scratch [file join $::harness_root build tests stage_sta]
file mkdir $scratch
set started [clock milliseconds]

# print lines of a tool indented, so that none reads as a test result
proc relay {lines} {
    foreach line $lines {
        puts "  $line"
    }
    flush stdout
}

# pins, edges and sides outside an index, one entry each
proc outside_pins {result} {
    lsort -unique [lmap finding [dict get $result outside] {
        list [dict get $finding pin] [dict get $finding edge] [dict get $finding side]
    }]
}

# OpenSTA settings of the case flip-flop with a slew on D in ns
proc case_settings {slew args} {
    set constraints [join [list \
        "create_clock -name clk -period 5 \[get_ports CLK\]" \
        "set_propagated_clock \[all_clocks\]" \
        "set_input_transition 0.1 \[get_ports CLK\]" \
        "set_input_transition $slew \[get_ports D\]" \
        "set_input_delay 1 -clock clk \[get_ports D\]" \
        "set_load 0.005 \[get_ports Q\]"] \n]
    return [dict merge [dict create liberty [list [file join $::cases case.lib]] verilog [file join $::cases case.v] \
        top stage_case constraints $constraints paths {} program sta folder $::scratch netlist {}] $args]
}

puts "writing the stage's Verilog from its netlist"
set verilog [stage_sta::verilog [file join $::harness_root cells ep_div23_gdi.spice] [file join $::harness_root cells]]
test stage_sta_verilog_ports {lsearch -inline -regexp [split $verilog \n] {^module}} "module ep_div23_gdi (CLK, MC, MC_N, FOUT);"
test stage_sta_verilog_mux {lsearch -inline -regexp [split $verilog \n] {xmux}} \
    "  ep_gdi_mux2a xmux (.A0(S2), .A1(FOUT), .S(MCR), .S_N(MCR_N), .Y(D2));"
test stage_sta_verilog_dffe {lsearch -inline -regexp [split $verilog \n] {xdff1}} \
    "  ep_tspc_dffe xdff1 (.CLK(CLK), .D(FOUT), .E(MCR_N), .Q(Q1), .Q_N(Q1_N));"
test_error stage_sta_verilog_short_instance {stage_sta::verilog [file join $cases short_instance.spice] [file join $::harness_root cells]} \
    "*xmux connects 5 nets to the 7 ports of ep_gdi_mux2a"

puts "wiring loads of a two-buffer case"
# MID has 5.5 fF in the stage and 2.5 + 1.5 fF on the buffers' own pins
set wire [file join $cases wire]
test stage_sta_wire_loads {
    lmap {net load} [stage_sta::wire_loads [file join $wire stage.spice] [file join $wire extracted stage.spice] $wire [file join $wire extracted]] {
        format "%s %.4f" $net [expr {$load * 1000}]
    }
} {{IN 0.5000} {MID 1.5000} {OUT 1.0000}}
test_error stage_sta_wire_less_than_pins {
    stage_sta::wire_loads [file join $wire stage.spice] [file join $wire extracted short.spice] $wire [file join $wire extracted]
} "net MID has 2.500 fF in *, less than the 4.000 fF of its pins*"

puts "diffusion inputs read from the cell netlists"
test stage_sta_diffusion_and {stage_sta::diffusion_inputs [file join $::harness_root cells ep_gdi_and2.spice]} {B {{Y A n}}}
test stage_sta_diffusion_mux {stage_sta::diffusion_inputs [file join $::harness_root cells ep_gdi_mux2a.spice]} \
    {A1 {{Y S n} {Y S_N p}} A0 {{Y S p} {Y S_N n}}}
test stage_sta_diffusion_flip_flop {stage_sta::diffusion_inputs [file join $::harness_root cells ep_tspc_dff.spice]} {}
test_error stage_sta_transistor_model {stage_sta::transistors [file join $cases pass odd_model.spice]} \
    "*odd_model.spice:4: the model sky130_fd_pr__res_generic_po is neither an nfet nor a pfet"
test_error stage_sta_transistor_garbled {stage_sta::transistors [file join $cases pass short_transistor.spice]} \
    "*short_transistor.spice:4: cannot read the transistor 'XM1 Y G A VSS w=1.0 l=0.5'"
test stage_sta_held_nets {stage_sta::held_nets [file join $::harness_root cells ep_div23_gdi.spice] {MC 0 MC_N 1}} \
    {nets {MC 0 MC_N 1 MCR 0 MCR_N 1} pins {{xlatch_mc/Q_N 0} {xlatch_mcb/Q_N 1}}}

puts "loads passed through an AND into a multiplexer"
# The case Liberty has A0 5 fF, A1 4 fF and B 3 fF, and the smallest load
# of the AND's index is 1 fF and of the multiplexer's 2 fF. N1 has 0.5 fF
# of wiring, OUT 1.5 fF and a port load of 2 fF.
set pass [file join $cases pass]
set pass_libraries [stage_sta::read_libraries [list [file join $pass pass.lib]]]
proc passed {held {wires {N1 0.0005 OUT 0.0015}} {port_loads {OUT 0.002}} {libraries {}}} {
    if {![llength $libraries]} {
        set libraries $::pass_libraries
    }
    set result [stage_sta::pass_loads [file join $::pass stage.spice] [file join $::harness_root cells] $libraries $wires $held $port_loads]
    lmap item [dict get $result passes] {
        format "%s %s %.4f" [dict get $item net] [dict get $item pin] [expr {[dict get $item added] * 1000}]
    }
}
test stage_sta_pass_a0 {passed {S 0 S_N 1}} {{B xand/B 6.0000} {N1 xmux/A0 1.5000}}
test stage_sta_pass_a1 {passed {S 1 S_N 0}} {{B xand/B 4.5000} {B xmux/A1 1.5000}}
test stage_sta_pass_unheld {passed {}} {{B xand/B 6.0000} {B xmux/A1 1.5000} {N1 xmux/A0 1.5000}}
test stage_sta_pass_below_smallest {passed {S 0 S_N 1} {N1 0.0005 OUT 0.0} {OUT 0.0019}} {{B xand/B 4.5000} {N1 xmux/A0 0.0000}}
test stage_sta_pass_above_smallest {passed {S 0 S_N 1} {N1 0.0005 OUT 0.0} {OUT 0.0021}} {{B xand/B 4.6000} {N1 xmux/A0 0.1000}}
test_error stage_sta_pass_loop {
    stage_sta::pass_loads [file join $pass loop.spice] [file join $::harness_root cells] $pass_libraries {} {} {}
} "pass devices form a loop through N1 to N2 to N1"
set text [char::slurp [file join $pass pass.lib] "the case Liberty"]
char::spill [file join $scratch no_capacitance.lib] [string map {"capacitance : 0.005;" ""} $text]
test_error stage_sta_pass_no_capacitance {
    passed {S 0 S_N 1} {} {} [stage_sta::read_libraries [list [file join $scratch no_capacitance.lib]]]
} "pin A0 of ep_gdi_mux2a in *no_capacitance.lib has no capacitance"
char::spill [file join $scratch no_index.lib] [regsub {related_pin : "A0";.*?\n\s*\}\n} $text ""]
test_error stage_sta_pass_no_index {
    passed {S 0 S_N 1} {} {} [stage_sta::read_libraries [list [file join $scratch no_index.lib]]]
} "pin Y of ep_gdi_mux2a in *no_index.lib has no table with a load index"

puts "the Liberty of each corner"
test stage_sta_folder_tt {stage_sta::liberty_folder lib tt} [file join $::harness_root lib]
test stage_sta_folder_ff {stage_sta::liberty_folder lib ff} [file join $::harness_root lib corners]
set case_library [lindex [stage_sta::read_libraries [list [file join $cases case.lib]]] 0]
test stage_sta_conditions_match {stage_sta::check_conditions $case_library tt {vdd 3.3 temp 25}} {}
test_error stage_sta_conditions_name {stage_sta::check_conditions $case_library ss {vdd 3.3 temp 25}} \
    "*case.lib has no operating conditions ss"
test_error stage_sta_conditions_voltage {stage_sta::check_conditions $case_library tt {vdd 3.0 temp 25}} \
    "the operating conditions tt of *case.lib state voltage 3.3, where the corner has 3.0"
test_error stage_sta_conditions_temperature {stage_sta::check_conditions $case_library tt {vdd 3.3 temp 100}} \
    "the operating conditions tt of *case.lib state temperature 25, where the corner has 100"
test_error stage_sta_unknown_corner {stage_sta::stage corner xx} "unknown corner 'xx'*"

# command-line options of both tools
set table {{-corner corner tt|ss} {-lib lib DIR}}
test stage_sta_options {stage_sta::options {-lib build/lib -corner ss} $table} {lib build/lib corner ss}
test_error stage_sta_options_unknown {stage_sta::options {-period 5} $table} "unknown option '-period'; options: -corner tt|ss, -lib DIR"
test_error stage_sta_options_no_value {stage_sta::options {-corner tt -lib} $table} "option -lib has no value"

puts "the extrapolation check on its own flip-flop, whose index ends at 0.05 and 0.4 ns"
test stage_sta_case_past_top {outside_pins [stage_sta::analyse [case_settings 0.401]]} \
    {{u1/D fall max} {u1/D fall min} {u1/D rise max} {u1/D rise min}}
test stage_sta_case_inside_top {outside_pins [stage_sta::analyse [case_settings 0.399]]} {}
test stage_sta_case_past_bottom {outside_pins [stage_sta::analyse [case_settings 0.049]]} \
    {{u1/D fall max} {u1/D fall min} {u1/D rise max} {u1/D rise min}}
test stage_sta_case_inside_bottom {outside_pins [stage_sta::analyse [case_settings 0.051]]} {}
test stage_sta_case_width_constant {
    lsort -unique [lmap item [dict get [stage_sta::analyse [case_settings 0.2]] constants] {dict get $item pin}]
} u1/CLK

puts "the check refuses what it cannot judge"
test_error stage_sta_missing_liberty {stage_sta::analyse [case_settings 0.2 liberty [list [file join $cases none.lib]]]} \
    "cannot read the Liberty file *none.lib"
test_error stage_sta_missing_program {stage_sta::analyse [case_settings 0.2 program sta_not_installed]} \
    "OpenSTA (sta_not_installed) is not on PATH"
test_error stage_sta_sta_warning {
    stage_sta::analyse [case_settings 0.2 constraints "set_load 0.005 \[get_ports NOT_A_PORT\]"]
} "OpenSTA reports 'Warning*"
set output [dict get [stage_sta::analyse [case_settings 0.2]] output]
test_error stage_sta_missing_section {stage_sta::sections [regsub -line {^@@ dcalc$} $output ""] {edges dcalc slews}} \
    "the OpenSTA output has no section 'dcalc'"
test_error stage_sta_missing_end {stage_sta::sections [regsub -line {^@@ end$} $output ""] {edges dcalc slews}} \
    "the OpenSTA output has no section 'end'"
test_error stage_sta_empty_section {stage_sta::sections [regsub {@@ slews\n.*@@ end} $output "@@ slews\n@@ end"] {edges dcalc slews}} \
    "the OpenSTA output's section 'slews' is empty"
test_error stage_sta_garbled_dcalc {stage_sta::read_dcalc [list "dcalc u1/CLK u1/Q max" "Library: stage_case" "Slew is 0.1"]} \
    "cannot read the report_dcalc line 'Slew is 0.1'"
test_error stage_sta_dcalc_without_arc {stage_sta::read_dcalc [list "dcalc u1/CLK u1/Q max" "Delay = 0.3"]} \
    "a report_dcalc table has no library before it"
test_error stage_sta_no_lookup {stage_sta::judge {} {} {}} "the OpenSTA output holds no table lookup of an enabled edge"

puts "the command line fails with a FAIL line and its exit status"
test stage_sta_command_missing_liberty {
    set status [catch {exec tclsh [file join $::harness_root tools sta_stage.tcl] -lib tests/cases/stage_sta/none 2>@1} text]
    list $status [lsearch -inline -glob [split $text \n] "FAIL sta_stage: cannot read the Liberty file*"]
} [list 1 "FAIL sta_stage: cannot read the Liberty file [file join $::harness_root tests cases stage_sta none ep_weave__tt.lib]"]

# every slew of a stage run inside its index, or an error that lists those outside
proc inside_index {stage} {
    set lines [stage_sta::outside_lines [dict get $stage outside]]
    if {[llength $lines]} {
        error "[llength $lines] slews outside their table's index: [join $lines {; }]"
    }
    llength $lines
}

puts "OpenSTA of the stage at ss with the committed Liberty"
set stage_ss [stage_sta::stage corner ss]
relay [stage_sta::describe $stage_ss]
test stage_sta_extrapolation_ss {inside_index $stage_ss} 0

puts "OpenSTA of the stage at tt with the committed Liberty"
set stage [stage_sta::stage corner tt]
relay [stage_sta::describe $stage]
test stage_sta_extrapolation {inside_index $stage} 0

puts "the conversion of slews where a net crosses from one library to the other"
# A net without parasitics keeps its driver's slew, scaled by the ratio of
# the threshold spans. The check allows 2e-6 ns plus 1e-4 of the slew.
set libraries [stage_sta::read_libraries [lmap name {ep_weave ep_weave_gdi} {file join $::harness_root lib ${name}__tt.lib}]]
set netlist [file join $::harness_root cells ep_div23_gdi.spice]
set slews [dict get $stage pin_slews]
proc moved_d2 {slews by} {
    lassign [dict get $slews xdff2/D rise] least most
    dict set slews xdff2/D rise [list $least [expr {$most + $by}]]
    return $slews
}
test stage_sta_crossing_d2 {
    set found {}
    foreach crossing [stage_sta::crossings $libraries $netlist $slews] {
        if {[dict get $crossing net] eq "D2" && [dict get $crossing edge] eq "rise"} {
            lappend found [list [dict get $crossing driver] [dict get $crossing pin] [dict get $crossing ratio]]
        }
    }
    set found
} {{xmux/Y xdff2/D 4.0}}
test stage_sta_crossing_inside {llength [stage_sta::crossings $libraries $netlist [moved_d2 $slews 0.00005]]} \
    [llength [stage_sta::crossings $libraries $netlist $slews]]
test_error stage_sta_crossing_past {stage_sta::crossings $libraries $netlist [moved_d2 $slews 0.0002]} \
    "OpenSTA has * ns at xdff2/D where * ns at xmux/Y scaled by 4 gives * ns"

puts "the sweep's guard against a capturing edge that overlaps the CLK fall"
# The launching edge is at 6.0 ns, the CLK fall's middle at 6.3 ns and its
# ramp of 0.2 ns ends at 6.4 ns, so a capturing edge at 6.5 ns starts its
# ramp as the fall ends. The earliest failing end leaves a time step of
# 0.01 ns between the two ramps, so an edge 0.011 ns earlier overlaps.
set stage_setup::settings [dict merge $stage_setup::defaults {ramp 0.2 high 0.3 step 0.01}]

# start of the capturing ramp in the points of CLK
proc capture_start {capture} {
    format %.4f [lindex [stage_setup::clock_points [stage_setup::shortened_edges 1 $capture] 0.2] end-1 0]
}
test_error stage_setup_overlap_past {capture_start 6.499} "the CLK edge at 6.4990 ns overlaps the one before it"
test stage_setup_overlap_inside {capture_start 6.501} 6.4010
test stage_setup_failing_end_kept {stage_setup::failing_end 6.3 6.6 1.0 0.0} 0.0
test stage_setup_failing_end_moved {format %.4f [stage_setup::failing_end 6.3 6.45 1.0 0.0]} 0.0600
test stage_setup_failing_end_legal {capture_start [expr {6.45 + [stage_setup::failing_end 6.3 6.45 1.0 0.0]}]} 6.4100
test_error stage_setup_failing_end_just_short {capture_start [expr {6.45 + [stage_setup::failing_end 6.3 6.45 1.0 0.0] - 0.011}]} \
    "the CLK edge at * ns overlaps the one before it"
test_error stage_setup_no_failing_end {stage_setup::failing_end 6.3 5.5 1.0 0.0} \
    "no legal failing end: the CLK fall before the capturing edge ends at 6.4000 ns, so the earliest capturing edge that clears it lies +1010.0 ps from D2's crossing at 5.5000 ns, not before the passing end at +1000.0 ps"
test_error stage_setup_bracket_order {stage_setup::failing_end 6.3 6.6 0.0 1.0} \
    "the passing end +0.0 ps is not after the failing end +1000.0 ps"

puts "ngspice sweep of DFF2's setup in the extracted stage at tt"
set sweep [stage_setup::sweep corner tt]
relay [stage_setup::describe $sweep]

# Compare the sweep with OpenSTA's setup for the same edge of D2 from the
# same input of the AND. The bound is 15 % of the sweep's figure or
# 20 ps, whichever is larger.
test stage_sta_setup_against_ngspice {
    set ngspice [dict get $sweep setup]
    set opensta [dict get $stage paths "[dict get $sweep d2_edge] [string tolower [dict get $sweep cycle]]" setup]
    set bound [expr {max(0.15 * abs($ngspice), 0.020)}]
    set text [format "OpenSTA %.1f ps, ngspice %.1f ps, D2 %s, bound %.1f ps" [expr {$opensta * 1000}] \
        [expr {$ngspice * 1000}] [dict get $sweep d2_edge] [expr {$bound * 1000}]]
    puts "  $text"
    expr {abs($opensta - $ngspice) <= $bound ? "within" : "apart by [format %.1f [expr {abs($opensta - $ngspice) * 1000}]] ps"}
} within

puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
harness_done
