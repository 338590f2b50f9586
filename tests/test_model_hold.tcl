# shipped sequential models in long CLK phases

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char hold.tcl]

set scratch [file join $::harness_root build tests model_hold]
file mkdir $scratch

# the testbench of one case of the dynamic-hold runs, with CLK stopped for
# a phase of the given length in ns from the edge that starts it
# The edges are those of the runs' stimulus, taken at their middles.
proc phase_bench {case length} {
    set cell [dict get $case cell]
    set edge [char::hold_setting edge]
    set period [char::hold_setting period]
    set output [dict get $case output]
    set ports ".CLK(CLK), .D(D), .$output\(OUT)"
    if {$cell eq "ep_tspc_dffe"} {
        append ports ", .E(1'b1)"
    }
    set lines [list "`timescale 1ns / 1ps" "module tb;" \
        "    reg CLK = 1'b0;" "    reg D = 1'b[dict get $case from];" "    wire OUT;" \
        "    $cell dut ($ports);" "    initial begin"]

    # each event at its time
    set events {}
    for {set k 0} {$k < [char::hold_setting cycles]} {incr k} {
        set rise [expr {$period / 2.0 + $k * $period + $edge / 2.0}]
        lappend events [list $rise "CLK = 1'b1;"]
        if {$k < [char::hold_setting cycles] - 1} {
            lappend events [list [expr {$rise + $period / 2.0}] "CLK = 1'b0;"]
        }
    }
    if {[dict get $case fall] ne ""} {
        lappend events [list [expr {[dict get $case fall] + $edge / 2.0}] "CLK = 1'b0;"]
    }
    lappend events [list [expr {[dict get $case move] + $edge / 2.0}] "D = 1'b[dict get $case to];"]
    lappend events [list [expr {[dict get $case start] + $length}] "\$display(\"%b\", OUT);"]
    set now 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event at statement
        lappend lines [format "        #%.3f %s" [expr {$at - $now}] $statement]
        set now $at
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return "[join $lines \n]\n"
}

# what the model holds after the phase: kept, lost (X) or the other value
proc phase_run {case length} {
    set name [join [list [dict get $case cell] [dict get $case phase] [dict get $case value] [dict get $case data] $length] _]
    set bench [file join $::scratch $name.v]
    set target [file join $::scratch $name.vvp]
    char::spill $bench [phase_bench $case $length]
    exec iverilog -g2012 -o $target [file join $::harness_root verilog [dict get $case cell].v] $bench 2>@1
    set printed [string trim [exec vvp -n $target]]
    set lines [lsearch -all -inline -not -glob [split $printed \n] "*\$finish called*"]
    if {[llength $lines] != 1 || [lindex $lines 0] ni {0 1 x}} {
        error "cannot read the output of $name from '$printed'"
    }
    set level [lindex $lines 0]
    if {$level eq "x"} {
        return lost
    }
    return [expr {$level == [dict get $case rail] ? "kept" : "flipped"}]
}

# the runs' first case of a phase and stored value, with D moving to the
# data after the storing edge
proc hold_case {cell phase value data} {
    foreach case [char::hold_cases $cell tt] {
        if {[dict get $case phase] eq $phase && [dict get $case value] == $value} {
            return [dict replace $case to $data data $data]
        }
    }
    error "the runs have no case of $cell with CLK $phase and a stored $value"
}

puts "a stored 0 with CLK stopped low"
# With D kept at 0, ep_tspc_dff loses a stored 0 with CLK low within
# 628 us at every process at 100 C and 3.6 V (fs, make dynamic-hold), so
# 1.2 times that must find the model's output unknown.
test model_hold_dff_stopped_low_0_data_0 {phase_run [hold_case ep_tspc_dff low 0 0] 753600.0} lost

puts "each state of the dynamic-hold guide"
# Each state whose hold ended at every process must be lost in the model
# after 1.2 times the longest of those holds, and every state must be
# kept up to 0.99 times the least, the limit that the model applies.
set report [char::read_hold_rows [char::slurp [file join $::harness_root doc dynamic_hold.md] "the dynamic hold report"]]
foreach cell {ep_tspc_dff ep_tspc_dffe ep_tspc_latch} {
    foreach state [char::hold_state_order $cell] {
        lassign $state phase value data
        set holds {}
        set bound 0
        foreach row $report {
            if {[dict get $row cell] ne $cell || [dict get $row phase] ne $phase ||
                [dict get $row value] != $value || [dict get $row data] != $data} continue
            lappend holds [dict get $row ns]
            set bound [expr {$bound || [dict get $row bound]}]
        }
        set name model_hold_${cell}_${phase}_${value}_$data
        if {![llength $holds]} {
            test $name {string cat "no measurement in the guide"} measured
            continue
        }
        set case [hold_case $cell $phase $value $data]
        test ${name}_kept {phase_run $case [format %.3f [expr {0.99 * [tcl::mathfunc::min {*}$holds]}]]} kept
        if {!$bound} {
            test ${name}_lost {phase_run $case [format %.3f [expr {1.2 * [tcl::mathfunc::max {*}$holds]}]]} lost
        }
    }
}

harness_done
