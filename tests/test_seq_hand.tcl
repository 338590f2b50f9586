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

puts "reading [file tail $liberty_path]"
set library [char::read_liberty [char::slurp $liberty_path]]
set settings [bench::corner $corner]
set vdd [dict get $settings vdd]

# Leads of the sweep in ps: the relaxed point, then 5 ps steps from
# 0.6 ns before the edge to 0.1 ns after it. Trial sweeps from 2 ns to
# -0.2 ns passed at every lead from 0.6 to 2 ns and left Q_N at its old
# rail at every lead from -0.1 to -0.2 ns, so those leads are left out
# to keep the run short.
set leads [list 2000p]
for {set lead 600} {$lead >= -100} {incr lead -5} {
    lappend leads ${lead}p
}

puts "running ngspice at $corner: the flip-flop deck and two sweeps of [llength $leads] points"
set started [clock milliseconds]
set sweep_text [char::slurp [file join $cases latch_setup.sp]]
set jobs {}
foreach {edge from to} {rise 0 1 fall 1 0} {
    set text [string map [list @D_FROM@ $from @D_TO@ $to @LEADS@ [join $leads " "]] $sweep_text]
    lappend jobs latch_setup_$edge [file join $folder latch_$edge] [bench::fill $text $corner]
}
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

puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
harness_done
