# toggle-rate, energy and mismatch procedures of the stage's benches

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root benches fmax.tcl]
source [file join $::harness_root benches energy.tcl]
source [file join $::harness_root tools mc.tcl]
proc divider::report {text} {}

# a stage that divides up to a frequency in each mode
proc divides_below {limits asked} {
    set outcomes {}
    dict for {mode frequencies} $asked {
        dict set outcomes $mode [lmap frequency $frequencies {expr {$frequency <= [dict get $limits $mode]}}]
    }
    return $outcomes
}

# a stage that fails inside a band and divides again above it
proc divides_outside {low high asked} {
    set outcomes {}
    dict for {mode frequencies} $asked {
        dict set outcomes $mode [lmap frequency $frequencies {expr {$frequency < $low || $frequency > $high}}]
    }
    return $outcomes
}

# a probe that leaves out one mode
proc only_div3 {asked} {
    return [dict create div3 [lmap frequency [dict get $asked div3] {expr {$frequency <= 1e9}}]]
}

# whether a bracket holds a limit and is no wider than the resolution
proc holds {bracket limit resolution} {
    lassign $bracket low high
    return [expr {$low <= $limit && $high > $limit && $high / $low <= $resolution}]
}

# a probe that answers with a word
proc garbled_probe {asked} {
    dict map {mode frequencies} $asked {list x}
}

puts "the first pass of the search"
test fmax_scan_grid {lmap f [fmax::scan_grid 250e6 4e9 3.2] {format %.3f [expr {$f / 1e9}]}} {0.250 0.800 2.560 4.000}
test fmax_scan_grid_exact_end {lmap f [fmax::scan_grid 1.0 4.0 2.0] {format %.3f $f}} {1.000 2.000 4.000}

puts "search on stages of known limits"
set range {250e6 4e9}
set limits {div3 1.3e9 div2 1.1e9}
set brackets [fmax::search [list divides_below $limits] {div3 div2} $range 3.2 1.01 7]
test fmax_search_div3 {holds [dict get $brackets div3] 1.3e9 1.01} 1
test fmax_search_div2 {holds [dict get $brackets div2] 1.1e9 1.01} 1
# 0.25, 0.8 and 2.56 GHz, then seven halvings of the ratio 3.2
test fmax_search_runs {list [lindex [dict get $brackets div3] 2] [lindex [dict get $brackets div2] 2]} {10 10}
# the same limits the other way round give each mode its own figure
set brackets [fmax::search [list divides_below {div3 1.1e9 div2 1.3e9}] {div3 div2} $range 3.2 1.01 7]
test fmax_search_swapped_div3 {holds [dict get $brackets div3] 1.1e9 1.01} 1
test fmax_search_swapped_div2 {holds [dict get $brackets div2] 1.3e9 1.01} 1
# Limits in the first and the last interval of the first pass: 2 and 4
# frequencies of it, then 7 and 6 halvings; the mode that ends first asks
# for nothing more.
set brackets [fmax::search [list divides_below {div3 3e9 div2 0.5e9}] {div3 div2} $range 3.2 1.01 7]
test fmax_search_unequal_div3 {holds [dict get $brackets div3] 3e9 1.01} 1
test fmax_search_unequal_div2 {holds [dict get $brackets div2] 0.5e9 1.01} 1
test fmax_search_unequal_runs {list [lindex [dict get $brackets div3] 2] [lindex [dict get $brackets div2] 2]} {10 9}
set brackets [fmax::search [list divides_below {div3 0.5e9 div2 3e9}] {div3 div2} $range 3.2 1.01 7]
test fmax_search_unequal_swapped_runs {list [lindex [dict get $brackets div3] 2] [lindex [dict get $brackets div2] 2]} {9 10}
# a stage that fails at 0.5 to 0.9 GHz and divides again above is bounded by its first failure
set brackets [fmax::search [list divides_outside 0.5e9 0.9e9] {div3 div2} $range 3.2 1.01 7]
test fmax_search_first_failure {holds [dict get $brackets div3] 0.5e9 1.01} 1
# A band from 0.3 to 0.5 GHz lies between the first pass's 0.25 and
# 0.8 GHz, which both divide, so the search finds the limit above it.
proc divides_with_band {asked} {
    dict map {mode frequencies} $asked {
        lmap frequency $frequencies {expr {$frequency < 0.3e9 || ($frequency > 0.5e9 && $frequency <= 2e9)}}
    }
}
set brackets [fmax::search divides_with_band {div3 div2} $range 3.2 1.01 7]
test fmax_search_narrow_band {holds [dict get $brackets div3] 0.3e9 1.01} 1

