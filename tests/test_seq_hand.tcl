# second opinions on the TSPC Liberty

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char setup.tcl]
source [file join $::harness_root char libread.tcl]
source [file join $::harness_root tests decks.tcl]
source [file join $::harness_root benches run_bench.tcl]

set cases [file join $::harness_root tests cases seq_hand]
set folder [file join $::harness_root build tests seq_hand]
set corner tt
set liberty_path [file join $::harness_root lib ep_weave__tt.lib]
if {[llength $argv]} {
    set liberty_path [file normalize [lindex $argv 0]]
}

# library settings: thresholds, slews, phase and search resolution
set weave [char::library ep_weave]
set resolution [dict get $weave search resolution]

# timing group of a pin by related pin and timing type
proc seq_hand_timing {pin related type} {
    foreach group [char::children $pin timing] {
        if {[char::attribute $group related_pin] eq $related && [char::attribute $group timing_type] eq $type} {
            return $group
        }
    }
    error "pin [dict get $pin arguments] has no $type timing related to $related"
}

# table entry of a timing group at one point of its own indices
proc seq_hand_entry {timing table first second} {
    set found [char::children $timing $table]
    if {[llength $found] != 1} {
        error "[llength $found] $table tables where one was expected"
    }
    set group [lindex $found 0]
    set row [lsearch -real [lindex [char::table_values $group index_1] 0] $first]
    set column [lsearch -real [lindex [char::table_values $group index_2] 0] $second]
    if {$row < 0 || $column < 0} {
        error "$table has no point at $first and $second"
    }
    return [lindex [char::table_values $group values] $row $column]
}

# Liberty figure of a cell, in ns
proc seq_hand_liberty {cell pin related type table first second} {
    set group [char::named $::library cell $cell]
    set timing [seq_hand_timing [char::named $group pin $pin] $related $type]
    return [seq_hand_entry $timing $table $first $second]
}

