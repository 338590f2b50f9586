# divider state-machine tests

source [file join [file dirname [info script]] harness.tcl]

# Levels are 0, 1 and x, the unknown that an illegal select pair gives.

# invert a level
proc invert {a} {
    switch -- $a {
        0 {return 1}
        1 {return 0}
        default {return x}
    }
}

# and of two levels
proc level_and {a b} {
    if {$a eq 0 || $b eq 0} {return 0}
    if {$a eq 1 && $b eq 1} {return 1}
    return x
}

# or of two levels
proc level_or {a b} {
    if {$a eq 1 || $b eq 1} {return 1}
    if {$a eq 0 && $b eq 0} {return 0}
    return x
}

# gdi and gate
proc ep_gdi_and2 {a b} {
    return [level_and $a $b]
}

# gdi mux with auxiliary pair
proc ep_gdi_mux2a {a0 a1 s s_n} {
    if {$s ni {0 1} || $s_n ne [invert $s]} {return x}
    if {$s eq 1} {return $a1}
    return $a0
}

# tspc flip-flop
# The first argument picks the answer: Q or Q_N of the stored state q, or
# next_state, the state after rising CLK with input d.
proc ep_tspc_dff {answer q {d x}} {
    switch -- $answer {
        Q {return $q}
        Q_N {return [invert $q]}
        next_state {return $d}
        default {error "ep_tspc_dff has no answer $answer"}
    }
}

# tspc flip-flop with footer
proc ep_tspc_dffe {answer q {d x} {e x}} {
    switch -- $answer {
        Q {return $q}
        Q_N {return [invert $q]}
        next_state {return [level_or $d [invert $e]]}
        default {error "ep_tspc_dffe has no answer $answer"}
    }
}

# name the stage's cells
set product {
    ep_tspc_dffe ep_tspc_dffe
    ep_tspc_dff ep_tspc_dff
    ep_gdi_and2 ep_gdi_and2
    ep_gdi_mux2a ep_gdi_mux2a
}

# read FOUT of a state
proc stage_fout {cells state} {
    return [{*}[dict get $cells ep_tspc_dff] Q_N [lindex $state 1]]
}

# step the stage one clock
proc stage_next {cells state mc mc_n} {
    lassign $state q1 q2
    set dffe [dict get $cells ep_tspc_dffe]
    set dff [dict get $cells ep_tspc_dff]

    # evaluate the gates
    set fout [stage_fout $cells $state]
    set s2 [{*}[dict get $cells ep_gdi_and2] [{*}$dffe Q $q1] $fout]
    set d2 [{*}[dict get $cells ep_gdi_mux2a] $s2 $fout $mc $mc_n]

    # clock both flip-flops
    return [list [{*}$dffe next_state $q1 $fout $mc_n] [{*}$dff next_state $q2 $d2]]
}

# run the stage from a start state
# Each record is Q1, Q2 and FOUT; record i follows clock i, and clock i
# samples the i-th MC.
proc run_divider {cells start mcs} {
    # refuse a garbled start state
    if {[llength $start] != 2 || [lindex $start 0] ni {0 1} || [lindex $start 1] ni {0 1}} {
        error "start state {$start} is not two binary values"
    }

    # refuse a non-binary MC
    set clock 0
    foreach mc $mcs {
        incr clock
        if {$mc ni {0 1}} {error "MC = $mc at clock $clock is not 0 or 1"}
    }

    # clock the stage
    # The stage retimes MC and MC_N to CLK low, so every clock samples one
    # complementary pair.
    set state $start
    set trace [list [list {*}$state [stage_fout $cells $state]]]
    foreach mc $mcs {
        set state [stage_next $cells $state $mc [invert $mc]]
        lappend trace [list {*}$state [stage_fout $cells $state]]
    }
    return $trace
}

# clocks on which FOUT rises
proc rising_edges {trace} {
    set edges {}
    for {set i 1} {$i < [llength $trace]} {incr i} {
        if {[lindex $trace $i-1 2] eq 0 && [lindex $trace $i 2] eq 1} {lappend edges $i}
    }
    return $edges
}