puts "bounds of the search"
# seven halvings of the ratio 3.2 reach 1.0092, so six are one too few
test_error fmax_search_past_count {fmax::search [list divides_below $limits] {div3 div2} $range 3.2 1.01 6} \
    "after 6 halvings the bracket of div3 is still*"
test_error fmax_search_too_fast {fmax::search [list divides_below {div3 5e9 div2 1e9}] {div3 div2} $range 3.2 1.01 7} "div3 still divides at 4 GHz*"
test_error fmax_search_too_slow {fmax::search [list divides_below {div3 1e9 div2 0.2e9}] {div3 div2} $range 3.2 1.01 7} "div2 does not divide at 0.25 GHz*"
test_error fmax_search_missing {fmax::search only_div3 {div3 div2} $range 3.2 1.01 7} "step 1 gave no outcome for the frequency of div2"
test_error fmax_search_garbled {fmax::search garbled_probe {div3 div2} $range 3.2 1.01 7} "a run gave 'x', not 0 or 1"
test_error fmax_search_range {fmax::search [list divides_below $limits] {div3 div2} {4e9 250e6} 3.2 1.01 7} "*needs 0 < low < high"
test_error fmax_search_scan_one {fmax::search [list divides_below $limits] {div3 div2} $range 1.0 1.01 7} "*scan ratio and a resolution above 1*"

# waveforms as wrdata writes them: time and value for each vector
set folder [file join $::harness_root build test_stage_benches]
file delete -force $folder
file mkdir $folder
set ::env(SIGNOFF_DIR) $folder
proc square {period high delay t} {
    set phase [expr {fmod($t - $delay + 100 * $period, $period)}]
    return [expr {$phase < $period / 2 ? $high : 0.0}]
}

# a run of both modes: CLK, FOUT of the stage dividing by 3 (or by
# ratio3), CLK and FOUT of the other
proc fmax_file {index frequency ratio3 ratio2 cycles} {
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 20}]
    set lines {}
    for {set k 0} {$k <= 20 * $cycles} {incr k} {
        set t [expr {$k * $step}]
        set clock [square $period 3.3 [expr {$period / 2}] $t]
        set three [square [expr {$ratio3 * $period}] 3.3 [expr {$period / 2 + 0.1 * $period}] $t]
        set two [square [expr {$ratio2 * $period}] 3.3 [expr {$period / 2 + 0.1 * $period}] $t]
        lappend lines "$t $clock $t $three $t $clock $t $two"
    }
    set fd [open [file join $::folder fmax_$index.txt] w]
    puts $fd [join $lines \n]
    close $fd
}

