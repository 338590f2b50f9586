# chain bench tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root benches chain.tcl]
proc divider::report {text} {}

set folder [file join $::harness_root build test_chain_bench]
file delete -force $folder
file mkdir $folder
set ::env(SIGNOFF_DIR) $folder
set chain::rated {50e6}

# waveforms as wrdata writes them for one mode: the clock rises at 3/4
# of each period, FOUT at whole periods, once after each count of the
# list, and stays high for half of each of its periods
proc chain_file {levels counts} {
    set period [expr {1.0 / 50e6}]
    set step [expr {$period / 20}]
    set rises {0}
    foreach count $counts {
        lappend rises [expr {[lindex $rises end] + $count}]
    }
    set cycles [lindex $rises end]
    set lines {}
    set k 0
    for {set i 0} {$i <= 20 * $cycles} {incr i} {
        set t [expr {$i * $step}]
        set clock [expr {fmod($t + $period / 4, $period) < $period / 2 ? 3.3 : 0.0}]
        while {$k + 1 < [llength $counts] && $t >= [lindex $rises [expr {$k + 1}]] * $period} {incr k}
        set start [expr {[lindex $rises $k] * $period}]
        set output [expr {$t - $start < [lindex $counts $k] * $period / 2.0 ? 3.3 : 0.0}]
        lappend lines "$t $clock $t $output"
    }
    set fd [open [file join $::folder chain_50e6_[join $levels ""].txt] w]
    puts $fd [join $lines \n]
    close $fd
}

# every mode at its own ratio, for 20 output periods
proc right_files {} {
    dict for {mode levels} $chain::modes {
        chain_file $levels [lrepeat 20 [chain::ratio $levels]]
    }
}


puts "ratios of the modes"
test chain_ratio_of_modes {lmap {mode levels} $chain::modes {chain::ratio $levels}} {9 6 6 4}

puts "counting the chain's output"
right_files
test chain_ratios {printed {chain::ratios 3.3}} {{ratio_mc00_50mhz = 9} {ratio_mc01_50mhz = 6} {ratio_mc10_50mhz = 6} {ratio_mc11_50mhz = 4} {ratio_mc00 = 9} {ratio_mc01 = 6} {ratio_mc10 = 6} {ratio_mc11 = 4}}

# MC0 = MC1 = 0 that divides by 6, as with MC1 stuck at 1
chain_file {0 0} [lrepeat 30 6]
test chain_six_for_nine {lsearch -all -inline [printed {chain::ratios 3.3}] ratio_mc00*} {{ratio_mc00_50mhz = 6} {ratio_mc00 = 6}}

# one period of 8 among periods of 9 fails the row
right_files
chain_file {0 0} {9 9 9 9 9 9 9 8 9 9 9 9 9 9 9 9}
test chain_one_short {lsearch -all -inline [printed {chain::ratios 3.3}] ratio_mc00*} {{ratio_mc00_50mhz = 8} {ratio_mc00 = 8}}
# and one of 5 among periods of 4
right_files
chain_file {1 1} {4 4 4 4 4 4 4 4 4 4 5 4 4 4 4 4}
test chain_one_long {lsearch -all -inline [printed {chain::ratios 3.3}] ratio_mc11*} {{ratio_mc11_50mhz = 5} {ratio_mc11 = 5}}

# the worst of two frequencies is the figure, in either order
proc two_frequencies {first second} {
    set chain::rated {50e6 100e6}
    right_files
    chain_file {0 1} $first
    file rename -force [file join $::folder chain_50e6_01.txt] [file join $::folder chain_100e6_01.txt]
    right_files
    chain_file {0 1} $second
    # the 100 MHz files are the 50 MHz ones, read at twice the clock rate
    foreach levels {00 10 11} {
        file copy -force [file join $::folder chain_50e6_$levels.txt] [file join $::folder chain_100e6_$levels.txt]
    }
    set result [lsearch -all -inline [printed {chain::ratios 3.3}] "ratio_mc01 =*"]
    set chain::rated {50e6}
    return $result
}

test chain_worst_first {two_frequencies [lrepeat 20 6] {6 6 6 6 6 6 7 6 6 6 6 6 6 6 6 6 6 6 6 6}} {{ratio_mc01 = 7}}
test chain_worst_second {two_frequencies {6 6 6 6 6 6 7 6 6 6 6 6 6 6 6 6 6 6 6 6} [lrepeat 20 6]} {{ratio_mc01 = 7}}

puts "too few periods and broken waveforms"
# FOUT crosses half of VDD just before clock 18, where the counting
# starts, so it counts from the rise at clock 27. The last period of a
# file has no rise at its end, so 16 periods of 9 leave the 12 that a
# ratio needs, and 15 one fewer.
right_files
chain_file {0 0} [lrepeat 16 9]
test chain_just_enough {lsearch -all -inline [printed {chain::ratios 3.3}] "ratio_mc00 =*"} {{ratio_mc00 = 9}}
chain_file {0 0} [lrepeat 15 9]
test_error chain_too_few {printed {chain::ratios 3.3}} "only 11 output periods at 50mhz with mc00, fewer than 12"
right_files
file delete [file join $folder chain_50e6_10.txt]
test_error chain_missing {printed {chain::ratios 3.3}} "ngspice wrote no waveform file *chain_50e6_10.txt"
set fd [open [file join $folder chain_50e6_10.txt] w]
puts $fd "0 0 0\n1 1 1 1"
close $fd
test_error chain_garbled {printed {chain::ratios 3.3}} "*chain_50e6_10.txt: a line has 3 numbers, not 4"

harness_done
