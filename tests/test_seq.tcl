# sequential characteriser tests

source [file join [file dirname [info script]] harness.tcl]
foreach part {setup logic deck results wave sequential} {
    source [file join $::harness_root char $part.tcl]
}
source [file join $::harness_root tests decks.tcl]

set cases [file join $::harness_root tests cases seq]

# compare the value of a script with a glob pattern
proc test_match {name script pattern} {
    if {[catch {uplevel 1 $script} got]} {
        harness_result $name 0 "error: $got"
        return
    }
    harness_result $name [string match $pattern $got] "got {$got}, expected a match of {$pattern}"
}

# Q moving through the middle at a time in ns, with a 0.2 ns ramp
proc rise_through {middle} {
    deck_trace [list 0 0 [expr {$middle - 0.1}] 0 [expr {$middle + 0.1}] 3.3 13 3.3]
}
proc fall_through {middle} {
    deck_trace [list 0 3.3 [expr {$middle - 0.1}] 3.3 [expr {$middle + 0.1}] 0 13 0]
}

# pass rule of a rising Q at a CLK edge at 9 ns, keys replaced by arguments
proc rule {args} {
    dict merge {vdd 3.3 old 0 new 1 reference 9e-9 keep_from 3e-9 keep_until 9e-9 phase_end 12.9e-9} $args
}

# verdict as "pass" and the delay in ps, or "fail" and the reason
proc outcome {wave spec} {
    set verdict [char::judge $wave q $spec]
    if {[dict get $verdict pass]} {
        return [list pass [format %.1f [expr {[dict get $verdict delay] * 1e12}]]]
    }
    return [list fail [dict get $verdict reason]]
}

# points rounded for comparison
proc rounded {points} {
    lmap point $points {lmap number $point {format %.6g $number}}
}

# Verdicts of trials against a threshold per bracket: a value passes at
# or above its threshold, or at or below it where the sense is below.
# Every call is kept in calls.
set calls {}
proc threshold_verdicts {limits trials} {
    lappend ::calls $trials
    lmap trial $trials {
        lassign $trial index value
        lassign [lindex $limits $index] threshold sense
        expr {$sense eq "above" ? $value >= $threshold : $value <= $threshold}
    }
}

# evaluator that drops a verdict once the ends are judged
proc dropping_verdicts {limits trials} {
    set verdicts [threshold_verdicts $limits $trials]
    if {[llength $::calls] > 1} {
        return [lrange $verdicts 0 end-1]
    }
    return $verdicts
}

# results that are not within the resolution on the passing side
proc off_target {results limits resolution} {
    set wrong {}
    foreach value $results limit $limits {
        lassign $limit threshold sense
        set gap [expr {$sense eq "above" ? $value - $threshold : $threshold - $value}]
        if {$gap < 0 || $gap > $resolution} {
            lappend wrong $value
        }
    }
    return $wrong
}

# bisect with a fresh call record
proc run_bisect {brackets limits resolution steps {evaluator threshold_verdicts}} {
    set ::calls {}
    char::bisect $brackets [list $evaluator $limits] $resolution $steps
}

puts "pass rule of a constraint point"
test seq_judge_rise {outcome [rise_through 9.2] [rule]} {pass 200.0}
test seq_judge_fall {outcome [fall_through 9.2] [rule old 1 new 0]} {pass 200.0}
test_match seq_judge_stalls_at_middle {outcome [deck_trace {0 0 9.1 0 9.3 1.65 13 1.65}] [rule]} \
    "fail {1.650 V at the end of the phase, not within 10 % of 3.3 V}"
test_match seq_judge_stalls_below_middle {outcome [deck_trace {0 0 9.1 0 9.3 1.6 13 1.6}] [rule]} \
    "fail {no last crossing of the middle towards the new value}"
test_match seq_judge_unsettled {outcome [deck_trace {0 0 9.1 0 12.9 2.8 13 2.8}] [rule]} \
    "fail {2.800 V at the end of the phase*}"
test seq_judge_settled_inside_band {lindex [outcome [deck_trace {0 0 9.1 0 9.3 3.0 13 3.0}] [rule]] 0} pass

# relaxed delay of 200 ps, so 220 ps at most
test seq_judge_push_out_over {lindex [outcome [rise_through 9.2205] [rule relaxed 200e-12]] 0} fail
test seq_judge_push_out_reason {outcome [rise_through 9.2205] [rule relaxed 200e-12]} \
    "fail {delay 0.2205 ns is more than 10 % over the relaxed 0.2 ns}"
test seq_judge_push_out_inside {outcome [rise_through 9.2195] [rule relaxed 200e-12]} {pass 219.5}
test seq_judge_relaxed_empty {outcome [rise_through 9.5] [rule relaxed {}]} {pass 500.0}

# A negative relaxed delay of -100 ps allows -90 ps at most, and a
# crossing before the reference but after keep_until counts.
test seq_judge_negative_relaxed_inside {outcome [rise_through 8.9095] [rule keep_until 8.0e-9 relaxed -100e-12]} {pass -90.5}
test seq_judge_negative_relaxed_over {lindex [outcome [rise_through 8.9105] [rule keep_until 8.0e-9 relaxed -100e-12]] 0} fail
test_match seq_judge_crossing_before_keep {outcome [rise_through 7.9] [rule keep_until 8.0e-9]} "fail {left the old rail by * V before 8 ns}"