puts "a pass of the toggle-rate bench on written waveforms"
set fmax::vdd 3.3
# the deck writes nothing for this pass
proc divider::simulate {deck values} {}
test_error fmax_probe_missing {fmax::probe {div3 1e9 div2 1e9}} "ngspice wrote no waveform file*"
# one run in which the divide-by-2 stage divides by 3
proc divider::simulate {deck values} {fmax_file 0 1e9 3 3 48}
test fmax_probe_outcomes {fmax::probe {div3 1e9 div2 1e9}} {div3 1 div2 0}
proc divider::simulate {deck values} {
    set fd [open [file join $::folder fmax_0.txt] w]
    puts $fd "0 0 0 0 0 0 0\n1 1 1 1 1 1 1 1"
    close $fd
}
test_error fmax_probe_garbled {fmax::probe {div3 1e9 div2 1e9}} "*a line has 7 numbers, not 8"
test_error fmax_runs_unequal {fmax::runs {div3 {1e9 2e9} div2 1e9}} "*ask for 2 and 1 runs*"
# a mode that asks nothing runs at the other's frequency and is not read
test fmax_runs_one_mode {regexp {alterparam period2 = 1e-09} [fmax::runs {div3 1e9}]} 1
test_error fmax_runs_none {fmax::runs {}} "neither mode asks for a run"
proc divider::simulate {deck values} {fmax_file 0 1e9 3 3 48}
test fmax_probe_one_mode {fmax::probe {div3 1e9}} {div3 1}

puts "the toggle-rate bench's second run"
array set ::env {SIGNOFF_CORNER tt SIGNOFF_SEED "" SIGNOFF_VDD 3.3 SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice}
# a stage of known limits fails 10 % above its figures
proc fmax::probe {asked} {divides_below {div3 1.3e9 div2 1.1e9} $asked}
set lines [printed fmax::main]
test fmax_main_div3 {expr {[lsearch -glob $lines "gdi_div3_ghz = 1.2*"] >= 0}} 1
test fmax_main_div2 {expr {[lsearch -glob $lines "gdi_div2_ghz = 1.0*"] >= 0}} 1
# One that fails from 0.8 to 0.85 GHz and divides again above up to
# 4 GHz has its figure just under 0.8 GHz, and divides 10 % above it.
proc fmax::probe {asked} {
    dict map {mode frequencies} $asked {
        lmap frequency $frequencies {expr {$frequency < 0.8e9 || ($frequency > 0.85e9 && $frequency < 4e9)}}
    }
}
test_error fmax_main_divides_faster {printed fmax::main} "div3 divides at 0.8* GHz, 1.1 times its figure of 0.79* GHz"
# one that fails from 1.0 to 1.05 GHz, between the first pass's
# frequencies, and divides at 4 GHz stops at the highest frequency
proc fmax::probe {asked} {divides_outside 1.0e9 1.05e9 $asked}
test_error fmax_main_band_missed {printed fmax::main} "div3 still divides at 4 GHz*"

puts "integrals of the energy bench"
test energy_integral_constant {energy::integral {0 1 2} {2 2 2} 0 2} 4.0
test energy_integral_ramp {energy::integral {0 2} {0 2} 0 2} 2.0
# a window cut inside the samples
test energy_integral_cut {energy::integral {0 2} {0 2} 1 2} 1.5
test_error energy_integral_outside {energy::integral {0 2} {0 2} 1 3} "*lies outside the run"
test_error energy_integral_empty {energy::integral {0 2} {0 2} 1 1} "*is empty"

# A clock that is low, rises, stays high, falls and is low again over
# 1 s each, and a source that delivers 1 A throughout. The pull-up is on
# for the rise and the high phase, 2 C; a source that takes the current
# in gives -2 C.
set times {0 1 2 3 4 5}
set clock {0 0 3.3 3.3 0 0}
test energy_driven {energy::driven $times $clock {-1 -1 -1 -1 -1 -1} 0 5 3.3} 2.0
test energy_driven_sense {energy::driven $times $clock {1 1 1 1 1 1} 0 5 3.3} -2.0
test energy_driven_cut {energy::driven $times $clock {-1 -1 -1 -1 -1 -1} 1.5 5 3.3} 1.5

