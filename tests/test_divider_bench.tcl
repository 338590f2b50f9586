# divider bench tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root benches divider.tcl]
proc divider::report {text} {}

# rising edges every period from a start, as times
proc edges {start period count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$start + $k * $period}]
    }
    return $list
}

puts "picking the worst count"
test divider_worst_exact {divider::worst {3 3 3} 3} 3
test divider_worst_short {divider::worst {3 2 3} 3} 2
test divider_worst_long {divider::worst {3 4 3} 3} 4
# 2 and 4 are equally far from 3; the longer wins, in either order
test divider_worst_tie {divider::worst {2 4} 3} 4
test divider_worst_tie_reversed {divider::worst {4 2} 3} 4
test divider_worst_far {divider::worst {3 1 5 2} 3} 5
test divider_worst_far_reversed {divider::worst {2 5 1 3} 3} 5

puts "counting clock periods"
set clock [edges 1e-9 1e-9 40]
# FOUT rises every third clock, then once after four
set output [concat [edges 1.5e-9 3e-9 10] 32.5e-9]
# and the 8 clocks left after the last edge outlast the ratio
test divider_periods {divider::periods $clock $output 0 40.5e-9 3} {3 3 3 3 3 3 3 3 3 4 8}
# a FOUT that stops leaves an open period longer than the ratio
test divider_periods_stalled {divider::periods $clock [edges 1.5e-9 3e-9 4] 0 40.5e-9 3} {3 3 3 30}

puts "finding edges"
# a full swing rises once at its middle, a runt to 60 % not at all
set times {0 1 2 3 4 5 6 7}
test divider_rise {divider::rises $times {0 0 1 2 3 3 3 3} 3.0} 2.5
test divider_runt {divider::rises $times {0 0 1.8 0 0 0 0 0} 3.0} {}
test divider_fall {divider::falls $times {3 3 2 1 0 0 0 0} 3.0} 2.5

puts "reading waveforms"
set folder [file join $::harness_root build test_divider_bench]
file delete -force $folder
file mkdir $folder
proc write {name text} {
    set fd [open [file join $::folder $name] w]
    puts -nonewline $fd $text
    close $fd
    return [file join $::folder $name]
}
test_error divider_waveforms_missing {divider::waveforms [file join $folder none.txt] 3} "ngspice wrote no waveform file*"
test_error divider_waveforms_garbled {divider::waveforms [write garbled.txt "0 0 0 0 0\n1 1 1 1 1 1\n"] 3} "*a line has 5 numbers, not 6"
test_error divider_waveforms_short {divider::waveforms [write short.txt "0 0 0 0 0 0\n"] 3} "*holds no waveform"

# ratio waveforms as wrdata writes them: time and value for each vector
proc square {period high t} {
    return [expr {fmod($t, $period) < $period / 2 ? $high : 0.0}]
}
proc ratio_file {frequency cycles} {
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / 20}]
    set lines {}
    for {set k 0} {$k <= 20 * $cycles} {incr k} {
        set t [expr {$k * $step}]
        set clock [square $period 3.3 [expr {$t + $period / 4}]]
        set three [square [expr {3 * $period}] 3.3 $t]
        set two [square [expr {2 * $period}] 3.3 $t]
        lappend lines "$t $clock $t $three $t $two"
    }
    write ratio_$frequency.txt [join $lines \n]
}

puts "ratio figures over the counted periods"
set ::env(SIGNOFF_DIR) $folder
set divider::rated {10e6}
# FOUT of the divide-by-3 stage crosses half of VDD just before clock
# 6, so the counting starts at clock 9: in 46 clocks it rises at 9 ...
# 45, 12 periods, and in 43 clocks at 9 ... 42, 11 periods, one fewer
# than a ratio needs.
ratio_file 10e6 46
test divider_ratios {lsearch -all -inline [printed {divider::ratios 3.3}] ratio_div*} {{ratio_div3_10mhz = 3} {ratio_div2_10mhz = 2} {ratio_div3 = 3} {ratio_div2 = 2}}
ratio_file 10e6 43
test_error divider_ratios_too_few {printed {divider::ratios 3.3}} "only 11 output periods at 10mhz with div3, fewer than 12"

harness_done