# A window input such as E of ep_tspc_dffe can drop Q while CLK is high;
# the run then ends at the captured 0 in time but must still fail.
test_match seq_judge_drop_before_edge {outcome [deck_trace {0 3.3 5.0 3.3 5.2 0 13 0}] [rule old 1 new 0]} \
    "fail {left the old rail by 3.300 V before 9 ns}"
test_match seq_judge_glitch_before_edge {
    outcome [deck_trace {0 3.3 5.0 3.3 5.2 0 6.0 0 6.2 3.3 9.1 3.3 9.3 0 13 0}] [rule old 1 new 0]
} "fail {left the old rail by 3.300 V before 9 ns}"
test_match seq_judge_drop_between_samples {outcome [deck_trace {0 3.3 8.5 3.3 10.1 0 13 0}] [rule old 1 new 0]} \
    "fail {left the old rail by * V before 9 ns}"
test seq_judge_first_store_skipped {outcome [deck_trace {0 0 1.0 0 1.2 3.3 9.1 3.3 9.3 0 13 0}] [rule old 1 new 0]} {pass 200.0}
test_match seq_judge_first_store_kept {
    outcome [deck_trace {0 0 1.0 0 1.2 3.3 9.1 3.3 9.3 0 13 0}] [dict remove [rule old 1 new 0] keep_from]
} "fail {left the old rail by 3.300 V before 9 ns}"

# A flip-flop's old value must hold until its capturing edge begins: a
# CLK ramp of 1.333 ns (0.8 ns from 20 to 80 %) centred at 9 ns begins at
# 8.333 ns. A latch holds until its data edge, the reference.
foreach kind {arc setup hold pulse_high pulse_low} {
    test seq_keep_until_edge_$kind {
        format %.4f [dict get [char::seq_run ep_tspc_dff $kind slew 0.8 data_slew 0.05 from {D 0} to {D 1} after {D 0} value 1.0 pin D] keep]
    } 8.3333
}
test seq_keep_latch {
    set run [char::seq_run ep_tspc_latch pulse_low slew 0.8 from {D 0} to {D 1} value 1.0]
    expr {[dict get $run keep] == [dict get $run reference]}
} 1
# Q that starts to rise 0.1 ns before the middle of a slow edge (0.8 V at
# 9 ns) answers the edge: it passes when the old value must hold until
# the edge begins, and fails when it must hold until the edge's middle.
set early [deck_trace {0 0 8.9 0 9.0 0.8 9.2 3.3 13 3.3}]
test seq_judge_early_answer {outcome $early [rule keep_until 8.333e-9]} {pass 68.0}
test_match seq_judge_early_answer_middle {outcome $early [rule]} "fail {left the old rail by 0.800 V before 9 ns}"
# a drop that starts before the edge begins still fails
test_match seq_judge_drop_before_slow_edge {outcome [deck_trace {0 3.3 8.2 3.3 8.3 2.8 8.4 0 13 0}] [rule old 1 new 0 keep_until 8.333e-9]} \
    "fail {left the old rail by * V before 8.333 ns}"

# last crossing of the middle
test_match seq_judge_crosses_back {outcome [deck_trace {0 0 9.1 0 9.3 3.3 10 3.3 10.2 0 13 0}] [rule]} \
    "fail {no last crossing of the middle towards the new value}"
test seq_judge_crosses_back_and_forth {
    outcome [deck_trace {0 0 9.1 0 9.3 3.3 10 3.3 10.2 0 10.4 0 10.6 3.3 13 3.3}] [rule]
} {pass 1500.0}

# the rule that decides each failing verdict, and none for a pass
test seq_judge_rules {
    lmap case [list [list [rise_through 9.2205] [rule relaxed 200e-12]] [list [rise_through 7.9] [rule keep_until 8.0e-9]] \
        [list [deck_trace {0 0 9.1 0 9.3 3.3 10 3.3 10.2 0 13 0}] [rule]] [list [deck_trace {0 0 9.1 0 9.3 2.5 13 2.5}] [rule]] \
        [list [rise_through 9.2195] [rule relaxed 200e-12]]] {
        dict get [char::judge [lindex $case 0] q [lindex $case 1]] rule
    }
} {push old crossing settled {}}

# every key but keep_from and relaxed is needed
foreach key {vdd old new reference keep_until phase_end} {
    test_error seq_judge_needs_$key {char::judge [rise_through 9.2] q [dict remove [rule] $key]} \
        "the pass rule needs '$key'"
}

puts "bisection"
set above {{0.1234 above}}
test_error seq_bisect_always_passes {run_bisect {{1.0 0.0}} {{-1 above}} 0.001 14} \
    "bracket 0 (1.0 to 0.0) does not change sense: passes at 1.0 and passes at 0.0"
test_error seq_bisect_always_fails {run_bisect {{1.0 0.0}} {{2 above}} 0.001 14} \
    "bracket 0 (1.0 to 0.0) does not change sense: fails at 1.0 and fails at 0.0"
test_error seq_bisect_reversed_ends {run_bisect {{0.0 1.0}} $above 0.001 14} \
    "bracket 0 (0.0 to 1.0) does not change sense: fails at 0.0 and passes at 1.0"
test_error seq_bisect_second_bracket_same {run_bisect {{1.0 0.0} {1.0 0.5}} {{0.1234 above} {0.1234 above}} 0.001 14} \
    "bracket 1 (1.0 to 0.5) does not change sense*"
