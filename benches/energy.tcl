#!/usr/bin/env tclsh
# Energy bench of the 2/3 stage

source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval energy {
    # input frequency in Hz, the highest of the stage's rated range
    variable frequency 200e6

    # CLK ramps from 0 to VDD and back, s, as in the toggle-rate bench
    variable ramp 0.1e-9

    # input periods that the run leaves to settle, and that it runs after
    # them, as the divider's ratio deck does
    variable settle 6
    variable length 42

    # expected ratio of each mode, and the columns that the deck writes
    # for it: CLK, FOUT, then the currents of VDD, CLK, MC and MC_N
    # and the levels of MC and MC_N in units of VDD
    variable modes {div3 {ratio 3 first 0 levels {0 1}} div2 {ratio 2 first 6 levels {1 0}}}
    variable columns 12
}

# integral of y over x by the trapezoidal rule, between two times
# Samples outside the window are cut at its ends by linear interpolation.
proc energy::integral {times values from until} {
    if {$until <= $from} {
        error "the window from $from to $until s is empty"
    }
    if {$from < [lindex $times 0] || $until > [lindex $times end]} {
        error "the window from $from to $until s lies outside the run"
    }
    set sum 0.0
    set previous {}
    foreach t $times v $values {
        if {$previous ne ""} {
            lassign $previous t0 v0
            set left [expr {max($t0, $from)}]
            set right [expr {min($t, $until)}]
            if {$right > $left && $t > $t0} {
                set a [expr {$v0 + ($v - $v0) * ($left - $t0) / ($t - $t0)}]
                set b [expr {$v0 + ($v - $v0) * ($right - $t0) / ($t - $t0)}]
                set sum [expr {$sum + ($a + $b) / 2.0 * ($right - $left)}]
            }
        }
        set previous [list $t $v]
    }
    return $sum
}

# charge that a clock source delivers while it rises or stays high
# A driver's pull-up is on while its output rises or stays high, so that
# is when it draws charge from its supply. The ideal source hands back on
# the fall what it delivered on the rise, which a real driver does not.
proc energy::driven {times clock current from until vdd} {
    set sum 0.0
    set previous {}
    foreach t $times v $clock i $current {
        if {$previous ne ""} {
            lassign $previous t0 v0 i0
            set on [expr {$v > $v0 || ($v == $v0 && $v0 > $vdd / 2)}]
            set left [expr {max($t0, $from)}]
            set right [expr {min($t, $until)}]
            if {$on && $right > $left} {
                set a [expr {$i0 + ($i - $i0) * ($left - $t0) / ($t - $t0)}]
                set b [expr {$i0 + ($i - $i0) * ($right - $t0) / ($t - $t0)}]
                set sum [expr {$sum - ($a + $b) / 2.0 * ($right - $left)}]
            }
        }
        set previous [list $t $v $i]
    }
    return $sum
}

# mean delay from the last rising CLK edge to rising and to falling FOUT
# edges, in ns
proc energy::delay {times clock output vdd from} {
    set clock [divider::rises $times $clock $vdd]
    set rise [divider::delay $clock [divider::since [divider::rises $times $output $vdd] $from]]
    set fall [divider::delay $clock [divider::since [divider::falls $times $output $vdd] $from]]
    if {$rise eq "" || $fall eq ""} {
        error "FOUT has no edge to time"
    }
    return [list [expr {($rise + $fall) / 2.0}] $rise $fall]
}

# power figures of one mode
#
# Counts the ratio with the divider's counting and fails when the stage
# does not divide. Over whole output periods from the first rising FOUT
# edge after the settling, the power is VDD's, plus VDD times the
# charge that the CLK source delivers while it rises or stays high, plus
# what the mode sources deliver. Returns a dict of the figures.
proc energy::measure {times columns mode vdd from} {
    variable modes
    set expected [dict get $modes $mode ratio]
    set first [dict get $modes $mode first]
    lassign [lrange $columns $first [expr {$first + 5}]] clock output supply source mc mc_n

    # the ratio, which every figure rests on
    lassign [divider::count $times $clock $output $vdd $from $expected "with $mode"] ratio counts
    if {$ratio != $expected} {
        error "$mode counts $ratio, not $expected, in one output period ([join $counts { }])"
    }

    # window of whole output periods
    set edges [divider::since [divider::rises $times $output $vdd] $from]
    set start [lindex $edges 0]
    set end [lindex $edges end]
    set periods [expr {[llength $edges] - 1}]
    set span [expr {$end - $start}]

    # energy from each source over the window
    set supplied [expr {-$vdd * [integral $times $supply $start $end]}]
    set clocked [expr {$vdd * [driven $times $clock $source $start $end $vdd]}]
    set moded 0.0
    foreach level [dict get $modes $mode levels] current [list $mc $mc_n] {
        set moded [expr {$moded - $level * $vdd * [integral $times $current $start $end]}]
    }
    lassign [delay $times $clock $output $vdd $from] mean rise fall
    set power [expr {($supplied + $clocked + $moded) / $span}]
    return [dict create ratio $ratio periods $periods span $span \
        vdd_uw [expr {$supplied / $span * 1e6}] clk_uw [expr {$clocked / $span * 1e6}] mode_uw [expr {$moded / $span * 1e6}] \
        uw [expr {$power * 1e6}] delay_ns $mean rise_ns $rise fall_ns $fall pdp_fj [expr {$power * $mean * 1e6}]]
}

# run the deck and print the figures of both modes
proc energy::main {} {
    variable frequency
    variable ramp
    variable settle
    variable length
    variable modes
    variable columns
    set divider::bench energy
    set corner [divider::setting SIGNOFF_CORNER]
    set seed [divider::setting SIGNOFF_SEED]
    set vdd [divider::setting SIGNOFF_VDD]
    set folder [divider::setting SIGNOFF_DIR]
    set values [list HEADER [divider::setting SIGNOFF_HEADER] NETLIST [divider::setting SIGNOFF_NETLIST] \
        PERIOD [format %.9g [expr {1.0 / $frequency}]] FREQUENCY [format %g $frequency] RAMP $ramp \
        SETTLE $settle LENGTH $length]
    set where [expr {$seed eq "" ? $corner : "$corner sample $seed"}]
    divider::report "energy deck at $where"
    divider::simulate energy $values
    lassign [divider::waveforms [file join $folder energy.txt] $columns] times waves
    set from [expr {$settle / $frequency}]

    # measure both modes before a failure of either ends the bench
    set failed {}
    foreach mode [dict keys $modes] {
        if {[catch {measure $times $waves $mode $vdd $from} figures]} {
            lappend failed $figures
            continue
        }
        foreach name {uw pdp_fj vdd_uw clk_uw mode_uw delay_ns rise_ns fall_ns} {
            puts [format "gdi_%s_%s = %.6g" $mode $name [dict get $figures $name]]
        }
        puts "ratio_$mode = [dict get $figures ratio]"
        divider::report [format "%s over %d output periods: VDD %.3f uW, CLK %.3f uW, mode pins %.4f uW" $mode \
            [dict get $figures periods] [dict get $figures vdd_uw] [dict get $figures clk_uw] [dict get $figures mode_uw]]
    }
    if {[llength $failed]} {
        error "at $where [join $failed {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch energy::main message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