# output periods in clocks
proc periods {trace} {
    set edges [rising_edges $trace]
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# name the states and the divide-by-3 cycle
set all_states {{0 0} {0 1} {1 0} {1 1}}
set cycle {{0 0} {1 0} {1 1}}

# check the divide-by-3 walk
proc check_divide_by_3 {cells} {
    set fouts {1 1 0}
    set trace [run_divider $cells {0 0} [lrepeat 42 0]]

    # compare every clock with the walk
    set i 0
    foreach record $trace {
        set state [lrange $record 0 1]
        set fout [lindex $record 2]
        set want [lindex $::cycle [expr {$i % 3}]]
        set want_fout [lindex $fouts [expr {$i % 3}]]
        if {$state ne $want || $fout ne $want_fout} {
            return "at clock $i the state is {$state} with FOUT $fout, not {$want} with FOUT $want_fout"
        }
        incr i
    }

    # count the periods
    set periods [periods $trace]
    if {[llength $periods] < 12} {return "only [llength $periods] output periods in 42 clocks"}
    foreach period $periods {
        if {$period != 3} {return "an output period of $period clocks under MC = 0"}
    }
    return ok
}

# check one clock to the cycle
proc check_joins_cycle {cells start} {
    set state [lrange [lindex [run_divider $cells $start {0}] end] 0 1]
    if {$state ni $::cycle} {
        return "from {$start} one clock under MC = 0 gives {$state}, off the divide-by-3 cycle"
    }
    return ok
}

# check divide by 2 from every state
proc check_divide_by_2 {cells} {
    foreach start $::all_states {
        set trace [run_divider $cells $start [lrepeat 30 1]]

        # hold Q1 and toggle FOUT
        for {set i 1} {$i < [llength $trace]} {incr i} {
            lassign [lindex $trace $i] q1 q2 fout
            if {$q1 ne 1} {return "from {$start} Q1 reads $q1 after clock $i under MC = 1, not 1"}
            if {$i > 1 && $fout eq [lindex $trace $i-1 2]} {
                return "from {$start} FOUT stays $fout at clock $i under MC = 1"
            }
        }

        # count the periods
        set periods [periods $trace]
        if {[llength $periods] < 12} {return "from {$start} only [llength $periods] output periods in 30 clocks"}
        foreach period $periods {
            if {$period != 2} {return "from {$start} an output period of $period clocks under MC = 1"}
        }
    }
    return ok
}

# check the switch from 2 to 3
proc check_switch_to_3 {cells} {
    # collect the divide-by-2 states
    set states {}
    foreach start $::all_states {
        foreach record [lrange [run_divider $cells $start {1 1 1 1}] 1 end] {
            lappend states [lrange $record 0 1]
        }
    }

    # switch from each of them
    # The first period after the switch runs from the first rising edge of
    # FOUT on a clock that samples MC = 0 to the next rising edge; the
    # period in progress at the switch is not counted.
    foreach state [lsort -unique $states] {
        if {$state ni $::cycle} {return "divide by 2 passes through {$state}, off the divide-by-3 cycle"}
        set periods [periods [run_divider $cells $state [lrepeat 12 0]]]
        if {![llength $periods]} {return "from {$state} FOUT completes no output period in 12 clocks"}
        set first [lindex $periods 0]
        if {$first != 3} {return "from {$state} the first output period after the switch is $first clocks"}
    }

    # join the cycle from every state
    foreach start $::all_states {
        set result [check_joins_cycle $cells $start]
        if {$result ne "ok"} {return $result}
    }
    return ok
}

# check mode changes at every phase
# A period whose two rising edges both fall on clocks under one MC must
# have that MC's ratio, and the first such period after a switch counts
# too. A period that spans a switch must last 2 or 3 clocks.
proc check_mode_changes {cells} {
    foreach phase {0 1 2} {
        foreach length {6 7} {
            # switch to 1 and back
            # The switch to 1 comes at state number phase of the walk, and
            # an odd or even length switches back at either divide-by-2 state.
            set mcs [concat [lrepeat [expr {6 + $phase}] 0] [lrepeat $length 1] [lrepeat 12 0]]
            set trace [run_divider $cells {0 0} $mcs]
            set edges [rising_edges $trace]

            # compare each period with its ratio
            set exact {0 0 1 0}
            foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
                set period [expr {$b - $a}]
                set modes [lsort -unique [lrange $mcs $a-1 $b-1]]
                if {[llength $modes] == 1} {
                    set ratio [expr {$modes == 1 ? 2 : 3}]
                    if {$period != $ratio} {
                        return "MC = 1 for $length clocks after phase $phase: a period of $period clocks between clocks $a and $b under MC = $modes"
                    }
                    dict incr exact $modes
                } elseif {$period ni {2 3}} {
                    return "MC = 1 for $length clocks after phase $phase: a period of $period clocks across the switch at clock $b"
                }
            }

            # count the periods of each mode
            dict for {mode count} $exact {
                if {$count < 2} {
                    return "MC = 1 for $length clocks after phase $phase: only $count whole periods under MC = $mode"
                }
            }
        }
    }
    return ok
}

# check the unknown from an illegal pair
proc check_legal_pair {cells} {
    foreach level {0 1} {
        set fout [stage_fout $cells [stage_next $cells {1 0} $level $level]]
        if {$fout ne "x"} {return "MC = MC_N = $level gives FOUT $fout, not x"}
    }
    return ok
}

# planted flip-flop that holds
proc dffe_with_hold {answer q {d x} {e x}} {
    if {$answer ne "next_state"} {return [ep_tspc_dffe $answer $q]}
    if {$e eq 1} {return $d}
    if {$e eq 0} {return $q}
    return x
}

# planted and that is an or
proc and_as_or {a b} {
    return [level_or $a $b]
}

# planted mux without the pair
proc mux_without_pair {a0 a1 s s_n} {
    switch -- $s {
        0 {return $a0}
        1 {return $a1}
        default {return x}
    }
}