test seq_bisect_same_sense_ends_only {
    catch {run_bisect {{1.0 0.0}} {{-1 above}} 0.001 14}
    llength $::calls
} 1
test seq_bisect_threshold {off_target [run_bisect {{1.0 0.0}} $above 0.001 14] $above 0.001} {}
test seq_bisect_threshold_below {off_target [run_bisect {{0.0 1.0}} {{0.1234 below}} 0.001 14] {{0.1234 below}} 0.001} {}
test seq_bisect_one_bracket_one_result {llength [run_bisect {{1.0 0.0}} $above 0.001 14]} 1

# 1.0 halved ten times is 0.00098, within 0.001
test seq_bisect_exact_steps {off_target [run_bisect {{1.0 0.0}} $above 0.001 10] $above 0.001} {}
test_error seq_bisect_too_few_steps {run_bisect {{1.0 0.0}} $above 0.001 9} "bisection of bracket 0 did not reach 0.001 in 9 steps"
test_error seq_bisect_no_steps {run_bisect {{1.0 0.0}} $above 0.001 0} "bisection needs a resolution above 0 and at least one step"
test_error seq_bisect_no_resolution {run_bisect {{1.0 0.0}} $above 0 14} "bisection needs a resolution above 0 and at least one step"
test seq_bisect_no_brackets {run_bisect {} {} 0.001 14} {}

# several brackets at once
set rising {{0.1234 above} {0.5678 above}}
set falling {{0.5678 above} {0.1234 above}}
set mixed {{0.1234 above} {0.5678 below}}
test seq_bisect_several {off_target [run_bisect {{1.0 0.0} {1.0 0.0}} $rising 0.001 14] $rising 0.001} {}
test seq_bisect_several_reversed {off_target [run_bisect {{1.0 0.0} {1.0 0.0}} $falling 0.001 14] $falling 0.001} {}
test seq_bisect_several_mixed_sense {off_target [run_bisect {{1.0 0.0} {0.0 1.0}} $mixed 0.001 14] $mixed 0.001} {}
test seq_bisect_several_one_call_a_step {
    run_bisect {{1.0 0.0} {1.0 0.0}} $rising 0.001 14
    lmap call $::calls {llength $call}
} {4 2 2 2 2 2 2 2 2 2 2}

# 3.0 needs twelve halvings and 1.0 ten, so the last two steps have one trial
test seq_bisect_unequal_widths {off_target [run_bisect {{3.0 0.0} {1.0 0.0}} $falling 0.001 14] $falling 0.001} {}
test seq_bisect_closed_brackets_rest {
    run_bisect {{3.0 0.0} {1.0 0.0}} $falling 0.001 14
    lmap call $::calls {llength $call}
} {4 2 2 2 2 2 2 2 2 2 2 1 1}
test_error seq_bisect_unequal_too_few_steps {run_bisect {{3.0 0.0} {1.0 0.0}} $falling 0.001 11} \
    "bisection of bracket 0 did not reach 0.001 in 11 steps"

# evaluators with the wrong number of verdicts
test_error seq_bisect_short_at_ends {
    char::bisect {{1.0 0.0}} [list apply {{trials} {list 1}}] 0.001 14
} "the evaluator returned 1 verdicts for 2 trials"
test_error seq_bisect_long_at_ends {
    char::bisect {{1.0 0.0}} [list apply {{trials} {list 1 0 0}}] 0.001 14
} "the evaluator returned 3 verdicts for 2 trials"
test_error seq_bisect_short_in_steps {run_bisect {{1.0 0.0} {1.0 0.0}} $rising 0.001 14 dropping_verdicts} \
    "the evaluator returned 1 verdicts for 2 trials"

puts "warm search"
# one problem of a stub simulator whose edge lies at a known value
proc run_search {problem limits {doublings 8} {resolution 0.002}} {
    set ::calls {}
    lindex [char::search [list $problem] [list threshold_verdicts $limits] $resolution 14 $doublings] 0
}
proc warm {guess width} {
    dict create passing 2.0 failing -1.0 guess $guess width $width
}

# a guess 0.6 ps above the edge: the guess passes, one step of 4 ps
# below (the width of 3 ps rounded up to the resolution times a power of
# two) fails, and one halving closes the bracket to 2 ps
set found [run_search [warm 0.124 0.003] $above]
test seq_search_holds {off_target [list [dict get $found value]] $above 0.002} {}
test seq_search_holds_runs {list [dict get $found runs] [dict get $found doublings]} {3 0}
test seq_search_holds_trials {lmap call $::calls {lmap trial $call {format %.4f [lindex $trial 1]}}} {0.1240 0.1200 0.1220}
test seq_search_below_guess {off_target [list [dict get [run_search [warm 0.122 0.003] $above] value]] $above 0.002} {}

# A guess 73 ps below the edge steps up by 4, 8, 16, 32 and 64 ps; the
# fourth doubling reaches 0.174, past the edge.
set found [run_search [warm 0.05 0.003] $above 4]
test seq_search_widens {off_target [list [dict get $found value]] $above 0.002} {}
test seq_search_widens_doublings {dict get $found doublings} 4
test seq_search_widens_steps {lmap call [lrange $::calls 0 5] {format %.3f [lindex $call 0 1]}} {0.050 0.054 0.062 0.078 0.110 0.174}
test_error seq_search_cannot_widen {run_search [warm 0.05 0.003] $above 3} \
    "bracket 0 did not hold its edge within 3 doublings of the step from 0.05"
test_error seq_search_no_doublings {run_search [warm 0.05 0.003] $above 0} \
    "bracket 0 did not hold its edge within 0 doublings of the step from 0.05"
test seq_search_widens_down {
    off_target [list [dict get [run_search [warm 0.2 0.003] $above 5] value]] $above 0.002
} {}

