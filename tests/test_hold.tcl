# dynamic hold tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char hold.tcl]

set cases [file join $::harness_root tests cases hold]

# text of a file
proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

puts "cases and decks"
set latch [char::hold_cases ep_tspc_latch tt]
test hold_cases_count {llength $latch} 6
test hold_cases_order {lmap case $latch {list [dict get $case phase] [dict get $case value] [dict get $case data]}} \
    {{low 0 0} {low 1 1} {high 0 1} {high 1 0} {high 0 0} {high 1 1}}
# the latch passes the value D moves to while CLK is low, and shows Q_N
test hold_cases_latch_low {lmap key {from to data rail switches} {dict get [lindex $latch 1] $key}} {0 1 1 0 1}
test hold_cases_latch_high {lmap key {from to data rail switches} {dict get [lindex $latch 3] $key}} {1 0 0 0 0}
test hold_cases_latch_kept {lmap key {from to data rail switches} {dict get [lindex $latch 5] $key}} {1 1 1 0 0}
set dff_cases [char::hold_cases ep_tspc_dff tt]
test hold_cases_dff_count {llength $dff_cases} 8
test hold_cases_dff_high {lmap key {from to data rail} {dict get [lindex $dff_cases 3] $key}} {1 0 0 1}
test hold_cases_dff_kept {lmap key {from to data rail index} {dict get [lindex $dff_cases 7] $key}} {1 1 1 1 7}
test hold_states_latch {char::hold_state_order ep_tspc_latch} {{low 0 0} {low 1 1} {high 0 0} {high 0 1} {high 1 0} {high 1 1}}
# last rise at 12.5 ns, its middle 12.55 ns, and the fall 2.5 ns later
test hold_cases_times {
    lmap case [lrange $dff_cases 0 3] {format "%.2f %.2f %.2f" [dict get $case start] [dict get $case watch] [dict get $case move]}
} {{15.05 17.05 12.80} {15.05 17.05 12.80} {12.55 14.55 12.80} {12.55 14.55 12.80}}
test_error hold_cases_unknown {char::hold_cases nokit_cell tt} "cell nokit_cell has no hold settings*"
test hold_clock {char::hold_clock} "pwl(0 0 2.5n 0 2.6n {vdd} 5n {vdd} 5.1n 0 7.5n 0 7.6n {vdd} 10n {vdd} 10.1n 0 12.5n 0 12.6n {vdd} {tfall} {vdd} {tfall+0.1n} 0)"
test_error hold_ports_other_cell {char::ports ep_tspc_dff [file join $::harness_root build extracted ep_tspc_latch.spice]} \
    "*ep_tspc_latch.spice holds subcircuit ep_tspc_latch, not ep_tspc_dff"
set deck [split [char::hold_deck ep_tspc_dffe ss] \n]
test hold_deck_options {lsearch -all -inline $deck ".option*"} {{.option klu method=gear reltol=1e-4} {.option gmin=1e-15}}
test hold_deck_enable {lsearch -inline $deck "vE *"} "vE E 0 {vdd}"
test hold_deck_runs {llength [lsearch -all $deck "tran *"]} 16
test hold_deck_far {lsearch -inline $deck "tran * 10000012.55n 0 100n"} "tran 0.01n 10000012.55n 0 100n"

puts "times as the report writes them"
test hold_time_ns {char::hold_time 35.94} "35.9 ns"
test hold_time_us {char::hold_time 27832.4} "27.8 us"
test hold_time_longest {char::hold_time 1e7} "10000 us"
test hold_time_round_trip {char::hold_parse_time [char::hold_time 1562.3]} 1560.0
test_error hold_time_garbled {char::hold_parse_time "1.5 ms"} "cannot read the time '1.5 ms'"

puts "least of each cell and phase"
set first [dict create cell ep_tspc_dff phase low value 0 data 1 process tt ns 94300.0 bound 0]
set second [dict create cell ep_tspc_dff phase low value 1 data 0 process sf ns 18500.0 bound 0]
set third [dict create cell ep_tspc_dff phase low value 1 data 1 process sf ns 18400.0 bound 0]
set fields {ns bound process value data}
test hold_least {lmap key $fields {dict get [char::hold_least [list $first $second]] {ep_tspc_dff low} $key}} {18500.0 0 sf 1 0}
test hold_least_reversed {lmap key $fields {dict get [char::hold_least [list $second $first]] {ep_tspc_dff low} $key}} {18500.0 0 sf 1 0}
# the least of each state keeps the data apart, in either order
test hold_least_states {
    dict keys [char::hold_least [list $third $second $first] {cell phase value data}]
} {{ep_tspc_dff low 1 1} {ep_tspc_dff low 1 0} {ep_tspc_dff low 0 1}}
test hold_least_data {lmap key $fields {dict get [char::hold_least [list $second $third]] {ep_tspc_dff low} $key}} {18400.0 0 sf 1 1}
test hold_least_data_reversed {lmap key $fields {dict get [char::hold_least [list $third $second]] {ep_tspc_dff low} $key}} {18400.0 0 sf 1 1}