# run two stages in a chain for a count of input clocks
# Stage 1 steps on each clock at which FOUT of stage 0 rises. The result
# holds FOUT of stage 1 after each clock, the first entry before any.
proc run_chain {cells start0 start1 mc0 mc1 clocks} {
    set state0 $start0
    set state1 $start1
    set trace [list [stage_fout $cells $state1]]
    for {set i 0} {$i < $clocks} {incr i} {
        set before [stage_fout $cells $state0]
        set state0 [stage_next $cells $state0 $mc0 [invert $mc0]]
        if {$before eq 0 && [stage_fout $cells $state0] eq 1} {
            set state1 [stage_next $cells $state1 $mc1 [invert $mc1]]
        }
        lappend trace [stage_fout $cells $state1]
    }
    return $trace
}

# check the chain's ratio (3 - MC0) x (3 - MC1) from every pair of states
# Output periods that begin after two periods of the slowest ratio count.
proc check_chain {cells mc0 mc1} {
    set ratio [expr {(3 - $mc0) * (3 - $mc1)}]
    foreach start0 $::all_states {
        foreach start1 $::all_states {
            set trace [run_chain $cells $start0 $start1 $mc0 $mc1 150]
            set edges {}
            for {set i 1} {$i < [llength $trace]} {incr i} {
                if {[lindex $trace $i-1] eq 0 && [lindex $trace $i] eq 1 && $i > 18} {lappend edges $i}
            }
            if {[llength $edges] < 13} {
                return "from {$start0} {$start1} only [llength $edges] rising FOUT edges after clock 18"
            }
            foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
                if {$b - $a != $ratio} {
                    return "from {$start0} {$start1} an output period of [expr {$b - $a}] clocks, not $ratio"
                }
            }
        }
    }
    return ok
}

puts "divide by 3"
test divider_walk {run_divider $product {0 0} {0 0 0}} {{0 0 1} {1 0 1} {1 1 0} {0 0 1}}
test divider_divide_by_3 {check_divide_by_3 $product} ok
test divider_unused_state {run_divider $product {0 1} {0}} {{0 1 0} {0 0 1}}
test divider_unused_state_joins {check_joins_cycle $product {0 1}} ok

puts "divide by 2"
test divider_divide_by_2 {check_divide_by_2 $product} ok

puts "mode changes"
test divider_switch_to_3 {check_switch_to_3 $product} ok
test divider_mode_changes {check_mode_changes $product} ok

puts "two stages in a chain"
test divider_chain_mc00 {check_chain $product 0 0} ok
test divider_chain_mc01 {check_chain $product 0 1} ok
test divider_chain_mc10 {check_chain $product 1 0} ok
test divider_chain_mc11 {check_chain $product 1 1} ok
# a second flip-flop that never changes stops both stages
proc dff_stuck {answer q {d x}} {
    if {$answer eq "next_state"} {return $q}
    return [ep_tspc_dff $answer $q $d]
}
test divider_chain_planted_stuck {
    check_chain [dict replace $product ep_tspc_dff dff_stuck] 0 0
} "from {0 0} {0 0} only 0 rising FOUT edges after clock 18"

puts "select pair"
test divider_mux_equal_pair {list [ep_gdi_mux2a 0 1 1 1] [ep_gdi_mux2a 0 1 0 0]} {x x}
test divider_legal_pair {check_legal_pair $product} ok

# step once with an equal pair, then twice with MC = 0
test divider_unknown_propagates {
    set state [stage_next $product {1 0} 1 1]
    set states [list $state]
    foreach mc {0 0} {
        set state [stage_next $product $state $mc [invert $mc]]
        lappend states $state
    }
    set states
} {{1 x} {x x} {x x}}

puts "planted faults"
test divider_planted_hold_q1_held {
    check_divide_by_2 [dict replace $product ep_tspc_dffe dffe_with_hold]
} "from {0 0} Q1 reads 0 after clock 1 under MC = 1, not 1"
test divider_planted_hold_switch {
    check_switch_to_3 [dict replace $product ep_tspc_dffe dffe_with_hold]
} "divide by 2 passes through {0 1}, off the divide-by-3 cycle"
test divider_planted_or {
    check_divide_by_3 [dict replace $product ep_gdi_and2 and_as_or]
} "at clock 1 the state is {1 1} with FOUT 0, not {1 0} with FOUT 1"
test divider_planted_pair_ignored {
    check_legal_pair [dict replace $product ep_gdi_mux2a mux_without_pair]
} "MC = MC_N = 0 gives FOUT 0, not x"

puts "garbled input"
test_error divider_garbled_start {run_divider $product {0 2} {0}} "start state {0 2} is not two binary values"
test_error divider_garbled_start_length {run_divider $product {0 0 1} {0}} "start state {0 0 1} is not two binary values"
test_error divider_garbled_mc {run_divider $product {0 0} {0 2}} "MC = 2 at clock 2 is not 0 or 1"
test_error divider_garbled_mc_unknown {run_divider $product {1 1} {x}} "MC = x at clock 1 is not 0 or 1"

harness_done