# the failing side above the passing side
set below {{0.1234 below}}
test seq_search_sense_below {
    off_target [list [dict get [run_search [dict create passing -1.0 failing 2.0 guess 0.2 width 0.003] $below] value]] $below 0.002
} {}

# never past a cold end: an edge beyond the passing end, or one beyond
# the failing end, fails at that end instead of returning a bound
test_error seq_search_past_passing_end {run_search [warm 1.9 0.05] {{2.5 above}}} \
    "bracket 0 (2.0 to -1.0) fails at its passing end 2.0"
test_error seq_search_past_failing_end {run_search [warm -0.9 0.05] {{-1.5 above}}} \
    "bracket 0 (2.0 to -1.0) passes at its failing end -1.0"
test seq_search_guess_clamped {
    run_search [warm 3.0 0.05] $above
    format %.3f [lindex $::calls 0 0 1]
} 2.000

# cold and warm problems together, one evaluator call a step
test seq_search_cold_and_warm {
    set ::calls {}
    set found [char::search [list [dict create passing 1.0 failing 0.0] [warm 0.5678 0.003]] [list threshold_verdicts $rising] 0.001 14 8]
    list [off_target [lmap result $found {dict get $result value}] $rising 0.001] [lindex $::calls 0]
} {{} {{0 1.0} {0 0.0} {1 0.5678}}}
test seq_search_runs_each {
    set found [char::search [list [dict create passing 1.0 failing 0.0] [warm 0.5678 0.003]] [list threshold_verdicts $rising] 0.001 14 8]
    lmap result $found {dict get $result runs}
} {12 4}

# garbled problems
test_error seq_search_no_width {run_search [warm 0.1 0] $above} "problem 0 has a guess of '0.1' and a width of '0'"
test_error seq_search_word_guess {run_search [warm early 0.003] $above} "problem 0 has a guess of 'early' and a width of '0.003'"
test_error seq_search_no_failing_end {run_search [dict create passing 2.0 guess 0.1 width 0.003] $above} \
    "problem 0 has no number for its failing end"
test_error seq_search_equal_ends {run_search [dict create passing 1.0 failing 1.0] $above} "problem 0 has equal ends (1.0)"
test_error seq_search_short_verdicts {
    char::search [list [warm 0.1 0.003]] [list apply {{trials} {list}}] 0.002 14 8
} "the evaluator returned 0 verdicts for 1 trials"

puts "scored search"
# A stub whose score is a curve through zero at a known edge: ln of a
# push-out that grows as 1 / (x - m) towards a point m 10 ps past the
# edge on the failing side, as a latch's resolving time does, with no
# score from m on. kind linear is a straight line, flat a score of -1 or
# 1 alone, wrong a score whose sign disagrees with the verdict, and
# backwards one that falls towards the failing side.
proc scored_verdicts {limits kind trials} {
    lappend ::calls $trials
    lmap trial $trials {
        lassign $trial index value
        lassign [lindex $limits $index] threshold sense
        set gap [expr {$sense eq "above" ? $threshold - $value : $value - $threshold}]
        set pass [expr {$gap <= 0}]
        switch -- $kind {
            curve {set score [expr {$gap < 0.010 ? log(0.010 / (0.010 - $gap)) : ""}]}
            linear {set score [expr {$gap / 0.010}]}
            flat {set score [expr {$pass ? -1 : 1}]}
            wrong {set score [expr {$pass ? 1 : -1}]}
            backwards {set score [expr {$pass ? -$gap / 0.010 - 1 : -$gap / 0.010 + 1}]}
        }
        list $pass {*}$score
    }
}
proc run_scored {problem limits kind {steps 14} {doublings 8}} {
    set ::calls {}
    lindex [char::search [list $problem] [list scored_verdicts $limits $kind] 0.002 $steps $doublings] 0
}

# A straight score: the guess passes, one step below fails, and the aim
# between their scores falls on the edge. A trial 0.9 ps below the aim
# fails and one 1.9 ps above that passes: four runs where halving the
# 64 ps bracket takes seven.
set found [run_scored [warm 0.160 0.064] $above linear]
test seq_scored_holds {off_target [list [dict get $found value]] $above 0.002} {}
test seq_scored_runs {list [dict get $found runs] [dict get $found aimed]} {4 2}
test seq_scored_trials {lmap call $::calls {format %.4f [lindex $call 0 1]}} {0.1600 0.0960 0.1225 0.1244}
test seq_scored_plain_runs {dict get [run_search [warm 0.160 0.064] $above] runs} 7

# the curve: the step below lands past m and has no score, so the aim
# comes from the guess and later passing trials
set found [run_scored [warm 0.160 0.064] $above curve]
test seq_scored_curve {off_target [list [dict get $found value]] $above 0.002} {}
test seq_scored_curve_fewer {expr {[dict get $found runs] < 7}} 1

# the failing side above the passing side, and an edge that the steps
# must widen to reach, which two passing scores aim at
set below {{0.1234 below}}
set found [run_scored [dict create passing -1.0 failing 2.0 guess 0.0 width 0.003] $below curve]
test seq_scored_sense_below {off_target [list [dict get $found value]] $below 0.002} {}
test seq_scored_aims_outside {expr {[dict get $found aimed] >= 1 && [dict get $found runs] < [dict get [run_search [dict create passing -1.0 failing 2.0 guess 0.0 width 0.003] $below] runs]}} 1

# a straight score and a flat one still find the edge
test seq_scored_flat {off_target [list [dict get [run_scored [warm 0.160 0.064] $above flat] value]] $above 0.002} {}