puts "reading a report"
set expected {
    ep_tspc_dff {
        low_ns 18400.0 low_bound 0 high_ns 22900.0 high_bound 0
        low_0_0_ns 18400.0 low_0_0_bound 0 low_0_1_ns 18500.0 low_0_1_bound 0
        low_1_0_ns 10000000.0 low_1_0_bound 1 low_1_1_ns 10000000.0 low_1_1_bound 1
        high_0_0_ns 10000000.0 high_0_0_bound 1 high_0_1_ns 10000000.0 high_0_1_bound 1
        high_1_0_ns 27800.0 high_1_0_bound 0 high_1_1_ns 22900.0 high_1_1_bound 0
    }
    ep_tspc_latch {
        low_ns 10000000.0 low_bound 1 high_ns 19000.0 high_bound 0
        low_0_0_ns 10000000.0 low_0_0_bound 1 low_1_1_ns 10000000.0 low_1_1_bound 1
        high_0_0_ns 10000000.0 high_0_0_bound 1 high_0_1_ns 10000000.0 high_0_1_bound 1
        high_1_0_ns 23700.0 high_1_0_bound 0 high_1_1_ns 19000.0 high_1_1_bound 0
    }
}
set expected [lmap {cell items} $expected {list $cell [string trim [regsub -all {\s+} $items " "]]}]
set expected [concat {*}$expected]
test hold_read {char::read_holds [file join $cases order_ab.md]} $expected
test hold_read_reversed {char::read_holds [file join $cases order_ba.md]} $expected
test hold_read_bound {dict get [char::read_holds [file join $cases order_ab.md]] ep_tspc_latch low_bound} 1
test_error hold_read_missing {char::read_holds [file join $cases nowhere.md]} "cannot read the dynamic hold report *nowhere.md"
test_error hold_read_no_limits {char::read_holds [file join $cases no_limits.md]} "the report has no '## Limits' section"
test_error hold_read_no_state_limits {char::read_holds [file join $cases no_state_limits.md]} "the report has no '## Limits of each state' section"
test_error hold_read_no_measurements {char::read_holds [file join $cases no_measurements.md]} "the report has no '## Measurements' section"
test_error hold_read_garbled {char::read_holds [file join $cases garbled.md]} \
    "cannot read the time of the measurement line '| ep_tspc_dff | low | 0 | 1 | tt | 94.3S us |  |'"
test_error hold_read_garbled_limit {char::read_holds [file join $cases garbled_limit.md]} \
    "cannot read the limit line '| ep_tspc_dff | high | 22.9 us | | sf | 1 |'"
test_error hold_read_garbled_state_limit {char::read_holds [file join $cases garbled_state_limit.md]} \
    "cannot read the state limit line '| ep_tspc_dff | high | 1 | 1 | 22.9 us |  |'"
test_error hold_read_one_value {char::read_holds [file join $cases one_value.md]} \
    "*one_value.md has no CLK high measurement of ep_tspc_dff with a stored 0 and D at 1"
test_error hold_read_one_phase {char::read_holds [file join $cases one_phase.md]} "*one_phase.md has no CLK high measurement of ep_tspc_dff"
test_error hold_read_not_least {char::read_holds [file join $cases not_least.md]} \
    "*not_least.md: the CLK low limit of ep_tspc_dff is not the least of its measurements"
test_error hold_read_state_not_least {char::read_holds [file join $cases state_not_least.md]} \
    "*state_not_least.md: the CLK high limit of ep_tspc_dff with a stored 1 and D at 0 is not the least of its measurements"
test_error hold_read_state_limit_missing {char::read_holds [file join $cases state_limit_missing.md]} \
    "*state_limit_missing.md has no CLK high limit of ep_tspc_dff with a stored 1 and D at 0"
test_error hold_read_state_not_run {char::read_holds [file join $cases state_not_run.md]} \
    "*state_not_run.md gives a CLK low measurement of ep_tspc_latch with a stored 0 and D at 1, which the runs do not make"
test hold_read_committed {dict keys [char::read_holds [file join $::harness_root doc dynamic_hold.md]]} {ep_tspc_dff ep_tspc_dffe ep_tspc_latch}

