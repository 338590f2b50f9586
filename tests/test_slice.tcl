# slice tests without Magic

source [file join [file dirname [info script]] harness.tcl]
lappend auto_path [file join $::harness_root synth]
package require ep

set cases [file join $::harness_root tests cases slice]
proc case {name} {
    return [file join $::cases $name.spice]
}
set root $::harness_root

puts "refused netlists"
test_error slice_missing {ep::slice_plan [case missing] $root} "*missing.spice: cannot read the netlist"
test_error slice_no_cell {ep::slice_plan [case nocell] $root} "*nocell.spice:3: no library cell ep_nokit_and2*"
test_error slice_pin_count {ep::slice_plan [case pins] $root} "*pins.spice:3: x1 gives 4 nets, but ep_gdi_and2 has 5 ports*"
test_error slice_supply {ep::slice_plan [case supply] $root} "*supply.spice:3: x1 ties its VDD to VSS, not to the slice's VDD"
test_error slice_resistor {ep::slice_plan [case resistor] $root} "*resistor.spice:4: unsupported line 'R1'*"

# a root that holds the layout of a cell but not its LEF
set bare [file join $root build test_slice bare]
file delete -force $bare
file mkdir [file join $bare mag]
file copy [file join $root mag ep_gdi_and2.mag] [file join $bare mag]
test_error slice_no_lef {ep::slice_plan [case pins] $bare} "*pins.spice:3: cell ep_gdi_and2 has no LEF*"

puts "routing"
# Each of N0 to N8 runs from the first half of the row to the second,
# so all nine cross the middle; eight rows hold eight of them.
test_error slice_crowded {ep::slice_plan [case crowded] $root} "*crowded.spice: net N8 cannot be routed in the 8 met3 rows of the slice*"

puts "the 2/3 stage"
set plan [ep::slice_plan [file join $root cells ep_div23_gdi.spice] $root]
# two latches of 5.52, the flip-flops of 9.66 and 7.82, the AND of 1.38
# and the mux of 3.22 um abut in one row
test slice_width {dict get $plan width} 33.120
# DFF2 is mirrored, so that its CLK pin lies left of its Q_N pin and
# FOUT can leave on the clk row right of the last CLK pin
test slice_flips {dict get $plan flips} {0 0 0 0 0 1}
proc label_of {plan port} {
    foreach label [dict get $plan labels] {
        if {[lindex $label 0] eq $port} {return [lrange $label 1 end]}
    }
    error "no label $port"
}
test slice_clk_left {lindex [label_of $plan CLK] 1} 0.000
test slice_fout_right {lindex [label_of $plan FOUT] 3} 33.120
test slice_clk_row_shared {
    set heights [ep::row_heights]
    list [lindex [label_of $plan CLK] 2] [lindex [label_of $plan FOUT] 2]
} {0.830 0.830}
# the mode inputs stop half a pitch short of the left edge
test slice_mc_short {lindex [label_of $plan MC] 1} 0.230
# every net with two or more pins has a row
test slice_inner_rows {lsort [dict keys [dict get $plan routing rows]]} {CLK D2 FOUT MC MCR MCR_N MC_N Q1 S2}

puts "chains of stages"
test_error chain_stages_zero {ep::slice_options {-stages 0 -out build/x.mag}} "ep::slice: -stages takes a whole number of stages, at least 1, not '0'"
test_error chain_stages_negative {ep::slice_options {-stages -2 -out build/x.mag}} "ep::slice: -stages takes a whole number of stages, at least 1, not '-2'"
test_error chain_stages_word {ep::slice_options {-stages two -out build/x.mag}} "ep::slice: -stages takes a whole number of stages, at least 1, not 'two'"
test_error chain_stages_fraction {ep::slice_options {-stages 1.5 -out build/x.mag}} "ep::slice: -stages takes a whole number of stages, at least 1, not '1.5'"
test_error chain_stages_no_out {ep::slice_options {-stages 2}} "ep::slice: -stages needs -out, whose file names the chain"
test_error chain_plan_zero {ep::chain_plan [file join $root cells ep_div23_gdi.spice] 0 [file join $root mag] chain} "ep::slice: -stages takes a whole number of stages, at least 1, not '0'"
test_error chain_no_clk {ep::chain_plan [case noclk] 2 [file join $root mag] chain} "*noclk.spice: the stage has no port CLK, which a chain of stages needs"
test_error chain_no_fout {ep::chain_plan [case nofout] 2 [file join $root mag] chain} "*nofout.spice: the stage has no port FOUT, which a chain of stages needs"
test_error chain_own_name {ep::chain_plan [file join $root cells ep_div23_gdi.spice] 2 [file join $root mag] ep_div23_gdi} "ep::slice: the chain must have a name of its own*"
test_error chain_no_stage_layout {ep::chain_plan [case stage] 2 [file join $root mag] chain} "*stage.spice: stage stage has no layout*"
test chain_port_names {list [ep::chain_port MC 0] [ep::chain_port MC_N 0] [ep::chain_port MC 1] [ep::chain_port MC_N 1]} {MC0 MC0_N MC1 MC1_N}