# Scores that disagree with their verdicts are set aside, so the search
# halves as with none; scores that fall towards the failing side give no
# aim between two points of one side and a misleading one across the
# bracket, whose misses bring halvings.
test seq_scored_wrong_set_aside {
    set found [run_scored [warm 0.160 0.064] $above wrong]
    list [off_target [list [dict get $found value]] $above 0.002] [dict get $found aimed] [dict get $found runs]
} {{} 0 7}
test seq_scored_backwards {
    set found [run_scored [warm 0.160 0.064] $above backwards]
    off_target [list [dict get $found value]] $above 0.002
} {}

# Bounds: a search aims only in the first half of its trials inside the
# bracket, so three trials let the two aimed ones close it, where with
# two the second halves and one more is needed; a scored evaluator that
# answers with a word or three items fails.
test seq_scored_steps_enough {dict get [run_scored [warm 0.160 0.064] $above linear 3] runs} 4
test_error seq_scored_steps_short {run_scored [warm 0.160 0.064] $above linear 2} \
    "bisection of bracket 0 did not reach 0.002 in 2 steps"

# A search whose scores aim just inside the passing end each time, as a
# slow data edge that fails by settling late gives, still halves: the
# second aimed trial that leaves more than half the bracket is followed
# by a halving, so 64 ps close within 3 trials a halving.
proc creeping_verdicts {trials} {
    lappend ::calls $trials
    lmap trial $trials {
        lassign $trial index value
        set pass [expr {$value >= 0.1234}]
        list $pass [expr {$pass ? -0.5 - ($value - 0.1234) : 5.0}]
    }
}
test seq_scored_creeping {
    set ::calls {}
    set found [lindex [char::search [list [warm 0.160 0.064]] creeping_verdicts 0.002 24 8] 0]
    list [off_target [list [dict get $found value]] $above 0.002] [expr {[dict get $found runs] <= 2 + 3 * 5}]
} {{} 1}
test_error seq_scored_creeping_bounded {
    char::search [list [warm 0.160 0.064]] creeping_verdicts 0.002 5 8
} "bisection of bracket 0 did not reach 0.002 in 5 steps"
test_error seq_scored_garbled_score {
    char::search [list [warm 0.1 0.003]] [list apply {{trials} {list {1 high}}}] 0.002 14 8
} "the evaluator returned '1 high' for problem 0 at 0.1"
test_error seq_scored_garbled_verdict {
    char::search [list [warm 0.1 0.003]] [list apply {{trials} {list {yes -1.0}}}] 0.002 14 8
} "the evaluator returned 'yes -1.0' for problem 0 at 0.1"
test_error seq_scored_three_items {
    char::search [list [warm 0.1 0.003]] [list apply {{trials} {list {1 -1.0 2.0}}}] 0.002 14 8
} "the evaluator returned '1 -1.0 2.0' for problem 0 at 0.1"

# The push-out score against a hand calculation: a relaxed delay of 200 ps allows 20 ps;
# 220 ps scores ln 1 = 0 and 240 ps ln 2 = 0.693. A negative relaxed
# delay of -200 ps allows 20 ps as well. No delay, a delay at or under
# the relaxed one and a push-out under 0.02 ps give no score.
test seq_push_score_limit {expr {abs([char::push_score 220e-12 200e-12]) < 1e-9}} 1
test seq_push_score_twice {format %.3f [char::push_score 240e-12 200e-12]} 0.693
test seq_push_score_half {format %.3f [char::push_score 210e-12 200e-12]} -0.693
test seq_push_score_negative_relaxed {format %.3f [char::push_score -160e-12 -200e-12]} 0.693
test seq_push_score_no_delay {char::push_score {} 200e-12} {}
test seq_push_score_earlier {char::push_score 190e-12 200e-12} {}
test seq_push_score_tiny {char::push_score 200.01e-12 200e-12} {}
test seq_push_score_just_counted {expr {[char::push_score 200.03e-12 200e-12] < 0}} 1

puts "waveform files"
set good [file join $cases good.txt]
test seq_read_wave_columns {dict keys [char::read_wave $good]} {time v(clk) v(q) i(vclk)}
test seq_read_wave_time {dict get [char::read_wave $good] time} {0.000000e+00 1.000000e-09 2.000000e-09}
test seq_read_wave_values {dict get [char::read_wave $good] v(q)} {3.300000e+00 3.300000e+00 0.000000e+00}
test seq_read_wave_negative {lindex [dict get [char::read_wave $good] i(vclk)] 1} -1.250000e-06
test seq_column_by_pin {char::column [char::read_wave $good] Q} {3.300000e+00 3.300000e+00 0.000000e+00}
test_error seq_column_missing {char::column [char::read_wave $good] q_n} "the waveform has no column q_n"
test_error seq_read_wave_garbled {char::read_wave [file join $cases garbled.txt]} "*garbled.txt:3: '1.2e-1O' is not a number"
test_error seq_read_wave_missing_column {char::read_wave [file join $cases missing_column.txt]} \
    "*missing_column.txt:3: 2 values for 3 columns"
test_error seq_read_wave_no_time {char::read_wave [file join $cases no_time.txt]} "*no_time.txt does not start with a time column"
test_error seq_read_wave_header_only {char::read_wave [file join $cases header_only.txt]} "*header_only.txt holds no waveform"
test_error seq_read_wave_missing_file {char::read_wave [file join $cases nowhere.txt]} "cannot read the waveform *nowhere.txt"