puts "reading ngspice output"
# Logs of a full run: ep_tspc_dff and ep_tspc_dffe at sf. Case 3 of
# ep_tspc_dff held through its near run and lost the value in its far
# run, case 2 held throughout, and case 3 of ep_tspc_dffe lost the value
# within its near run.
set dff [char::hold_cases ep_tspc_dff sf]
set lost [lindex $dff 3]
set kept [lindex $dff 2]
set parts [char::hold_segments [slurp [file join $cases dff_sf.txt]] ep_tspc_dff sf 4]
set near_lost [dict get $parts {3 near}]
set far_lost [dict get $parts {3 far}]
set near_kept [dict get $parts {2 near}]
set far_kept [dict get $parts {2 far}]
set lost_words "ep_tspc_dff at sf, CLK high, stored value 1, D at 0"
test hold_result_far {format %.0f [dict get [char::hold_result $near_lost $far_lost $lost] ns]} 27780
test hold_result_bound {dict filter [char::hold_result $near_kept $far_kept $kept] key ns bound} {ns 10000000.0 bound 1}
test hold_result_near {
    set parts [char::hold_segments [slurp [file join $cases dffe_sf.txt]] ep_tspc_dffe sf 4]
    set case [lindex [char::hold_cases ep_tspc_dffe sf] 3]
    format %.2f [dict get [char::hold_result [dict get $parts {3 near}] [dict get $parts {3 far}] $case] ns]
} 41.73
test_error hold_result_far_before_near {
    char::hold_result $near_lost [string map {"far3_leave          =  2.779213e-05" "far3_leave          =  1.0e-06"} $far_lost] $lost
} "$lost_words: the far run lost the value after 987.45 ns, while the near run held it for 2000.0 ns"
test_error hold_result_garbled {char::hold_result $near_lost [string map {"far3_leave          =  2.779213e-05" "far3_leave          =  2.779213e-O5"} $far_lost] $lost} \
    "$lost_words, far run: cannot read the value of far3_leave in *"
test_error hold_result_at_failed {
    char::hold_result [regsub {near3_at\s+=[^\n]*} $near_lost { meas tran near3_at find v(q) at=14.55n failed!}] $far_lost $lost
} "$lost_words, near run: measurement near3_at failed"
test_error hold_result_missing {char::hold_result $near_lost [regsub {far3_leave\s+=[^\n]*} $far_lost {}] $lost} \
    "$lost_words, far run: measurement far3_leave is missing from the ngspice output"
test_error hold_result_worst_off_rail {
    char::hold_result $near_kept [regsub {far2_worst\s+=\s+\S+} $far_kept {far2_worst = 1.8}] $kept
} "ep_tspc_dff at sf, CLK high, stored value 0, D at 1, far run: measurement far2_leave failed although the output reached 1.8 V"
test_error hold_result_short_run {
    char::hold_result $near_kept [regsub {far2_end = \S+} $far_kept {far2_end = 2.0e-03}] $kept
} "*, far run: the run ended at 2.0e-03 s, before its end at *"
test_error hold_result_timestep {char::hold_result $near_kept "doAnalyses: TRAN:  Timestep too small\n$far_kept" $kept} \
    "*, far run: ngspice reports 'doAnalyses: TRAN:  Timestep too small'"
test_error hold_result_wrong_rail {
    char::hold_result [regsub {near2_at\s+=\s+\S+} $near_kept {near2_at = 3.1}] $far_kept $kept
} "*, near run: the output was at 3.1 V when the watch began, *"
test_error hold_result_other_case {char::hold_result $near_kept $far_lost $kept} "*, far run: the log of this run holds far3_* of another"
test_error hold_segments_unfinished {char::hold_segments [string map {"hold done" ""} [slurp [file join $cases dff_sf.txt]]] ep_tspc_dff sf 4} \
    "ep_tspc_dff at sf: ngspice stopped before the end of its deck"
test_error hold_segments_no_run {char::hold_segments [string map {"hold case 1 far" ""} [slurp [file join $cases dff_sf.txt]]] ep_tspc_dff sf 4} \
    "ep_tspc_dff at sf: the ngspice log has no far run of case 1"

puts "runs that stop short (a stand-in for ngspice)"
set char::hold_program [list [info nameofexecutable] [file join $cases fake_ngspice.tcl]]
set char::hold_folder [file join $::harness_root build tests hold runs]
set ::env(HOLD_FAKE) partial
test_error hold_run_unfinished {char::hold_run ep_tspc_dff tt} "ep_tspc_dff at tt: the ngspice log has no far run of case 0 (log *ep_tspc_dff.log)"
set ::env(HOLD_FAKE) status
test_error hold_run_status {char::hold_run ep_tspc_dff tt} "ngspice failed on ep_tspc_dff at tt (log *ep_tspc_dff.log): *"
# the first run fails while the other two still wait
test_error hold_run_stops_others {
    set ::env(HOLD_FAKE) status
    set begun [clock seconds]
    set char::hold_program [list sh -c "if test \$2 = ep_tspc_dff.sp; then exit 1; fi; exec sleep 60" sh]
    catch {char::hold_run {ep_tspc_dff ep_tspc_dffe ep_tspc_latch} tt} message
    if {[clock seconds] - $begun > 30} {
        set message "the run waited for the other two"
    }
    error $message
} "ngspice failed on ep_tspc_dff at tt *"
set char::hold_program nokit_ngspice
test_error hold_run_no_program {char::hold_run ep_tspc_dff tt} "nokit_ngspice is not on PATH"

harness_done