# Energy waveforms of both modes at 200 MHz, 100 samples a period of
# 5 ns, with hand figures. CLK ramps take 0.1 ns as in the deck and cross
# 1.65 V at 2.55 + 5k ns. Each stage's VDD draws 100 uA. Each CLK source
# delivers 1 mA while its CLK rises and stays high, 2.5 ns a period, and
# takes 1 mA back while it falls and stays low. The mode pins draw
# nothing. FOUT rises 0.5 ns and falls 0.3 ns after a CLK crossing, on
# ramps of 0.1 ns centred there, high for two periods of three and one of
# two.
proc energy_clock {k} {
    set phase [expr {$k % 100}]
    if {$phase == 0} {
        return [list [expr {$k ? 3.3 : 0.0}] [expr {$k ? -1e-3 : 1e-3}]]
    } elseif {$phase == 1} {
        return {1.65 1e-3}
    } elseif {$phase < 50} {
        return {0.0 1e-3}
    } elseif {$phase == 50} {
        return {0.0 -1e-3}
    } elseif {$phase == 51} {
        return {1.65 -1e-3}
    }
    return {3.3 -1e-3}
}
proc energy_state {cycle ratio} {
    if {$cycle < 0} {return 0}
    return [expr {$cycle % $ratio < ($ratio == 3 ? 2 : 1)}]
}
proc energy_output {t ratio} {
    set since [expr {$t - 2.55e-9}]
    set cycle [expr {int(floor($since / 5e-9))}]
    set now [energy_state $cycle $ratio]
    set before [energy_state [expr {$cycle - 1}] $ratio]
    if {$now == $before} {
        # no edge in this cycle, but the previous one may still be ending
        return [expr {3.3 * $now}]
    }
    set delay [expr {$now ? 0.5e-9 : 0.3e-9}]
    set s [expr {$since - $cycle * 5e-9 - $delay}]
    set share [expr {min(1.0, max(0.0, $s / 0.1e-9 + 0.5))}]
    return [expr {3.3 * ($now ? $share : 1 - $share)}]
}
proc energy_waves {ratio3 ratio2} {
    set times {}
    set columns [lrepeat 12 {}]
    for {set k 0} {$k <= 4800} {incr k} {
        set t [expr {$k * 0.05e-9}]
        lappend times $t
        lassign [energy_clock $k] clock current
        set index 0
        foreach ratio [list $ratio3 $ratio2] {
            foreach value [list $clock [energy_output $t $ratio] -1e-4 $current 0.0 0.0] {
                lset columns $index end+1 $value
                incr index
            }
        }
    }
    return [list $times $columns]
}

puts "figures of the energy bench on written waveforms"
lassign [energy_waves 3 2] times columns
foreach mode {div3 div2} {
    set figures($mode) [energy::measure $times $columns $mode 3.3 30e-9]
}
# VDD: 100 uA at 3.3 V is 330 uW
test energy_measure_vdd {format %.2f [dict get $figures(div3) vdd_uw]} 330.00
# CLK: 1 mA for 2.5 ns of each 5 ns period at 3.3 V is 1650 uW
test energy_measure_clk {format %.2f [dict get $figures(div3) clk_uw]} 1650.00
test energy_measure_rise {format %.3f [dict get $figures(div3) rise_ns]} 0.500
test energy_measure_fall {format %.3f [dict get $figures(div3) fall_ns]} 0.300
# 1980 uW times the mean delay of 0.4 ns
test energy_measure_pdp {format %.1f [dict get $figures(div3) pdp_fj]} 792.0
test energy_measure_ratio_div3 {dict get $figures(div3) ratio} 3
test energy_measure_ratio_div2 {dict get $figures(div2) ratio} 2
test energy_measure_pdp_div2 {format %.1f [dict get $figures(div2) pdp_fj]} 792.0
# a stage that divides by 4 where 3 is expected
lassign [energy_waves 4 2] times columns
test_error energy_measure_wrong_ratio {energy::measure $times $columns div3 3.3 30e-9} "div3 counts 4, not 3*"
test energy_measure_other_mode {dict get [energy::measure $times $columns div2 3.3 30e-9] ratio} 2
# a deck that writes no waveforms, and one whose waveforms are cut short
proc divider::simulate {deck values} {}
file delete -force [file join $folder energy.txt]
test_error energy_main_missing {printed energy::main} "ngspice wrote no waveform file*energy.txt"
proc divider::simulate {deck values} {
    set fd [open [file join $::folder energy.txt] w]
    puts $fd "0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n1 1 1 1"
    close $fd
}
test_error energy_main_garbled {printed energy::main} "*a line has 4 numbers, not 24"
test_error energy_delay_no_edge {energy::delay {0 1 2} {0 3.3 0} {0 0 0} 3.3 0} "FOUT has no edge to time"