# whether a value lies within a share of another
proc seq_hand_within {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# Run decks with at most two ngspice processes at once. Each job is a
# name, a run folder and a filled deck; its output goes to NAME.log.
proc seq_hand_run {jobs} {
    set ::seq_hand_open 0
    set waiting $jobs
    set failures {}
    while {[llength $waiting] || $::seq_hand_open} {
        while {[llength $waiting] && $::seq_hand_open < 2} {
            set waiting [lassign $waiting name run_folder text]
            file mkdir $run_folder
            char::spill [file join $run_folder .spiceinit] "set num_threads=1\n"
            char::spill [file join $run_folder $name.sp] $text
            set here [pwd]
            cd $run_folder
            set channel [open |[list ngspice -b $name.sp 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set ::seq_hand_output($name) ""
            set ::seq_hand_started($name) [clock milliseconds]
            fileevent $channel readable [list seq_hand_read $name $run_folder $channel]
            incr ::seq_hand_open
            puts "  started $name"
            flush stdout
        }
        vwait ::seq_hand_open
    }
    return [array get ::seq_hand_status]
}

# collect the output of one process and close it at its end
proc seq_hand_read {name run_folder channel} {
    append ::seq_hand_output($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message] ? $message : ""}]
    char::spill [file join $run_folder $name.log] $::seq_hand_output($name)
    set seconds [expr {([clock milliseconds] - $::seq_hand_started($name)) / 1000.0}]
    puts [format "  finished %s in %.1f s" $name $seconds]
    flush stdout
    set ::seq_hand_status($name) $status
    incr ::seq_hand_open -1
}

# ngspice lines that report a failure
proc seq_hand_complaints {text} {
    return [lsearch -all -inline -regexp [split $text \n] {(?i)failed|^\s*error|aborted|timestep too small|singular}]
}

# crossings of a level, as {time rise|fall}
proc seq_hand_crossings {wave name level} {
    set found {}
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($v0 < $level && $v1 >= $level) || ($v0 > $level && $v1 <= $level)} {
            set at [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend found [list $at [expr {$v1 > $v0 ? "rise" : "fall"}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# value of a column at a time, by linear interpolation
proc seq_hand_value_at {wave name time} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {abs($time - [lindex $times end]) > 1e-12} {
            error "time $time lies outside the waveform"
        }
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Judge one point of the sweep against the pass rule. Q_N must keep its
# old rail until D's 50 % point, cross VDD/2 for the last time towards
# its new rail, be within 10 % of VDD of that rail 4 ns after CLK's 50 %
# point, and reach the middle no more than 10 % later than at the
# relaxed point. The result is a dict of the setup, the delay, the
# final level and the verdict with its reason.
proc seq_hand_judge {wave vdd old new relaxed} {
    set half [expr {0.5 * $vdd}]
    set band [expr {0.1 * $vdd}]
    set d_middle [lindex [seq_hand_crossings $wave v(d) $half] end 0]
    set clk_middle [lindex [seq_hand_crossings $wave v(clk) $half] end 0]
    set end [expr {$clk_middle + 4e-9}]
    set final [seq_hand_value_at $wave v(qn) $end]
    set point [dict create setup [expr {$clk_middle - $d_middle}] delay {} final $final pass 0 reason ""]

    # old rail kept until D moves
    set old_rail [expr {$old * $vdd}]
    foreach time [dict get $wave time] value [dict get $wave v(qn)] {
        if {$time > $d_middle} break
        if {abs($value - $old_rail) > $band} {
            return [dict replace $point reason "left its old rail before D moved"]
        }
    }

    # last crossing of the middle towards the new rail
    set want [expr {$new ? "rise" : "fall"}]
    set last {}
    foreach crossing [seq_hand_crossings $wave v(qn) $half] {
        if {[lindex $crossing 0] > $d_middle} {
            set last $crossing
        }
    }
    if {$last eq "" || [lindex $last 1] ne $want} {
        return [dict replace $point reason "no last $want through the middle"]
    }
    dict set point delay [expr {[lindex $last 0] - $d_middle}]

    # settled at the end of the phase
    if {abs($final - $new * $vdd) > $band} {
        return [dict replace $point reason [format "%.3f V at the end of the phase" $final]]
    }

    # push-out against the relaxed point
    if {$relaxed ne "" && [dict get $point delay] > 1.1 * $relaxed} {
        return [dict replace $point reason [format "delay %.1f ps over 1.1 times the relaxed %.1f ps" \
            [expr {[dict get $point delay] * 1e12}] [expr {$relaxed * 1e12}]]]
    }
    return [dict replace $point pass 1]
}

# sweep figures of one D edge
# Points run from the relaxed lead down. The least passing setup is the
# last pass before the first failure, and every later point must fail
# too, because the characteriser bisects on the assumption that they do.
proc seq_hand_sweep {run_folder leads vdd old new} {
    set points {}
    set relaxed {}
    foreach lead $leads {
        set wave [deck_wave [file join $run_folder lead_$lead.txt]]
        set point [seq_hand_judge $wave $vdd $old $new $relaxed]
        if {$relaxed eq ""} {
            set relaxed [dict get $point delay]
        }
        lappend points $point
    }
    set least {}
    set failed 0
    set late_passes 0
    foreach point $points {
        if {[dict get $point pass] && !$failed} {
            set least [dict get $point setup]
        } elseif {[dict get $point pass]} {
            incr late_passes
        } else {
            set failed 1
        }
    }

    # Find the mid-level window: the points that end between 10 and 90 %
    # of VDD, with the nearest point on each side that ends at a rail.
    set middle {}
    set above {}
    set below {}
    foreach point $points {
        set final [dict get $point final]
        if {$final > 0.1 * $vdd && $final < 0.9 * $vdd} {
            lappend middle $point
        } elseif {abs($final - $new * $vdd) <= 0.1 * $vdd && ![llength $middle]} {
            set above $point
        } elseif {abs($final - $old * $vdd) <= 0.1 * $vdd} {
            set below $point
            break
        }
    }
    return [dict create points $points relaxed $relaxed least $least late_passes $late_passes \
        middle $middle above $above below $below]
}

# ramp from 0 to 100 % of a transition between the library's thresholds, in ns
proc seq_hand_ramp {slew} {
    lassign [dict get $::weave slew] low high
    return [expr {$slew * 100.0 / ($high - $low)}]
}

# first entry of a table, row by row, at least 20 ps from zero, as
# {row column value} in ns
proc seq_hand_grid_point {name rows} {
    set i 0
    foreach row $rows {
        set j 0
        foreach value $row {
            if {abs($value) >= 0.020} {
                return [list $i $j $value]
            }
            incr j
        }
        incr i
    }
    error "$name has no entry 20 ps or more from zero"
}

# value moved towards the failing side by 30 % of its magnitude or by
# three search steps, whichever is more
proc seq_hand_shortened {value resolution} {
    return [expr {$value - max(0.3 * abs($value), 3 * $resolution)}]
}

# value that a cell stores from its data inputs
proc seq_hand_stored {cell levels} {
    switch -- $cell {
        ep_tspc_dff - ep_tspc_latch {return [dict get $levels D]}
        ep_tspc_dffe {return [expr {[dict get $levels D] || ![dict get $levels E]}]}
    }
    error "the test knows no function of $cell"
}

# level of the watched output for a stored value: Q of a flip-flop, Q_N of the latch
proc seq_hand_level {cell stored} {
    return [expr {$cell eq "ep_tspc_latch" ? !$stored : $stored}]
}

# points of a source from its first level and its edges {middle ramp
# level}, in ns and shares of VDD
proc seq_hand_edges {initial edges} {
    set points [list [list 0.0 $initial]]
    set level $initial
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge middle ramp target
        set begin [expr {$middle - $ramp / 2.0}]
        if {$begin <= [lindex $points end 0]} {
            error [format "the edge at %.4f ns overlaps the one before it" $middle]
        }
        lappend points [list $begin $level] [list [expr {$middle + $ramp / 2.0}] $target]
        set level $target
    }
    return $points
}

# Append a pulse from a level to the other and back, its width counted
# between the 50 % points. A pulse no wider than its ramp is a triangle
# whose two ramps meet short of the other rail.
proc seq_hand_pulse {points base middle width ramp} {
    set other [expr {1 - $base}]
    set begin [expr {$middle - $ramp / 2.0}]
    if {$width <= -$ramp} {
        error [format "a pulse of %.4f ns with a ramp of %.4f ns never leaves its rail" $width $ramp]
    }
    if {$begin <= [lindex $points end 0]} {
        error [format "the pulse at %.4f ns overlaps the edge before it" $middle]
    }
    if {$width > $ramp} {
        lappend points [list $begin $base] [list [expr {$middle + $ramp / 2.0}] $other] \
            [list [expr {$middle + $width - $ramp / 2.0}] $other] [list [expr {$middle + $width + $ramp / 2.0}] $base]
    } else {
        set peak [expr {$base + ($other - $base) * (0.5 + $width / (2.0 * $ramp))}]
        lappend points [list $begin $base] [list [expr {$middle + $width / 2.0}] $peak] \
            [list [expr {$middle + $width + $ramp / 2.0}] $base]
    }
    return $points
}

# a case: its sources in ns, the watched output and its pass rule in seconds
proc seq_hand_case {name cell sources before after reference keep_until end} {
    set times [dict create reference $reference \
        keep_from [expr {[dict get $::timeline first] + 0.5 * [dict get $::timeline phase]}] \
        keep_until $keep_until end $end]
    set spec [dict create vdd $::vdd old [seq_hand_level $cell [seq_hand_stored $cell $before]] \
        new [seq_hand_level $cell [seq_hand_stored $cell $after]]]
    dict for {key time} $times {
        dict set spec $key [expr {$time * 1e-9}]
    }
    set output [expr {$cell eq "ep_tspc_latch" ? "v(q_n)" : "v(q)"}]
    return [dict create name $name sources $sources output $output end $end spec $spec]
}

# Case of one check of ep_tspc_dffe at a value in ns. CLK stores the old
# value at its first edge, falls a phase later and rises again at the
# measured edge two phases after the first.
proc seq_hand_check_case {name check value clock_slew data_slew} {
    set first [dict get $::timeline first]
    set phase [dict get $::timeline phase]
    set edge [dict get $::timeline edge]
    set fast [dict get $::timeline fast]
    set pin [dict get $check pin]
    set kind [dict get $check kind]
    set new [expr {[string map {_constraint ""} [dict get $check table]] eq "rise"}]
    set clock_ramp [seq_hand_ramp $clock_slew]
    set data_ramp [seq_hand_ramp $data_slew]

    # edges of the pin, and its levels before and after the measured edge
    switch -- $kind {
        setup {
            # the pin takes its new level a value before CLK rises
            set initial [expr {!$new}]
            set edges [list [list [expr {$edge - $value}] $data_ramp $new]]
            set before $initial
            set after $new
        }
        hold {
            # the pin leaves the captured level a value after CLK rises
            set initial $new
            set edges [list [list [expr {$edge - 0.75 * $phase}] $fast [expr {!$new}]] \
                [list [expr {$edge + $value}] $data_ramp $new]]
            set before $new
            set after [expr {!$new}]
        }
        hold_falling {
            # the pin takes its new level a value after CLK falls
            set initial [expr {!$new}]
            set edges [list [list [expr {$first + $phase + $value}] $data_ramp $new]]
            set before $initial
            set after $new
        }
        default {
            error "unknown check kind $kind"
        }
    }

    # CLK falls at the measured slew only where the check counts from that fall
    set falling_ramp [expr {$kind eq "hold_falling" ? $clock_ramp : $fast}]
    set clock [seq_hand_edges 0 [list [list $first $fast 1] [list [expr {$first + $phase}] $falling_ramp 0] \
        [list $edge $clock_ramp 1]]]
    set side [dict get $check side]
    set sources [dict create CLK $clock $pin [seq_hand_edges $initial $edges]]
    dict for {other level} $side {
        dict set sources $other [list [list 0.0 $level]]
    }
    return [seq_hand_case $name ep_tspc_dffe $sources [dict merge $side [list $pin $before]] \
        [dict merge $side [list $pin $after]] $edge [expr {$edge - $clock_ramp / 2.0}] \
        [expr {$edge + $phase - $clock_ramp / 2.0}]]
}

# Case of a CLK pulse width at a value in ns that stores a new level of
# D. A high pulse of a flip-flop starts at the measured edge, after D has
# moved, and the phase after it ends the run. A low pulse ends at the
# measured edge, and D moves while CLK is still high. The latch passes D
# while CLK is low, so its output counts from CLK falling.
proc seq_hand_width_case {name cell type new value slew side} {
    set first [dict get $::timeline first]
    set phase [dict get $::timeline phase]
    set edge [dict get $::timeline edge]
    set fast [dict get $::timeline fast]
    set ramp [seq_hand_ramp $slew]
    if {$type eq "high" && $cell ne "ep_tspc_latch"} {
        set clock [seq_hand_edges 0 [list [list $first $fast 1] [list [expr {$first + $phase}] $fast 0]]]
        set clock [seq_hand_pulse $clock 0 $edge $value $ramp]
        set moves [expr {$edge - 0.5 * $phase}]
        set end [expr {$edge + max($value, 0) + $phase}]
    } elseif {$type eq "low"} {
        set clock [seq_hand_edges 0 [list [list $first $fast 1]]]
        set clock [seq_hand_pulse $clock 1 [expr {$edge - $value}] $value $ramp]
        set moves [expr {$first + 0.5 * $phase}]
        set end [expr {$edge + $phase - $ramp / 2.0}]
    } else {
        error "$cell has no $type pulse width"
    }
    set reference $edge
    set keep_until [expr {$edge - $ramp / 2.0}]
    if {$cell eq "ep_tspc_latch"} {
        set reference [expr {$edge - $value}]
        set keep_until $reference
    }
    set sources [dict create CLK $clock D [seq_hand_edges [expr {!$new}] [list [list $moves $fast $new]]]]
    dict for {other level} $side {
        dict set sources $other [list [list 0.0 $level]]
    }
    return [seq_hand_case $name $cell $sources [dict merge $side [list D [expr {!$new}]]] \
        [dict merge $side [list D $new]] $reference $keep_until $end]
}

# ngspice lines of one case: its sources, the run and its waveform
proc seq_hand_case_lines {case} {
    set end [dict get $case end]
    set lines [list "* [dict get $case name]"]
    set columns {}
    dict for {pin points} [dict get $case sources] {
        set numbers {}
        foreach point $points {
            lassign $point time share
            lappend numbers [format %.7e [expr {$time * 1e-9}]] [format %.6g [expr {$share * $::vdd}]]
        }

        # hold the last level past the end of the run
        lappend numbers [format %.7e [expr {(max($end, [lindex $points end 0]) + 1.0) * 1e-9}]] [lindex $numbers end]
        set node [string tolower $pin]
        lappend lines "alter @v$node\[pwl\] = \[ [join $numbers { }] \]"
        lappend columns v($node)
    }
    lappend columns [dict get $case output]
    lappend lines "tran 5p [format %.7e [expr {$end * 1e-9}]] 0 5p" "wrdata [dict get $case name].txt [join $columns { }]" "destroy all"
    return $lines
}

# samples of a column, each a plain number
proc seq_hand_samples {wave name} {
    if {![dict exists $wave $name]} {
        error "the waveform has no column $name"
    }
    set values [dict get $wave $name]
    if {[llength $values] < 2} {
        error "column $name holds [llength $values] samples"
    }
    foreach value $values {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "'$value' in column $name is not a number"
        }
    }
    return $values
}

# Judge one run by the characteriser's rule, with times in seconds. The
# watched output must stay within 10 % of VDD of its old rail from
# keep_from to keep_until, cross VDD/2 for the last time after the
# reference towards its new rail, lie within 10 % of VDD of that rail at
# the end of the phase, and reach the middle no more than 10 % later
# than in the relaxed run, where that delay is given.
proc seq_hand_verdict {wave output spec} {
    set times [seq_hand_samples $wave time]
    set values [seq_hand_samples $wave $output]
    if {[llength $times] != [llength $values]} {
        error "column $output holds [llength $values] samples for [llength $times] times"
    }
    set vdd [dict get $spec vdd]
    set band [expr {0.1 * $vdd}]
    set half [expr {0.5 * $vdd}]
    set old_rail [expr {[dict get $spec old] * $vdd}]
    set new_rail [expr {[dict get $spec new] * $vdd}]
    set reference [dict get $spec reference]
    set keep_from [dict get $spec keep_from]
    set keep_until [dict get $spec keep_until]
    set result [dict create pass 0 delay {} reason ""]

    # old rail kept until the capturing edge
    set moved 0.0
    foreach time [list $keep_from $keep_until] {
        set moved [expr {max($moved, abs([seq_hand_value_at $wave $output $time] - $old_rail))}]
    }
    foreach time $times value $values {
        if {$time > $keep_from && $time < $keep_until} {
            set moved [expr {max($moved, abs($value - $old_rail))}]
        }
    }
    if {$moved > $band} {
        return [dict replace $result reason [format "left its old rail by %.3f V before %.3f ns" $moved [expr {$keep_until * 1e9}]]]
    }

    # last crossing of the middle, towards the new rail
    set last {}
    foreach crossing [seq_hand_crossings $wave $output $half] {
        if {[lindex $crossing 0] > $reference} {
            set last $crossing
        }
    }
    set want [expr {$new_rail > $old_rail ? "rise" : "fall"}]
    if {$last eq "" || [lindex $last 1] ne $want} {
        return [dict replace $result reason "no last $want through the middle"]
    }
    set delay [expr {[lindex $last 0] - $reference}]
    dict set result delay $delay

    # settled at the end of the phase
    set final [seq_hand_value_at $wave $output [dict get $spec end]]
    if {abs($final - $new_rail) > $band} {
        return [dict replace $result reason [format "%.3f V at the end of the phase" $final]]
    }

    # push-out against the relaxed run
    if {[dict exists $spec relaxed] && [dict get $spec relaxed] ne "" && $delay > 1.1 * [dict get $spec relaxed]} {
        return [dict replace $result reason [format "delay over 1.1 times the relaxed %.1f ps" [expr {[dict get $spec relaxed] * 1e12}]]]
    }
    return [dict replace $result pass 1]
}

# Judge the relaxed, stated and shortened cases of one point from their
# waveforms NAME.txt in a folder. The relaxed run's delay bounds the
# other two, so a relaxed run that fails is an error, as is a waveform
# that is missing or unreadable.
proc seq_hand_judge_point {folder cases} {
    set point {}
    set bound {}
    foreach which {relaxed stated shortened} case $cases {
        set wave [deck_wave [file join $folder [dict get $case name].txt]]
        set spec [dict merge [dict get $case spec] [list relaxed $bound]]
        set verdict [seq_hand_verdict $wave [dict get $case output] $spec]
        if {$which eq "relaxed"} {
            if {![dict get $verdict pass]} {
                error "the relaxed run fails: [dict get $verdict reason]"
            }
            set bound [dict get $verdict delay]
        }
        dict set point $which $verdict
    }
    return $point
}

# whether one point holds, as {ok reason}: it passes at the stated
# value and fails when shortened
proc seq_hand_decide {point} {
    if {![dict get $point stated pass]} {
        return [list 0 "fails at the stated value: [dict get $point stated reason]"]
    }
    if {[dict get $point shortened pass]} {
        return [list 0 "still passes when shortened"]
    }
    return [list 1 ""]
}

# Whether a pulse width holds, as {ok reason labels}: every stated run
# passes and at least one shortened run fails. Points come as label and
# point pairs; the labels returned are those whose shortened run fails.
proc seq_hand_decide_width {points} {
    set broken {}
    set failing {}
    foreach {label point} $points {
        if {![dict get $point stated pass]} {
            lappend broken $label
        }
        if {![dict get $point shortened pass]} {
            lappend failing $label
        }
    }
    if {[llength $broken]} {
        return [list 0 "fails at the stated width at [join $broken {; }]" $failing]
    }
    if {![llength $failing]} {
        return [list 0 "passes at every point when shortened" {}]
    }
    return [list 1 "" $failing]
}

# a verdict in words, with its delay where there is one
proc seq_hand_words {verdict} {
    set words [expr {[dict get $verdict pass] ? "pass" : "fail ([dict get $verdict reason])"}]
    if {[dict get $verdict delay] ne ""} {
        append words [format ", delay %.1f ps" [expr {[dict get $verdict delay] * 1e12}]]
    }
    return $words
}

# write a waveform as ngspice's wrdata does
proc seq_hand_write_wave {path wave} {
    set names [dict keys $wave]
    set lines [list $names]
    set count [llength [dict get $wave time]]
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [lmap name $names {lindex [dict get $wave $name] $k}]
    }
    char::spill $path "[join $lines \n]\n"
}

# points rounded for comparison
proc seq_hand_rounded {points} {
    lmap point $points {lmap number $point {format %.6g $number}}
}

# a constraint table of a cell's pin against CLK: its indices and its rows, in ns
proc seq_hand_table {cell pin type table} {
    set timing [seq_hand_timing [char::named [char::named $::library cell $cell] pin $pin] CLK $type]
    set found [char::children $timing $table]
    if {[llength $found] != 1} {
        error "$cell $pin $type has [llength $found] $table tables where one was expected"
    }
    set group [lindex $found 0]
    set first [lindex [char::table_values $group index_1] 0]
    set second [lindex [char::table_values $group index_2] 0]
    set rows [char::table_values $group values]
    if {[llength $rows] != [llength $first] || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
        || [llength [lindex $rows 0]] != [llength $second]} {
        error "$cell $pin $type $table is not [llength $first] by [llength $second]"
    }
    return [dict create index_1 $first index_2 $second values $rows]
}

# whether a deck ran without complaints
proc seq_hand_ran {deck} {
    set log [file join [dict get $::deck_folders $deck] $deck.log]
    set complaints [expr {[file exists $log] ? [seq_hand_complaints [char::slurp $log]] : [list "no log $log"]}]
    test seq_hand_${deck}_ran {list [dict get $::statuses $deck] $complaints} {{} {}}
}

puts "checking the grid point, the shortening and the pass rule without ngspice"

# grid point at the 20 ps limit and in table order
test seq_hand_point_past_limit {seq_hand_grid_point table {{0.0199 -0.0201} {0.5 0.5}}} {0 1 -0.0201}
test_error seq_hand_point_inside_limit {seq_hand_grid_point "D setup_rising rise_constraint" {{0.0199 -0.0199} {0.0 0.01}}} \
    "D setup_rising rise_constraint has no entry 20 ps*"
test seq_hand_point_row_order {seq_hand_grid_point table {{0.0 0.01 0.03} {0.05 0.0 0.0}}} {0 2 0.03}

# shortening by 30 % or by three search steps, whichever is more
test seq_hand_shorten_share {expr {abs([seq_hand_shortened [expr {100 * $resolution}] $resolution] - 70 * $resolution) < 1e-12}} 1
test seq_hand_shorten_steps {expr {abs([seq_hand_shortened [expr {5 * $resolution}] $resolution] - 2 * $resolution) < 1e-12}} 1
test seq_hand_shorten_negative {expr {abs([seq_hand_shortened [expr {-50 * $resolution}] $resolution] + 65 * $resolution) < 1e-12}} 1

# pulses wider and narrower than their ramp
test seq_hand_pulse_trapezoid {seq_hand_rounded [seq_hand_pulse {{0.0 1}} 1 2.0 2.0 1.0]} {{0 1} {1.5 1} {2.5 0} {3.5 0} {4.5 1}}
test seq_hand_pulse_triangle {seq_hand_rounded [seq_hand_pulse {{0.0 0}} 0 2.0 0.5 1.0]} {{0 0} {1.5 0} {2.25 0.75} {3 0}}

# pass rule on made-up waveforms of Q rising at a CLK edge at 9 ns
set rule {vdd 3.3 old 0 new 1 reference 9e-9 keep_from 3e-9 keep_until 8.9e-9 end 12.9e-9 relaxed {}}
set rising [deck_trace {0 0 9.1 0 9.3 3.3 13 3.3}]
test seq_hand_rule_pass {format %.1f [expr {[dict get [seq_hand_verdict $rising v(q) $rule] delay] * 1e12}]} 200.0
test seq_hand_rule_push_out {dict get [seq_hand_verdict $rising v(q) [dict replace $rule relaxed 150e-12]] pass} 0
test seq_hand_rule_early {dict get [seq_hand_verdict [deck_trace {0 0 8.0 0 8.2 3.3 13 3.3}] v(q) $rule] pass} 0
test seq_hand_rule_direction {dict get [seq_hand_verdict [deck_trace {0 0 9.1 0 9.3 3.3 9.6 3.3 9.8 0 13 0}] v(q) $rule] pass} 0
test seq_hand_rule_unsettled {dict get [seq_hand_verdict [deck_trace {0 0 9.1 0 9.3 2.5 13 2.5}] v(q) $rule] pass} 0
test_error seq_hand_rule_no_column {seq_hand_verdict [dict create time [dict get $rising time]] v(q) $rule} "*no column v(q)*"
test_error seq_hand_rule_garbled {seq_hand_verdict [dict replace $rising v(q) [lreplace [dict get $rising v(q)] 2 2 nan]] v(q) $rule} \
    "*'nan' in column v(q) is not a number*"
test_error seq_hand_rule_short_column {seq_hand_verdict [dict replace $rising v(q) [lrange [dict get $rising v(q)] 0 end-1]] v(q) $rule} \
    "*samples for*"
test_error seq_hand_rule_ends_early {seq_hand_verdict [deck_trace {0 0 9.1 0 9.3 3.3 10 3.3}] v(q) $rule} "*outside the waveform*"

# Judge a point from files. A shortened waveform that is missing or
# unreadable must be an error, never a failing run that passes the check.
set rule_folder [file join $folder rules]
file delete -force $rule_folder
set trial_cases [lmap which {relaxed stated shortened} {dict create name $which output v(q) spec $rule}]
seq_hand_write_wave [file join $rule_folder relaxed.txt] $rising
seq_hand_write_wave [file join $rule_folder stated.txt] $rising
test_error seq_hand_point_missing_wave {seq_hand_judge_point $rule_folder $trial_cases} "cannot read the waveform*shortened.txt"
char::spill [file join $rule_folder shortened.txt] "time v(q)\n0 0\n1e-9 abc\n2e-9 0\n"
test_error seq_hand_point_garbled_wave {seq_hand_judge_point $rule_folder $trial_cases} "*'abc' in column v(q)*"
seq_hand_write_wave [file join $rule_folder shortened.txt] [dict create time [dict get $rising time]]
test_error seq_hand_point_missing_column {seq_hand_judge_point $rule_folder $trial_cases} "*no column v(q)*"
seq_hand_write_wave [file join $rule_folder shortened.txt] [deck_trace {0 0 13 0}]
test seq_hand_point_read {seq_hand_decide [seq_hand_judge_point $rule_folder $trial_cases]} {1 {}}
file delete [file join $rule_folder relaxed.txt]
test_error seq_hand_point_missing_relaxed {seq_hand_judge_point $rule_folder $trial_cases} "cannot read the waveform*relaxed.txt"

# verdicts of a point and of a pulse width
set good {pass 1 delay 2e-10 reason ""}
set bad {pass 0 delay {} reason "no last rise through the middle"}
test seq_hand_decide_holds {seq_hand_decide [dict create stated $good shortened $bad]} {1 {}}
test seq_hand_decide_stated_fails {lindex [seq_hand_decide [dict create stated $bad shortened $bad]] 0} 0
test seq_hand_decide_shortened_passes {lindex [seq_hand_decide [dict create stated $good shortened $good]] 0} 0
test seq_hand_width_holds {seq_hand_decide_width [list a [dict create stated $good shortened $good] \
    b [dict create stated $good shortened $bad]]} {1 {} b}
test seq_hand_width_stated_fails {lindex [seq_hand_decide_width [list a [dict create stated $good shortened $bad] \
    b [dict create stated $bad shortened $bad]]] 0} 0
test seq_hand_width_none_fails {lindex [seq_hand_decide_width [list a [dict create stated $good shortened $good] \
    b [dict create stated $good shortened $good]]] 0} 0
test seq_hand_width_empty {lindex [seq_hand_decide_width {}] 0} 0

puts "reading [file tail $liberty_path]"
set library [char::read_liberty [char::slurp $liberty_path]]
set settings [bench::corner $corner]
set vdd [dict get $settings vdd]

# timeline of every constraint and width run, in ns
set timeline [dict create first 1.0 phase [dict get $weave phase] fast [seq_hand_ramp [lindex [dict get $weave slews] 0]]]
dict set timeline edge [expr {[dict get $timeline first] + 2 * [dict get $timeline phase]}]

# Checks of ep_tspc_dffe: the pin, its timing type and table, the run
# kind and the level of the other data input. E changes the stored
# value only with D = 0.
set checks {
    {pin D type setup_rising table rise_constraint kind setup side {E 1}}
    {pin D type setup_rising table fall_constraint kind setup side {E 1}}
    {pin D type hold_rising table rise_constraint kind hold side {E 1}}
    {pin D type hold_rising table fall_constraint kind hold side {E 1}}
    {pin E type setup_rising table rise_constraint kind setup side {D 0}}
    {pin E type setup_rising table fall_constraint kind setup side {D 0}}
    {pin E type hold_falling table rise_constraint kind hold_falling side {D 0}}
    {pin E type hold_rising table fall_constraint kind hold side {D 0}}
}

# CLK pulse widths: the cell, the phase and the level of the other data input
set widths {
    {cell ep_tspc_dff type high side {}}
    {cell ep_tspc_dff type low side {}}
    {cell ep_tspc_dffe type high side {E 1}}
    {cell ep_tspc_dffe type low side {E 1}}
    {cell ep_tspc_latch type low side {}}
}

# choose each check's point and lay out its three runs
set runs_of [dict create ep_tspc_dffe {} ep_tspc_dff {} ep_tspc_latch {}]
set planned_checks {}
foreach check $checks {
    set pin [dict get $check pin]
    set edge [string map {_constraint ""} [dict get $check table]]
    set stem "[string tolower $pin]_[dict get $check kind]_$edge"
    set name seq_hand_dffe_$stem
    set label "$pin [dict get $check type] [dict get $check table]"
    if {[catch {
        set table [seq_hand_table ep_tspc_dffe $pin [dict get $check type] [dict get $check table]]
        lassign [seq_hand_grid_point "$label of ep_tspc_dffe" [dict get $table values]] i j value
    } message]} {
        harness_result $name 0 $message
        continue
    }
    set clock_slew [lindex [dict get $table index_1] $i]
    set data_slew [lindex [dict get $table index_2] $j]
    set shortened [seq_hand_shortened $value $resolution]
    set trio {}
    foreach which {relaxed stated shortened} at [list [expr {0.5 * [dict get $timeline phase]}] $value $shortened] {
        lappend trio [seq_hand_check_case ${stem}_$which $check $at $clock_slew $data_slew]
    }
    dict lappend runs_of ep_tspc_dffe {*}$trio
    lappend planned_checks [dict create name $name label $label pin $pin clock_slew $clock_slew data_slew $data_slew \
        value $value shortened $shortened cases $trio]
}

# lay out the three runs of each width at every slew and stored value
set planned_widths {}
foreach width $widths {
    set cell [dict get $width cell]
    set type [dict get $width type]
    set name "seq_hand_[string map {ep_tspc_ {}} $cell]_width_$type"
    if {[catch {
        set value [char::attribute [char::named [char::named $library cell $cell] pin CLK] min_pulse_width_$type]
        set shortened [seq_hand_shortened $value $resolution]
    } message]} {
        harness_result $name 0 $message
        continue
    }
    set output [expr {$cell eq "ep_tspc_latch" ? "Q_N" : "Q"}]
    set points {}
    set i 0
    foreach slew [dict get $weave constraint_slews] {
        foreach new {1 0} {
            set trio {}
            foreach which {relaxed stated shortened} at [list [dict get $timeline phase] $value $shortened] {
                lappend trio [seq_hand_width_case "${type}_${new}_${i}_$which" $cell $type $new $at $slew [dict get $width side]]
            }
            dict lappend runs_of $cell {*}$trio
            lappend points [format "CLK %g ns, %s to %d" $slew $output [seq_hand_level $cell $new]] $trio
        }
        incr i
    }
    lappend planned_widths [dict create name $name cell $cell type $type value $value shortened $shortened points $points]
}

# fill each cell's deck with its runs, into a run folder without old waveforms
set deck_of {ep_tspc_dffe dffe_checks ep_tspc_dff dff_widths ep_tspc_latch latch_widths}
set cell_jobs {}
set deck_folders {}
set deck_counts {}
dict for {cell deck} $deck_of {
    set lines {}
    foreach case [dict get $runs_of $cell] {
        lappend lines {*}[seq_hand_case_lines $case]
    }
    set text [string map [list @RUNS@ [join $lines \n]] [char::slurp [file join $cases $deck.sp]]]
    set run_folder [file join $folder $deck]
    file delete {*}[glob -nocomplain -directory $run_folder *.txt]
    dict set deck_folders $deck $run_folder
    dict set deck_counts $deck [llength [dict get $runs_of $cell]]
    lappend cell_jobs $deck $run_folder [bench::fill $text $corner]
}

# Leads of the sweep in ps: the relaxed point, then 5 ps steps from
# 0.6 ns before the edge to 0.1 ns after it. Trial sweeps from 2 ns to
# -0.2 ns passed at every lead from 0.6 to 2 ns and left Q_N at its old
# rail at every lead from -0.1 to -0.2 ns, so those leads are left out
# to keep the run short.
set leads [list 2000p]
for {set lead 600} {$lead >= -100} {incr lead -5} {
    lappend leads ${lead}p
}

puts "running ngspice at $corner: the flip-flop deck, two sweeps of [llength $leads] points and\
    [join [lmap {deck count} $deck_counts {string cat "$count runs of $deck"}] {, }]"
set started [clock milliseconds]
set sweep_text [char::slurp [file join $cases latch_setup.sp]]

# start the longest deck beside the first sweep
set jobs [lrange $cell_jobs 0 2]
foreach {edge from to} {rise 0 1 fall 1 0} {
    set text [string map [list @D_FROM@ $from @D_TO@ $to @LEADS@ [join $leads " "]] $sweep_text]
    lappend jobs latch_setup_$edge [file join $folder latch_$edge] [bench::fill $text $corner]
}
lappend jobs {*}[lrange $cell_jobs 3 end]
set capture_text [bench::fill [char::slurp [file join $cases dff_capture.sp]] $corner]
lappend jobs dff_capture [file join $folder dff] $capture_text
set statuses [seq_hand_run $jobs]
puts [format "  simulations took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

puts "CLK to Q of ep_tspc_dff at slew 0.1 ns and 5 fF"
set capture_log [file join $folder dff dff_capture.log]
set figures {}
if {[dict get $statuses dff_capture] ne ""} {
    puts "  ngspice failed: [dict get $statuses dff_capture]"
} elseif {[catch {bench::parse [char::slurp $capture_log] [bench::expected $capture_text]} figures]} {
    puts "  $figures (log $capture_log)"
    set figures {}
}
test seq_hand_dff_figures {llength $figures} 6

# compare with the Liberty
# Within 3 %, 7 to 11 ps here. Both runs simulate the same extracted
# netlist with the same CLK ramp and loads, so only the integration
# method, D's ramp and the 5 ns rather than 4 ns phases differ, each
# worth about a picosecond. A factor of 2 is 50 or 100 % off, and
# swapping rise and fall puts either figure at least 39 % off.
set bound 0.03
set found [expr {![catch {
    set liberty_rise [seq_hand_liberty ep_tspc_dff Q CLK rising_edge cell_rise 0.1 0.005]
    set liberty_fall [seq_hand_liberty ep_tspc_dff Q CLK rising_edge cell_fall 0.1 0.005]
} message]}]
harness_result seq_hand_dff_liberty $found $message
if {[llength $figures] && $found} {
    set rise [expr {[dict get $figures q_rise_ps] / 1000.0}]
    set fall [expr {[dict get $figures q_fall_ps] / 1000.0}]
    puts [format "  rise: deck %.1f ps, Liberty %.1f ps (%+.1f %%)" [expr {$rise * 1e3}] [expr {$liberty_rise * 1e3}] \
        [expr {($rise / $liberty_rise - 1) * 100}]]
    puts [format "  fall: deck %.1f ps, Liberty %.1f ps (%+.1f %%)" [expr {$fall * 1e3}] [expr {$liberty_fall * 1e3}] \
        [expr {($fall / $liberty_fall - 1) * 100}]]
    puts [format "  Q settles with %.3f V to spare" [dict get $figures q_margin_v]]
    test seq_hand_dff_settled {expr {[dict get $figures q_margin_v] > 0}} 1
    test seq_hand_dff_rise {seq_hand_within $rise $liberty_rise $bound} 1
    test seq_hand_dff_fall {seq_hand_within $fall $liberty_fall $bound} 1

    # check that the bound catches a swap and a factor of 2
    set copy [list $liberty_rise $liberty_fall]
    test seq_hand_dff_rise_not_fall {seq_hand_within $rise [lindex $copy 1] $bound} 0
    test seq_hand_dff_fall_not_rise {seq_hand_within $fall [lindex $copy 0] $bound} 0
    test seq_hand_dff_rise_not_double {seq_hand_within $rise [expr {2 * [lindex $copy 0]}] $bound} 0
}

puts "setup of ep_tspc_latch D to rising CLK at slews 0.05 ns"
# Agreement within the step and 1 ps, because the sweep finds the
# boundary to a step and the characteriser's bisection to 1 ps.
set tolerance 6e-12
foreach {edge old new table} {rise 1 0 rise_constraint fall 0 1 fall_constraint} {
    set name latch_setup_$edge
    set run_folder [file join $folder latch_$edge]
    set complaints [seq_hand_complaints [char::slurp [file join $run_folder $name.log]]]
    test seq_hand_latch_${edge}_ran {list [dict get $statuses $name] [llength $complaints]} {{} 0}
    if {[catch {seq_hand_sweep $run_folder $leads $vdd $old $new} sweep]} {
        harness_result seq_hand_latch_${edge}_read 0 $sweep
        continue
    }
    if {[catch {expr {[seq_hand_liberty ep_tspc_latch D CLK setup_rising $table 0.05 0.05] * 1e-9}} liberty]} {
        harness_result seq_hand_latch_${edge}_liberty 0 $liberty
        set liberty {}
    }
    set relaxed [lindex [dict get $sweep points] 0]
    set least [dict get $sweep least]
    set middle [dict get $sweep middle]

    puts [format "  D %s: relaxed point %s, D to Q_N %.1f ps" $edge \
        [expr {[dict get $relaxed pass] ? "passes" : "fails ([dict get $relaxed reason])"}] [expr {[dict get $sweep relaxed] * 1e12}]]
    foreach point [dict get $sweep points] {
        set setup [dict get $point setup]
        if {$least ne "" && $setup < $least + 12e-12 && $setup > $least - 17e-12} {
            set delay [expr {[dict get $point delay] eq "" ? "    -" : [format %5.1f [expr {[dict get $point delay] * 1e12}]]}]
            puts [format "    setup %6.1f ps: Q_N %.3f V, delay %s ps, %s" [expr {$setup * 1e12}] [dict get $point final] $delay \
                [expr {[dict get $point pass] ? "pass" : [dict get $point reason]}]]
        }
    }
    set above [dict get $sweep above]
    set below [dict get $sweep below]
    if {[llength $middle] && $above ne "" && $below ne ""} {
        set first [dict get [lindex $middle end] setup]
        set last [dict get [lindex $middle 0] setup]
        puts [format "    Q_N ends at a mid level for setups %.0f to %.0f ps (%d points), a window %.0f to %.0f ps wide" \
            [expr {$first * 1e12}] [expr {$last * 1e12}] [llength $middle] [expr {($last - $first) * 1e12}] \
            [expr {([dict get $above setup] - [dict get $below setup]) * 1e12}]]
    } elseif {$above ne "" && $below ne ""} {
        puts [format "    no point ends at a mid level: Q_N ends at %.3f V at setup %.0f ps and %.3f V at %.0f ps" \
            [dict get $above final] [expr {[dict get $above setup] * 1e12}] [dict get $below final] [expr {[dict get $below setup] * 1e12}]]
    } else {
        puts "    the sweep does not reach both rails at the end of the phase"
    }
    if {$least ne "" && $liberty ne ""} {
        puts [format "    least passing setup %.1f ps, Liberty %s %.1f ps (%+.1f ps)" [expr {$least * 1e12}] $table \
            [expr {$liberty * 1e12}] [expr {($liberty - $least) * 1e12}]]
    }

    test seq_hand_latch_${edge}_relaxed {dict get $relaxed pass} 1
    test seq_hand_latch_${edge}_no_late_pass {dict get $sweep late_passes} 0
    if {$least eq "" || $liberty eq ""} {
        harness_result seq_hand_latch_${edge}_setup 0 "no least passing setup or no Liberty figure"
    } else {
        harness_result seq_hand_latch_${edge}_setup [expr {abs($least - $liberty) <= $tolerance}] \
            [format "least passing setup %.1f ps and Liberty %.1f ps lie %.1f ps apart, over %.0f ps" \
            [expr {$least * 1e12}] [expr {$liberty * 1e12}] [expr {abs($least - $liberty) * 1e12}] [expr {$tolerance * 1e12}]]
    }
}

puts [format "constraints of ep_tspc_dffe at %s, at the first point of each table 20 ps or more from zero (search step %.1f ps)" \
    $corner [expr {$resolution * 1e3}]]
seq_hand_ran dffe_checks
foreach plan $planned_checks {
    set name [dict get $plan name]
    puts [format "  %s at CLK %g ns and %s %g ns" [dict get $plan label] [dict get $plan clock_slew] [dict get $plan pin] \
        [dict get $plan data_slew]]
    if {[catch {seq_hand_judge_point [dict get $deck_folders dffe_checks] [dict get $plan cases]} point]} {
        harness_result $name 0 $point
        continue
    }
    puts [format "    relaxed %.0f ps: %s" [expr {500 * [dict get $timeline phase]}] [seq_hand_words [dict get $point relaxed]]]
    puts [format "    stated %.1f ps: %s" [expr {[dict get $plan value] * 1e3}] [seq_hand_words [dict get $point stated]]]
    puts [format "    shortened %.1f ps: %s" [expr {[dict get $plan shortened] * 1e3}] [seq_hand_words [dict get $point shortened]]]
    lassign [seq_hand_decide $point] ok reason
    harness_result $name $ok $reason
}

puts "CLK pulse widths at $corner, each at every constraint slew and stored value"
foreach deck {dff_widths latch_widths} {
    seq_hand_ran $deck
}
foreach plan $planned_widths {
    set name [dict get $plan name]
    set cell [dict get $plan cell]
    set deck [dict get $deck_of $cell]
    puts [format "  min_pulse_width_%s of %s: stated %.1f ps, shortened %.1f ps" [dict get $plan type] $cell \
        [expr {[dict get $plan value] * 1e3}] [expr {[dict get $plan shortened] * 1e3}]]
    set points {}
    set errors {}
    foreach {label trio} [dict get $plan points] {
        if {[catch {seq_hand_judge_point [dict get $deck_folders $deck] $trio} point]} {
            puts "    $label: $point"
            lappend errors "$label: $point"
            continue
        }
        puts "    $label: relaxed [seq_hand_words [dict get $point relaxed]]"
        puts "      stated [seq_hand_words [dict get $point stated]]; shortened [seq_hand_words [dict get $point shortened]]"
        lappend points $label $point
    }
    if {[llength $errors]} {
        harness_result $name 0 [join $errors "; "]
        continue
    }
    lassign [seq_hand_decide_width $points] ok reason failing
    if {[llength $failing]} {
        puts "    the shortened width fails at [join $failing {; }]"
    }
    harness_result $name $ok $reason
}
puts "  ep_tspc_latch states no min_pulse_width_high, because the latch only holds while CLK is high"
test seq_hand_latch_no_width_high {char::has_attribute [char::named [char::named $library cell ep_tspc_latch] pin CLK] \
    min_pulse_width_high} 0

puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
harness_done