puts "crossings, values, integrals and departures"
set zigzag [deck_trace {0 0 1 3.3 2 0 3 3.3}]

# crossings with times in ns
proc crossing_ns {found} {
    lmap crossing $found {list [format %.4g [expr {[lindex $crossing 0] * 1e9}]] [lindex $crossing 1]}
}
test seq_crossings {crossing_ns [char::crossings $zigzag q 1.65]} {{0.5 rise} {1.5 fall} {2.5 rise}}
test seq_crossings_after {crossing_ns [char::crossings $zigzag q 1.65 1e-9]} {{1.5 fall} {2.5 rise}}
test seq_crossings_other_level {crossing_ns [char::crossings $zigzag q 0.33 2e-9]} {{2.1 rise}}
test seq_crossings_sample_on_level {crossing_ns [char::crossings [deck_trace {0 0 1 1.65 2 3.3}] q 1.65]} {{1 rise}}
test seq_crossings_none {char::crossings [deck_trace {0 0 1 1.0 2 0.5}] q 1.65} {}
test seq_value_at_sample {char::value_at $zigzag q 1e-9} 3.3
test seq_value_at_between {format %.4f [char::value_at $zigzag q 1.25e-9]} 2.4750
test seq_value_at_end {char::value_at $zigzag q 3e-9} 3.3
test_error seq_value_at_before {char::value_at $zigzag q -1e-9} "time -1e-9 lies outside the waveform"
test_error seq_value_at_after {char::value_at $zigzag q 4e-9} "time 4e-9 lies outside the waveform"

# triangle of 2 mA peak over 2 ns: 2 pC, and 1.5 pC from 0.5 to 1.5 ns
set triangle [dict create time {0 1e-9 2e-9} i(vvdd) {0 2e-3 0}]
test seq_integral_triangle {format %.6e [char::integral $triangle i(vvdd) 0 2e-9]} 2.000000e-12
test seq_integral_middle {format %.6e [char::integral $triangle i(vvdd) 0.5e-9 1.5e-9]} 1.500000e-12
test seq_integral_first_half {format %.6e [char::integral $triangle i(vvdd) -1e-9 1e-9]} 1.000000e-12
test seq_integral_empty_span {char::integral $triangle i(vvdd) 3e-9 4e-9} 0.0

set drift [deck_trace {0 3.3 1 3.1 2 2.9 3 0.2}]
test seq_departure {format %.3f [char::departure $drift q 3.3 0 3e-9]} 3.100
test seq_departure_span {format %.3f [char::departure $drift q 3.3 0 2e-9]} 0.400
test seq_departure_none {char::departure $drift q 3.3 4e-9 5e-9} 0.0

puts "source and clock pulse points"
test seq_source_one_edge {rounded [char::source_points 0 {{2.0 0.2 1}}]} {{0 0} {1.9 0} {2.1 1}}
test seq_source_sorted {rounded [char::source_points 1 {{5.0 0.5 1} {2.0 0.5 0}}]} {{0 1} {1.75 1} {2.25 0} {4.75 0} {5.25 1}}
test_error seq_source_overlap {char::source_points 0 {{2.0 0.4 1} {2.3 0.4 0}}} "edges of a source overlap at 2.3 ns"
test seq_source_same_level {char::source_points 0 {{2.0 0.2 0}}} {{0 0}}
test seq_source_same_level_between {rounded [char::source_points 0 {{1.0 0.2 1} {2.0 0.2 1} {3.0 0.2 0}}]} \
    {{0 0} {0.9 0} {1.1 1} {2.9 1} {3.1 0}}

set start {{0 0}}
test seq_pulse_wide {rounded [char::pulse_points $start 0 5.0 2.0 0.5]} {{0 0} {4.75 0} {5.25 1} {6.75 1} {7.25 0}}
test seq_pulse_wide_low {rounded [char::pulse_points {{0 1}} 1 5.0 2.0 0.5]} {{0 1} {4.75 1} {5.25 0} {6.75 0} {7.25 1}}

# peak share 0.5 + width / (2 ramp), where the two ramps meet
test seq_pulse_narrow {rounded [char::pulse_points $start 0 5.0 0.2 0.5]} {{0 0} {4.75 0} {5.1 0.7} {5.45 0}}
test seq_pulse_narrow_low {rounded [char::pulse_points {{0 1}} 1 5.0 0.2 0.5]} {{0 1} {4.75 1} {5.1 0.3} {5.45 1}}
test seq_pulse_negative {rounded [char::pulse_points $start 0 5.0 -0.2 0.5]} {{0 0} {4.75 0} {4.9 0.3} {5.05 0}}
test seq_pulse_narrow_on_ramps {
    lassign [lindex [char::pulse_points $start 0 5.0 0.2 0.5] 2] time share
    list [format %.6f [expr {($time - 4.75) / 0.5}]] [format %.6f [expr {1 - ($time - (5.2 - 0.25)) / 0.5}]] [format %.6f $share]
} {0.700000 0.700000 0.700000}
test seq_pulse_minus_ramp {char::pulse_points $start 0 5.0 -0.5 0.5} $start
test seq_pulse_below_minus_ramp {char::pulse_points $start 0 5.0 -1.0 0.5} $start
test_error seq_pulse_overlap {char::pulse_points {{0 0} {4.9 1}} 1 5.0 2.0 0.5} "a clock pulse overlaps the edge before it"