puts "spread of mismatch samples"
# 10, 12 and 14: mean 12, sigma sqrt(8 / 2) = 2, sigma/mean 1/6
set spread [mc::spread {{1 10} {2 12} {3 14}}]
test mc_spread_mean {dict get $spread mean} 12.0
test mc_spread_sigma {dict get $spread sigma} 2.0
test mc_spread_ratio {format %.6f [dict get $spread ratio]} 0.166667
test mc_spread_least {dict get [mc::spread {{1 14} {2 10} {3 12}}] least} 10
test mc_spread_greatest {dict get [mc::spread {{1 10} {2 14} {3 12}}] greatest} 14
test_error mc_spread_failed {mc::spread {{1 10} {2 {div3 counts 4, not 3}} {3 14}}} "1 of 3 samples failed*sample 2 (div3 counts 4*"
test_error mc_spread_one {mc::spread {{1 10}}} "a spread needs 2 or more samples, not 1"
test_error mc_spread_garbled {mc::spread {{1 10 11} {2 12}}} "the sample '1 10 11' is not a seed and a value"

puts "samples as signoff's run folders hold them"
set good "energy: energy deck at tt sample 1\ngdi_div3_pdp_fj = 114.1\nratio_div3 = 3\ngdi_div2_pdp_fj = 110.9\nratio_div2 = 2\n"
test mc_outcome_good {dict get [mc::outcome $good energy] failed} {}
test mc_outcome_wrong {dict get [mc::outcome [string map {"ratio_div3 = 3" "ratio_div3 = 4"} $good] energy] failed} "ratio_div3 = 4, not 3"
set stopped "energy: energy deck at tt sample 2\ngdi_div2_pdp_fj = 110.9\nratio_div2 = 2\nenergy: at tt sample 2 div3 counts 4, not 3\n"
test mc_outcome_missing {dict get [mc::outcome $stopped energy] failed} "no ratio_div3 (energy: at tt sample 2 div3 counts 4, not 3)"
test_error mc_outcome_garbled {mc::outcome "ratio_div3 = three\n" energy} "cannot read the line 'ratio_div3 = three'"
test mc_column {mc::column [dict create 1 [mc::outcome $good energy] 2 [mc::outcome $stopped energy]] gdi_div2_pdp_fj} \
    {{1 110.9} {2 {no ratio_div3 (energy: at tt sample 2 div3 counts 4, not 3)}}}