# two stages of the 2/3 stage as committed
set chain [ep::chain_plan [file join $root cells ep_div23_gdi.spice] 2 [file join $root mag] ep_div23x2]
test chain_ports {dict get $chain ports} {CLK MC0 MC0_N MC1 MC1_N FOUT VDD VSS}
test chain_width {dict get $chain width} 66.240
test chain_placements {lmap placement [dict get $chain placements] {lrange $placement 0 2}} {{ep_div23_gdi xstage0 0.000} {ep_div23_gdi xstage1 33.120}}
# each stage's mode labels lie on its own mc and mcb rows, half a pitch
# inside its left edge; CLK starts the first stage and FOUT ends the last
test chain_mc_labels {lmap port {MC0 MC0_N MC1 MC1_N} {lrange [label_of $chain $port] 1 2}} {{0.230 2.190} {0.230 2.870} {33.350 2.190} {33.350 2.870}}
test chain_clk_fout {list [lindex [label_of $chain CLK] 1] [lindex [label_of $chain FOUT] 3]} {0.000 66.240}
test chain_supplies {lmap port {VDD VSS} {lrange [label_of $chain $port] 0 4}} {{metal2 0.000 6.500 66.240 7.100} {metal2 0.000 -0.300 66.240 0.300}}
# three stages number their mode ports 0 to 2
test chain_three {dict get [ep::chain_plan [file join $root cells ep_div23_gdi.spice] 3 [file join $root mag] chain3] ports} {CLK MC0 MC0_N MC1 MC1_N MC2 MC2_N FOUT VDD VSS}

# a stage layout of a few rectangles, in half-lambda units of 0.005 um,
# 10 um wide, with any further lines under metal3 and metal2
proc stage_mag {metal3 metal2 {fout {1924 166 2000 242}}} {
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 1700000000" "<< metal2 >>" \
        "rect 0 -60 2000 60" "rect 0 1300 2000 1420" {*}$metal2 "<< metal3 >>" \
        "rect 0 166 1000 242" "rect 1500 166 2000 242" "rect 46 438 800 514" "rect 46 574 800 650" {*}$metal3 \
        "<< labels >>" "rlabel metal3 0 166 76 242 0 CLK" "rlabel metal3 46 438 122 514 0 MC" \
        "rlabel metal3 46 574 122 650 0 MC_N" "rlabel metal3 [join $fout { }] 0 FOUT" \
        "rlabel metal2 0 1300 2000 1420 0 VDD" "rlabel metal2 0 -60 2000 60 0 VSS" \
        "<< properties >>" "string FIXED_BBOX 0 0 2000 1360" "<< end >>"]
    set folder [file join $::root build test_slice chain]
    file mkdir $folder
    set fd [open [file join $folder stage.mag] w]
    puts $fd [join $lines \n]
    close $fd
    return $folder
}
proc stage_chain {args} {
    return [dict get [ep::chain_plan [case stage] 2 [stage_mag {*}$args] chain] width]
}
test chain_small_stage {stage_chain {} {}} 20.000
# a piece of the mc row ending 0.07 um short of the right edge keeps the
# 0.30 um met3 space to the next stage's mc row, which starts 0.23 um in
test chain_met3_space {stage_chain {"rect 1000 438 1986 514"} {}} 20.000
test_error chain_met3_short {stage_chain {"rect 1000 438 1987 514"} {}} "*stage.spice: metal3 at x 9.935 of one stage comes 0.295 um from metal3 of the next, whose rules ask for 0.300 um"
# a met2 drop at the left edge meets one at the right edge of the stage before
test_error chain_met2_touch {stage_chain {} {"rect 1960 400 2000 600" "rect 0 400 40 600"}} "*stage.spice: metal2 at x 10.000 of one stage comes 0.000 um from metal2 of the next*"
# FOUT that stops short of the right edge meets no CLK
test_error chain_fout_short {stage_chain {} {} {1900 166 1976 242}} "*stage.spice: FOUT of the stage does not meet CLK of the next one*"

puts "transistor count of the stage"
# Logic of the stage: the GDI AND (XMn, XMp) and the mux with its
# auxiliary pair (XMn, XMp, XMa1, XMa2) make 2 + 4 = 6 transistors. The
# paper counts 4 for its GDI logic, whose auxiliary pair it adds later,
# and 12 for the static OR and AND of the usual stage. The whole stage
# adds two latches of 8, the footed flip-flop of 14 and the flip-flop of
# 13: 6 + 16 + 14 + 13 = 49, the count that lvs matches.
proc devices {cell} {
    return [llength [dict get [ep::parse [file join $::harness_root cells $cell.spice]] devices]]
}
proc stage_count {cells} {
    set total 0
    foreach instance [dict get [ep::slice_parse [file join $::harness_root cells ep_div23_gdi.spice]] instances] {
        if {[dict get $instance cell] in $cells} {incr total [devices [dict get $instance cell]]}
    }
    return $total
}
test slice_logic_count {stage_count {ep_gdi_and2 ep_gdi_mux2a}} 6
test slice_stage_count {stage_count {ep_gdi_and2 ep_gdi_mux2a ep_tspc_latch ep_tspc_dffe ep_tspc_dff}} 49

harness_done