puts "stored values of ep_tspc_dffe"
set dffe [char::cell ep_tspc_dffe]
test seq_cell_dffe {lmap key {kind clock next_state window} {dict get $dffe $key}} {ff CLK {D | !E} E}
test seq_cell_latch {lmap key {kind clock data_in} {dict get [char::cell ep_tspc_latch] $key}} {latch CLK D}
test_error seq_cell_unknown {char::cell nokit_dff} "cell nokit_dff is not in the characterisation table*"
test seq_next_value_dffe {
    lmap inputs {{D 0 E 0} {D 1 E 0} {D 0 E 1} {D 1 E 1}} {char::next_value $dffe $inputs}
} {1 1 0 1}
test seq_next_value_latch {
    lmap inputs {{D 0} {D 1}} {char::next_value [char::cell ep_tspc_latch] $inputs}
} {0 1}
test seq_output_levels {
    list [char::output_level $dffe Q 1] [char::output_level $dffe Q_N 1] [char::output_level $dffe Q 0] [char::output_level $dffe Q_N 0]
} {1 0 0 1}
test_error seq_output_level_other {char::output_level [dict set dffe functions Q "D"] Q 1} \
    "output Q of ep_tspc_dffe is neither IQ nor IQN"

# Point the characteriser's root at a copy that holds only the port
# netlists, so that the tests need no extracted views under build/.
set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set temporary [file join $base ep_weave_seq_[pid]]
file delete -force $temporary
file mkdir [file join $temporary build extracted] [file join $temporary cells]
foreach name {ep_tspc_dffe ep_tspc_dff} {
    file copy [file join $cases $name.spice] [file join $temporary build extracted $name.spice]
    file copy [file join $cases $name.spice] [file join $temporary cells $name.spice]
}
set kept_root $char::root
set char::root $temporary

test seq_data_inputs {char::data_inputs ep_tspc_dffe} {D E}
test_error seq_data_inputs_no_clock {char::data_inputs ep_tspc_dff} "ep_tspc_dff has no clock input CLK"
test seq_sensitising_d {char::sensitising ep_tspc_dffe D} {{E 1}}
test seq_sensitising_e {char::sensitising ep_tspc_dffe E} {{D 0}}

puts "worst table of several input states"
set sides_ab {a {{0 0} 1 {0 1} 5} b {{0 0} 3 {0 1} 2}}
set sides_ba {b {{0 0} 3 {0 1} 2} a {{0 0} 1 {0 1} 5}}
test seq_worst_table {char::worst_table $sides_ab 1 2 "x (rise"} {{3 5}}
test seq_worst_table_reversed {char::worst_table $sides_ba 1 2 "x (rise"} {{3 5}}
test_error seq_worst_table_missing {char::worst_table {a {{0 0} 1}} 1 2 "arc A to Y (rise"} \
    "arc A to Y (rise, a) has no point at slew index 0, load index 1"

puts "phases of slow data edges"
set weave [char::library ep_weave]
test seq_phase_fast {char::run_phase $weave 1.3333} 4.0
test seq_phase_slow {format %.4f [char::run_phase $weave [char::ramp 12.0 {20 80}]]} 11.2500
set slowest [lindex [dict get $weave gdi_slews] end]

# A setup at its passing end starts its ramp after the storing CLK edge,
# and a hold at its failing end starts its ramp after the captured level
# has arrived, at the slowest data slew.
proc d_points {kind value} {
    set run [char::seq_run ep_tspc_dffe $kind pin D slew 0.05 data_slew $::slowest from {D 0 E 1} to {D 1 E 1} after {D 0 E 1} value $value]
    dict get $run sources D
}
foreach problem [char::seq_problems ep_tspc_dffe] {
    if {[dict get $problem pin] ne "D" || [dict get $problem data_slew] != $slowest || [dict get $problem i] != 0 || [dict get $problem edge] ne "rise"} continue
    dict set ends [dict get $problem kind] [list [dict get $problem passing] [dict get $problem failing]]
}
test seq_phase_setup_passing_starts_late {
    expr {[lindex [d_points setup [lindex [dict get $ends setup] 0]] 1 0] > $char::first_edge + 0.5}
} 1
test seq_phase_hold_failing_after_arrival {
    lassign [d_points hold [lindex [dict get $ends hold] 1]] start arrive leave back
    expr {[lindex $leave 0] > [lindex $arrive 0]}
} 1
test seq_phase_setup_failing_after_edge {
    set run [char::seq_run ep_tspc_dffe setup pin D slew 0.05 data_slew $slowest from {D 0 E 1} to {D 1 E 1} value [lindex [dict get $ends setup] 1]]
    expr {[lindex [dict get $run sources D] 1 0] > [dict get $run reference]}
} 1

puts "relaxed runs of a stub session"
# The stub writes a given waveform for every run, or none at all.
file mkdir [file join $temporary signoff] [file join $temporary session]
foreach name {ep_weave.limits.toml ep_weave_corners.toml} {
    file copy [file join $kept_root signoff $name] [file join $temporary signoff $name]
}
rename char::session_send char::real_session_send
proc char::session_send {sessionVar lines} {
    upvar 1 $sessionVar session
    foreach line $lines {
        if {[regexp {^wrdata (\S+)} $line -> name] && $::stub_wave ne ""} {
            file copy -force $::stub_wave [file join [dict get $session folder] $name]
        }
    }
}
proc stub_problems {wave} {
    set ::stub_wave $wave
    set char::problems [char::seq_problems ep_tspc_dffe]
    set char::relaxed {}
    set char::relaxed_runs 0
    set char::step_count 0
    set char::points {}
    set index 0
    foreach problem $char::problems {
        dict set char::points [dict get $problem table] [list [dict get $problem i] [dict get $problem j]] $index
        incr index
    }
    set char::session [dict create folder [file join $::temporary session] cell ep_tspc_dffe corner tt count 0]
}
test_error seq_relaxed_missing {stub_problems ""; char::seq_relax ep_tspc_dffe tt {0}} \
    "ngspice wrote no waveform for run 0 of relaxed0 (ep_tspc_dffe at tt)*"