foreach seed {1 2} {
    file mkdir [file join $folder mc spec energy tt_sample_$seed]
    set fd [open [file join $folder mc spec energy tt_sample_$seed command.log] w]
    puts $fd $good
    close $fd
}
test mc_collect {dict keys [mc::collect [file join $folder mc] energy 2]} {1 2}
test_error mc_collect_short {mc::collect [file join $folder mc] energy 3} "found 2 samples of energy*not 3"
file delete [file join $folder mc spec energy tt_sample_2 command.log]
test_error mc_collect_missing {mc::collect [file join $folder mc] energy 2} "cannot read*command.log"
set header "row,where,value,unit,netlist"
test mc_statistic {mc::statistic "$header\npower_div3,tt,198.4,uW,layout\npdp_spread_div3,\"tt, sigma/mean of 20 samples\",0.003,,layout" pdp_spread_div3} 0.003
test mc_statistic_absent {mc::statistic "$header\npower_div3,tt,198.4,uW,layout" pdp_spread_div3} {}
test_error mc_statistic_header {mc::statistic "pdp_spread_div3,tt,0.003,,layout" pdp_spread_div3} "the values file does not start with its header"
test_error mc_statistic_garbled {mc::statistic "$header\npdp_spread_div3,tt, sigma/mean,0.003,,layout" pdp_spread_div3} "cannot read the values line*"
test_error mc_statistic_not_number {mc::statistic "$header\npdp_spread_div3,tt,nan?,,layout" pdp_spread_div3} "the value of pdp_spread_div3 is 'nan?', not a number"

puts "the report of a run of two samples"
# PDP of 100 and 102 fJ: mean 101, sigma sqrt(2), sigma/mean 0.0140021;
# 110 and 112 fJ: mean 111, sigma/mean 0.0127407
proc mc_run {folder stopped} {
    file delete -force $folder
    foreach bench {divider energy} {
        foreach seed {1 2} three {100 102} two {110 112} {
            set path [file join $folder spec $bench tt_sample_$seed]
            file mkdir $path
            set text "$bench: deck at tt sample $seed\nratio_div3 = 3\nratio_div2 = 2\ngdi_div3_pdp_fj = $three\ngdi_div2_pdp_fj = $two\ngdi_div3_uw = 198\ngdi_div2_uw = 180\n"
            if {$stopped && $bench eq "energy" && $seed == 2} {
                set text "energy: deck at tt sample 2\nratio_div2 = 2\ngdi_div2_pdp_fj = $two\ngdi_div2_uw = 180\nenergy: at tt sample 2 div3 counts 4, not 3\n"
            }
            set fd [open [file join $path command.log] w]
            puts -nonewline $fd $text
            close $fd
        }
    }
    file mkdir [file join $folder netlists]
    set fd [open [file join $folder netlists ep_div23_gdi.spice] w]
    puts $fd "* a netlist"
    close $fd
    set fd [open [file join $folder spec values.csv] w]
    puts $fd "row,where,value,unit,netlist\npdp_spread_div3,\"tt, sigma/mean of 2 samples\",0.0140021145,,layout\npdp_spread_div2,\"tt, sigma/mean of 2 samples\",0.0127406627,,layout"
    close $fd
    set fd [open [file join $folder mc.run] w]
    puts $fd [list "signoff sim two samples" abc1234]
    close $fd
}
set mc::samples 2
set mc::report [file join $folder mismatch.md]
mc_run [file join $folder mcrun] 0
test mc_write_good {mc::write [file join $folder mcrun]} 0
set written [split [char::slurp $mc::report] \n]
test mc_write_div3 {expr {[lsearch -exact $written "| div3 | 2 | 101.00 | 1.414 | 1.400 | 100.00 | 102.00 | 198.00 |"] >= 0}} 1
test mc_write_commit {string match "*at commit abc1234*" [lindex $written 2]} 1
mc_run [file join $folder mcrun] 1
# a sample that fails in one mode is a failed sample of the stage, so
# neither spread is stated: one failure and two unstated spreads
test mc_write_failed {mc::write [file join $folder mcrun]} 3
set written [char::slurp $mc::report]
test mc_write_failed_listed {string match "*| energy | 2 | no ratio_div3 (energy: at tt sample 2 div3 counts 4, not 3) |*" $written} 1
test mc_write_failed_unstated {string match "*The spread of div3: 1 of 2 samples failed*The spread of div2: 1 of 2 samples failed*" $written} 1
file delete [file join $folder mcrun mc.run]
test_error mc_write_no_run {mc::write [file join $folder mcrun]} "cannot read *mc.run"

harness_done
