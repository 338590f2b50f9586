# the 2/3 stage and the chain of two stages built from the cells' Verilog
# models, run in Icarus Verilog: the ratio of every whole output period

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root tools sta_stage.tcl]

set cases [file join $::harness_root tests cases stage_models]
set scratch [file join $::harness_root build tests stage_models]
file mkdir $scratch
set models [lmap cell {ep_gdi_and2 ep_gdi_mux2a ep_tspc_dff ep_tspc_dffe ep_tspc_latch} {
    file join $::harness_root verilog $cell.v
}]

# output periods counted after the first two, which the start may shorten
set outputs 10
set settle 2

# the stage's module from its netlist of cells
set stage_path [file join $::harness_root cells ep_div23_gdi.spice]
set stage_verilog [file join $scratch ep_div23_gdi.v]
char::spill $stage_verilog [stage_sta::verilog $stage_path [file join $::harness_root cells]]

# Lines that set the stored value of each flip-flop and latch of the stages
# under the prefixes, in their order, where it is still X: 0 in a
# flip-flop, D in a latch, as if it had been open, one stage 1 ps after the
# other. The models have no reset, and X never leaves the stage's loop. A
# stage whose CLK is another stage's FOUT comes first, because that FOUT's
# move from X is a CLK edge, which must find the stage's D settled.
proc start_lines {prefixes} {
    set lines {}
    foreach prefix $prefixes {
        lappend lines "#0.001;"
        foreach instance [stage_sta::instances $::stage_path] {
            lassign $instance name cell
            set value [dict get {ep_tspc_dff 1'b0 ep_tspc_dffe 1'b0 ep_tspc_latch D ep_gdi_and2 {} ep_gdi_mux2a {}} $cell]
            if {$value eq ""} continue
            if {$value eq "D"} {
                set value $prefix.$name.D
            }
            lappend lines "if ($prefix.$name.IQ === 1'bx) $prefix.$name.IQ = $value;"
        }
    }
    return "[join $lines \n]\n"
}

# what a run printed: the CLK periods of each output period, the times at
# which the output was unknown, and the checks that failed
proc read_run {text} {
    set result [dict create periods {} unknown {} violations {} stopped 0]
    foreach line [split [string trim $text] \n] {
        if {[regexp {^period (\d+)$} $line -> count]} {
            dict lappend result periods $count
        } elseif {[regexp {^unknown ([0-9.]+)$} $line -> at]} {
            dict lappend result unknown $at
        } elseif {[regexp {violated at} $line]} {
            dict lappend result violations $line
        } elseif {$line eq "stopped"} {
            dict set result stopped 1
        } elseif {![regexp {: \$finish called at } $line]} {
            error "cannot read the line '$line' of the run"
        }
    }
    return $result
}

# compile and run a testbench with its parameters and options
proc run {bench prefixes parameters options} {
    set folder [file join $::scratch [regsub -all {[^A-Za-z0-9_]+} $bench[join [concat $parameters $options] _] _]]
    file mkdir $folder
    char::spill [file join $folder start.vh] [start_lines $prefixes]
    set target [file join $folder run.vvp]
    set defines [lmap {key value} $parameters {string cat -Ptb_$bench.$key=$value}]
    exec iverilog -g2012 {*}$options -I $folder -I $::cases {*}$defines -Ptb_$bench.outputs=$::outputs \
        -o $target {*}$::models $::stage_verilog [file join $::cases tb_$bench.v] 2>@1
    return [read_run [exec vvp -n $target]]
}

# the ratio of every output period after the first ones, whether the output
# was ever unknown, and the failed checks
proc judged {result} {
    list [lrange [dict get $result periods] $::settle end] [llength [dict get $result unknown]] \
        [llength [dict get $result violations]]
}

# what a run that divides by ratio throughout gives
proc divides {ratio} {
    list [lrepeat [expr {$::outputs + 1 - $::settle}] $ratio] 0 0
}

puts "reading a run"
test stage_models_read {
    read_run "period 1\nperiod 3\nunknown 41.700\nstopped\ntb.v:40: \$finish called at 1000 (1ps)"
} {periods {1 3} unknown 41.700 violations {} stopped 1}
test_error stage_models_read_garbled {read_run "period 3\nperoid 3"} "cannot read the line 'peroid 3' of the run"
test stage_models_judged_short {
    judged [dict create periods {1 3 3} unknown {} violations {} stopped 1]
} [list {3} 0 0]
test stage_models_divides_differs {expr {[judged [dict create periods {1 3 3 3 3 3 3 3 3 3 2} unknown {} violations {}]] eq [divides 3]}} 0
test stage_models_start_lines {lrange [split [start_lines dut] \n] 0 3} [list "#0.001;" \
    "if (dut.xlatch_mc.IQ === 1'bx) dut.xlatch_mc.IQ = dut.xlatch_mc.D;" \
    "if (dut.xlatch_mcb.IQ === 1'bx) dut.xlatch_mcb.IQ = dut.xlatch_mcb.D;" \
    "if (dut.xdff1.IQ === 1'bx) dut.xdff1.IQ = 1'b0;"]

puts "the stage, zero delay"
foreach {frequency period} {200MHz 5 10MHz 100 1MHz 1000} {
    foreach {mode mc ratio} {div3 0 3 div2 1 2} {
        test stage_models_${mode}_$frequency {judged [run stage dut [list period $period mc $mc] {}]} [divides $ratio]
    }
}

puts "the stage with the models' delays and timing checks"
foreach {frequency period} {200MHz 5 10MHz 100} {
    foreach {mode mc ratio} {div3 0 3 div2 1 2} {
        test stage_models_timed_${mode}_$frequency {
            judged [run stage dut [list period $period mc $mc] {-gspecify -DEP_WEAVE_TIMING_CHECKS}]
        } [divides $ratio]
    }
}

puts "the chain of two stages, zero delay"
foreach {frequency period} {200MHz 5 10MHz 100} {
    foreach {mc0 mc1 ratio} {0 0 9 1 0 6 0 1 6 1 1 4} {
        test stage_models_chain_${mc0}${mc1}_$frequency {
            judged [run chain {s1 s0} [list period $period mc0 $mc0 mc1 $mc1] {}]
        } [divides $ratio]
    }
}

harness_done