test_error seq_relaxed_garbled {stub_problems [file join $cases garbled.txt]; char::seq_relax ep_tspc_dffe tt {0}} \
    "*relaxed0_0.txt:3: '1.2e-1O' is not a number"
test_error seq_relaxed_failing {stub_problems [file join $cases good.txt]; char::seq_relax ep_tspc_dffe tt {0}} \
    "ep_tspc_dffe at tt, setup_rising of D rise (E) at slews 0.05 and 0.05 ns: the relaxed run fails (*)"
test_error seq_relaxed_absent {stub_problems [file join $cases good.txt]; char::seq_evaluate ep_tspc_dffe tt {0} {{0 0.1}}} \
    "ep_tspc_dffe at tt, setup_rising of D rise (E) at slews 0.05 and 0.05 ns: its row has no relaxed run"

# Scores of evaluated runs, with the judge replaced by canned verdicts:
# a pass and a push-out failure are scored, a late settling is not,
# although its delay is known.
rename char::judge char::real_judge
proc char::judge {wave output spec} {
    set verdict [lindex $::canned 0]
    set ::canned [lrange $::canned 1 end]
    return $verdict
}
test seq_evaluate_scores {
    stub_problems [file join $cases good.txt]
    dict set char::relaxed [dict get [lindex $char::problems 0] row] 200e-12
    set ::canned [list {pass 1 delay 210e-12 rule {} reason {}} {pass 0 delay 240e-12 rule push reason late} \
        {pass 0 delay 240e-12 rule settled reason unsettled} {pass 0 delay {} rule crossing reason none}]
    lmap verdict [char::seq_evaluate ep_tspc_dffe tt {0} {{0 0.1} {0 0.2} {0 0.3} {0 0.4}}] {
        lmap item $verdict {format %.3f $item}
    }
} {{1.000 -0.693} {0.000 0.693} 0.000 0.000}
rename char::judge {}
rename char::real_judge char::judge
rename char::session_send {}
rename char::real_session_send char::session_send

puts "parts of a sequential cell"
proc search_counts {} {dict create problems 2 runs 14 relaxed 1 cold 1 widened 3 aimed 2}
set merge_parts [dict create \
    delays {cell ep_tspc_dffe corner tt part delays arcs {} leakage {}} \
    D [dict create cell ep_tspc_dffe corner tt part D constraints {{type setup_rising pin D}} search [search_counts] points {{a}}] \
    E [dict create cell ep_tspc_dffe corner tt part E constraints {{type setup_rising pin E}} search [search_counts] points {{b}}] \
    CLK [dict create cell ep_tspc_dffe corner tt part CLK pulses {high 0.2 low 0.3} search [search_counts] points {{c}}]]
# the parts with one key of one part replaced
proc with_part {name key value} {
    set parts $::merge_parts
    dict set parts $name $key $value
    return $parts
}
test seq_parts {char::seq_parts ep_tspc_dffe} {delays D E CLK}
test seq_merge {
    printed {set merged [char::seq_merge ep_tspc_dffe tt $merge_parts]}
    list [dict get $merged constraints] [dict get $merged pulses] [dict get $merged search] [dict exists $merged part]
} {{{type setup_rising pin D} {type setup_rising pin E}} {high 0.2 low 0.3} {problems 6 runs 42 relaxed 3 cold 3 widened 9 aimed 6} 0}
test seq_merge_report {printed {char::seq_merge ep_tspc_dffe tt $merge_parts}} \
    {{char: ep_tspc_dffe at tt, every part: 6 problems in 42 runs, 7.00 a problem}}
test_error seq_merge_missing {char::seq_merge ep_tspc_dffe tt [dict remove $merge_parts E]} "ep_tspc_dffe at tt: the part E is missing"
test_error seq_merge_garbled {char::seq_merge ep_tspc_dffe tt [dict replace $merge_parts E "cell \{ep_tspc_dffe"]} \
    "ep_tspc_dffe at tt: the part E is not a result dict"
test_error seq_merge_other_cell {char::seq_merge ep_tspc_dffe tt [with_part D cell ep_tspc_dff]} \
    "ep_tspc_dffe at tt: the part D holds cell ep_tspc_dff, not ep_tspc_dffe"
test_error seq_merge_other_corner {char::seq_merge ep_tspc_dffe tt [with_part CLK corner ss]} \
    "ep_tspc_dffe at tt: the part CLK holds corner ss, not tt"
test_error seq_merge_extra {char::seq_merge ep_tspc_dffe tt [dict replace $merge_parts F {}]} "ep_tspc_dffe at tt: F is not a part of the cell"
test_error seq_merge_no_counts {char::seq_merge ep_tspc_dffe tt [dict replace $merge_parts E [dict remove [dict get $merge_parts E] search]]} \
    "ep_tspc_dffe at tt: the part E has no constraints or no search counts"
test_error seq_part_unknown {char::seq_characterise ep_tspc_dffe tt [file join $temporary parts] Q} \
    "ep_tspc_dffe has no part Q; its parts are delays, D, E, CLK"

# restore the root
set char::root $kept_root
file delete -force $temporary

harness_done
