#!/usr/bin/env tclsh
# Setup of DFF2 in the extracted 2/3 stage

foreach part {setup wave libread sequential} {
    source [file join [file dirname [file normalize [info script]]] .. char $part.tcl]
}
source [file join [file dirname [file normalize [info script]]] .. tools sta_stage.tcl]

namespace eval stage_setup {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable program ngspice

    # settings of a sweep; times in ns
    # The stage runs at its highest rated input frequency, 200 MHz, with a
    # CLK slew in the thresholds of ep_weave. The shortened cycle's high
    # phase is a margin times the widest min_pulse_width_high of the two
    # flip-flops, and it must end before D2 moves. The cycle is the one
    # whose D2 edge is caused by Q1 or by FOUT, and the search bisects the
    # setup between the bracket's ends, passing and failing, to the
    # resolution in at most the given count of halvings. A failing end
    # whose capturing ramp would start before the CLK fall has ended moves
    # to the earliest edge that clears the fall. The step is the longest
    # time step of ngspice.
    variable defaults {
        corner tt
        lib lib
        cycle q1
        period 5.0
        clock_slew 0.1
        first 1.0
        free_edges 7
        high_margin 1.4
        relaxed_setup 2.0
        bracket {1.0 0.0}
        resolution 0.001
        steps 14
        step 0.01
    }

    # vectors that every run writes
    variable vectors {v(clk) v(fout) v(xstage.d2) v(xstage.q1)}
}

# print a line of progress at once
proc stage_setup::report {text} {
    puts "stage_setup: $text"
    flush stdout
}

# Liberty library read with the project's reader
proc stage_setup::liberty {path} {
    return [char::read_liberty [char::slurp $path "the Liberty file"]]
}

# slew thresholds of a library, in % of VDD for a rising edge
proc stage_setup::thresholds {group} {
    return [list [char::attribute $group slew_lower_threshold_pct_rise] [char::attribute $group slew_upper_threshold_pct_rise]]
}

# widest min_pulse_width_high of CLK among cells of a library, in ns
proc stage_setup::widest_high {group cells} {
    set widest 0.0
    foreach cell $cells {
        set pin [char::named [char::named $group cell $cell] pin CLK]
        set widest [expr {max($widest, [char::attribute $pin min_pulse_width_high])}]
    }
    return $widest
}

# One ngspice process, driven through a pipe, so that the models load
# once for every run of the sweep.
proc stage_setup::session_open {folder deck} {
    variable program
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
    file mkdir $folder
    char::spill [file join $folder .spiceinit] "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    char::spill [file join $folder session.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {open |[list $program -p session.sp 2>@1] r+} channel]
    cd $here
    if {$status} {
        error "cannot start $program: $channel"
    }
    fconfigure $channel -buffering line
    set log [open [file join $folder session.log] w]
    return [dict create channel $channel log $log folder $folder count 0]
}

# send commands, wait for ngspice to finish them and refuse its complaints
proc stage_setup::session_send {lines} {
    variable session
    dict incr session count
    set marker "stage_setup_done_[dict get $session count]"
    set channel [dict get $session channel]
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "echo $marker"
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
        if {[string trim $line] eq $marker} {
            return
        }
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix|no such vector|can't find} $line]} {
            error "ngspice reports '[string trim $line]' (log [file join [dict get $session folder] session.log])"
        }
    }
    error "ngspice stopped (log [file join [dict get $session folder] session.log])"
}

# points of CLK from its edges {middle level}, in ns and shares of VDD
proc stage_setup::clock_points {edges ramp} {
    set points [list [list 0.0 0]]
    set level 0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge middle target
        set begin [expr {$middle - $ramp / 2.0}]
        if {$begin <= [lindex $points end 0]} {
            error [format "the CLK edge at %.4f ns overlaps the one before it" $middle]
        }
        lappend points [list $begin $level] [list [expr {$middle + $ramp / 2.0}] $target]
        set level $target
    }
    return $points
}

# simulate one run of CLK edges up to an end time and read its waveform
proc stage_setup::simulate {name edges end} {
    variable session
    variable settings
    variable vectors
    set vdd [dict get $settings vdd]
    set values {}
    foreach point [clock_points $edges [dict get $settings ramp]] {
        lassign $point time share
        lappend values [format %.6e [expr {$time * 1e-9}]] [format %.6g [expr {$share * $vdd}]]
    }
    set path [file join [dict get $session folder] $name.txt]
    file delete $path
    session_send [list "alter @vclk\[pwl\] = \[ [join $values { }] \]" \
        [format "tran %gp %.6en" [expr {[dict get $settings step] * 1000}] $end] \
        "wrdata $name.txt [join $vectors { }]" "destroy all"]
    if {![file exists $path]} {
        error "ngspice wrote no waveform for $name; see [file join [dict get $session folder] session.log]"
    }
    return [char::read_wave $path]
}

# logic level of a column at a time, by VDD/2
proc stage_setup::level {wave name time} {
    variable settings
    return [expr {[char::value_at $wave $name [expr {$time * 1e-9}]] > 0.5 * [dict get $settings vdd]}]
}

# first crossing of a level by a column after a time, in ns, or empty
proc stage_setup::crossing {wave name share after before direction} {
    variable settings
    set level [expr {$share * [dict get $settings vdd]}]
    foreach found [char::crossings $wave $name $level [expr {$after * 1e-9}]] {
        lassign $found time sense
        if {$time > $before * 1e-9} break
        if {$sense eq $direction} {
            return [expr {$time * 1e9}]
        }
    }
    return {}
}

# Classify every rising CLK edge of the free run but the first: which of
# Q1 and FOUT change, whether D2 changes, and D2's delay from the edge.
proc stage_setup::edges_of_free_run {wave} {
    variable settings
    dict with settings {}
    set found {}
    for {set k 1} {$k < $free_edges} {incr k} {
        set edge [expr {$first + $k * $period}]
        set before [expr {$edge - $ramp / 2.0}]
        set after [expr {$edge + $period - $ramp / 2.0}]
        if {$k == $free_edges - 1} {
            set after [expr {$edge + $period / 2.0 - $ramp / 2.0}]
        }
        set changes {}
        foreach {label name} {q1 v(xstage.q1) fout v(fout) d2 v(xstage.d2)} {
            set old [level $wave $name $before]
            set new [level $wave $name $after]
            dict set changes $label [list $old $new]
        }
        lassign [dict get $changes q1] q1_old q1_new
        lassign [dict get $changes fout] fout_old fout_new
        lassign [dict get $changes d2] d2_old d2_new
        set cause other
        if {$d2_old != $d2_new && $q1_old != $q1_new && $fout_old == $fout_new} {
            set cause q1
        } elseif {$d2_old != $d2_new && $fout_old != $fout_new && $q1_old == $q1_new} {
            set cause fout
        }
        set delay {}
        if {$d2_old != $d2_new} {
            set time [crossing $wave v(xstage.d2) 0.5 $edge $after [expr {$d2_new ? "rise" : "fall"}]]
            if {$time ne ""} {
                set delay [expr {$time - $edge}]
            }
        }
        lappend found [dict create index $k edge $edge cause $cause changes $changes delay $delay]
    }
    return $found
}

# CLK edges of the shortened cycle: the free run up to the launching
# edge, then a high phase of its own and the capturing edge
proc stage_setup::shortened_edges {launch capture} {
    variable settings
    dict with settings {}
    set edges {}
    for {set k 0} {$k < $launch} {incr k} {
        set rise [expr {$first + $k * $period}]
        lappend edges [list $rise 1] [list [expr {$rise + $period / 2.0}] 0]
    }
    set launch_time [expr {$first + $launch * $period}]
    lappend edges [list $launch_time 1] [list [expr {$launch_time + $high}] 0] [list $capture 1]
    return $edges
}

# Failing end of the search as an offset in ns from D2's crossing, given
# the middle of the CLK fall before the capturing edge. A capturing edge
# may start its ramp only after that fall has ended, and the earliest
# such edge leaves a low phase of one time step, so that ngspice samples
# it. A failing end that would come earlier moves there, and one that
# cannot come before the passing end fails.
proc stage_setup::failing_end {fall d2 passing failing} {
    variable settings
    set ramp [dict get $settings ramp]

    # check the bracket's order
    if {$passing <= $failing} {
        error [format "the passing end %+.1f ps is not after the failing end %+.1f ps" [expr {$passing * 1000}] [expr {$failing * 1000}]]
    }

    # clear the CLK fall
    set earliest [expr {$fall + $ramp + [dict get $settings step] - $d2}]
    if {$failing >= $earliest} {
        return $failing
    }
    if {$earliest >= $passing} {
        error [format "no legal failing end: the CLK fall before the capturing edge ends at %.4f ns, so the earliest capturing edge that clears it lies %+.1f ps from D2's crossing at %.4f ns, not before the passing end at %+.1f ps" \
            [expr {$fall + $ramp / 2.0}] [expr {$earliest * 1000}] $d2 [expr {$passing * 1000}]]
    }
    return $earliest
}

# Run the shortened cycle with the capturing edge at a time in ns and
# judge it by the characteriser's pass rule: FOUT keeps its old rail from
# D2's 50 % crossing until the capturing ramp begins, crosses the middle
# for the last time towards the new rail, ends the high phase within 10 %
# of that rail, and takes at most 10 % longer than at the relaxed edge.
proc stage_setup::capture_run {name capture {relaxed {}}} {
    variable settings
    variable chosen
    dict with settings {}
    set end [expr {$capture + $period / 2.0 - $ramp / 2.0}]
    set wave [simulate $name [shortened_edges [dict get $chosen index] $capture] $end]
    set launch_time [expr {$first + [dict get $chosen index] * $period}]
    set direction [expr {[dict get $chosen d2_new] ? "rise" : "fall"}]
    set d2 [crossing $wave v(xstage.d2) 0.5 $launch_time $end $direction]
    set clock [crossing $wave v(clk) 0.5 [expr {$launch_time + $high}] $end rise]
    if {$clock eq ""} {
        error "$name: CLK does not rise at the capturing edge"
    }
    set keep_until [expr {$capture - $ramp / 2.0}]
    set keep_from $keep_until
    if {$d2 ne "" && $d2 < $keep_until} {
        set keep_from $d2
    }
    set spec [dict create vdd $vdd old [dict get $chosen fout_old] new [dict get $chosen fout_new] \
        reference [expr {$clock * 1e-9}] keep_from [expr {$keep_from * 1e-9}] keep_until [expr {$keep_until * 1e-9}] \
        phase_end [expr {$end * 1e-9}] relaxed $relaxed]
    set verdict [char::judge $wave v(fout) $spec]
    set setup [expr {$d2 eq "" ? "" : $clock - $d2}]
    return [dict merge $verdict [dict create d2 $d2 clock $clock setup $setup wave $wave launch $launch_time]]
}

# D2's slews over its edge after the launch: between the GDI library's
# thresholds, and between those of ep_weave where D2 reaches both
proc stage_setup::d2_slews {wave from to rising gdi weave} {
    variable settings
    set times [char::column $wave time]
    set values [char::column $wave v(xstage.d2)]
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time < $from * 1e-9 || $time > $to * 1e-9} continue
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    set vdd [dict get $settings vdd]
    set result [dict create low $low high $high]
    foreach {name pair} [list gdi $gdi weave $weave] {
        lassign $pair lower upper
        set lower [expr {$lower / 100.0}]
        set upper [expr {$upper / 100.0}]
        if {$low > $lower * $vdd || $high < $upper * $vdd} {
            dict set result $name {}
            continue
        }
        set direction [expr {$rising ? "rise" : "fall"}]
        set at_lower [crossing $wave v(xstage.d2) $lower $from $to $direction]
        set at_upper [crossing $wave v(xstage.d2) $upper $from $to $direction]
        if {$at_lower eq "" || $at_upper eq ""} {
            dict set result $name {}
            continue
        }
        dict set result $name [expr {abs($at_upper - $at_lower)}]
    }
    return $result
}

# Sweep the capturing edge of the chosen cycle against D2's 50 % crossing
proc stage_setup::sweep {args} {
    variable root
    variable defaults
    variable settings
    variable chosen
    variable session
    variable points
    variable count
    variable reference
    set settings [dict merge $defaults $args]
    dict with settings {}
    if {$cycle ni {q1 fout}} {
        error "unknown cycle '$cycle': the cycle is q1 or fout, the signal whose change moves D2"
    }

    # conditions, thresholds and the CLK ramp
    set conditions [char::corner $corner]
    dict set settings vdd [dict get $conditions vdd]
    set lib [stage_sta::liberty_folder $lib $corner]
    set weave_library [liberty [file join $lib ep_weave__$corner.lib]]
    set weave [thresholds $weave_library]
    set gdi [thresholds [liberty [file join $lib ep_weave_gdi__$corner.lib]]]
    dict set settings ramp [expr {$clock_slew * 100.0 / ([lindex $weave 1] - [lindex $weave 0])}]
    dict set settings high [expr {$high_margin * [widest_high $weave_library {ep_tspc_dff ep_tspc_dffe}]}]
    dict with settings {}

    # deck
    set netlist [file join $root build extracted ep_div23_gdi.spice]
    if {![file readable $netlist]} {
        error "cannot read the extracted stage $netlist; run make extract"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set deck [char::slurp [file join $root benches stage_setup.sp] "the deck"]
    set deck [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @SECTION@ [dict get $conditions process] \
        @NETLIST@ $netlist @TEMP@ [dict get $conditions temp] @VDD@ $vdd] $deck]
    set folder [file join $root build stage_setup $corner]
    set session [session_open $folder $deck]
    set start [clock milliseconds]
    report [format "ngspice at %s on %s, run folder %s, high phase of the shortened cycle %.1f ps" $corner $netlist $folder [expr {$high * 1000}]]

    set status [catch {
        # free run at the rated frequency
        set edges {}
        for {set k 0} {$k < $free_edges} {incr k} {
            set rise [expr {$first + $k * $period}]
            lappend edges [list $rise 1] [list [expr {$rise + $period / 2.0}] 0]
        }
        set free_end [expr {$first + ($free_edges - 1) * $period + $period / 2.0 - $ramp / 2.0}]
        set free [simulate free $edges $free_end]
        set classes [edges_of_free_run $free]
        foreach class $classes {
            set changes [dict get $class changes]
            set delay [dict get $class delay]
            report [format "free run, edge %d at %.3f ns: Q1 %s, FOUT %s, D2 %s%s" [dict get $class index] [dict get $class edge] \
                [join [dict get $changes q1] " to "] [join [dict get $changes fout] " to "] [join [dict get $changes d2] " to "] \
                [expr {$delay eq "" ? "" : [format ", %.1f ps after CLK" [expr {$delay * 1000}]]}]]
        }

        # the first cycle of the chosen cause, which must repeat a divider period later
        set pick {}
        foreach class $classes {
            if {[dict get $class cause] eq $cycle} {
                set pick $class
                break
            }
        }
        if {$pick eq ""} {
            error "no edge of the free run moves D2 through $cycle alone"
        }
        set again {}
        foreach class $classes {
            if {[dict get $class index] == [dict get $pick index] + 3} {
                set again $class
            }
        }
        if {$again eq "" || [dict get $again cause] ne $cycle || [dict get $pick delay] eq "" || [dict get $again delay] eq "" \
            || abs([dict get $pick delay] - [dict get $again delay]) > 0.001} {
            error "the cycle at edge [dict get $pick index] does not repeat three edges later, so the stage has not settled"
        }
        lassign [dict get $pick changes fout] fout_old fout_new
        lassign [dict get $pick changes d2] d2_old d2_new
        set chosen [dict create index [dict get $pick index] fout_old $fout_new fout_new [expr {!$d2_new}] d2_new $d2_new]
        report [format "cycle from edge %d: D2 %s through %s, captured at the next edge" [dict get $chosen index] \
            [expr {$d2_new ? "rises" : "falls"}] $cycle]

        # relaxed capture
        set launch_time [expr {$first + [dict get $chosen index] * $period}]
        set guess [expr {$launch_time + [dict get $pick delay] + $relaxed_setup}]
        set loose [capture_run relaxed $guess]
        if {![dict get $loose pass] || [dict get $loose d2] eq ""} {
            error "FOUT fails the pass rule at the relaxed capture: [dict get $loose reason]"
        }
        set d2_time [dict get $loose d2]
        set relaxed_delay [dict get $loose delay]
        report [format "relaxed capture: D2 at %.1f ps after the launching edge (free run %.1f ps), FOUT %.1f ps after CLK" \
            [expr {($d2_time - $launch_time) * 1000}] [expr {[dict get $pick delay] * 1000}] [expr {$relaxed_delay * 1e12}]]
        if {$d2_time < $launch_time + $high + $ramp / 2.0} {
            error [format "D2 moves %.1f ps after the launching edge, before the high phase of %.1f ps has ended" \
                [expr {($d2_time - $launch_time) * 1000}] [expr {$high * 1000}]]
        }

        # choose the search's ends
        lassign $bracket passing_end given_failing
        set fall [expr {$launch_time + $high}]
        set failing [failing_end $fall $d2_time $passing_end $given_failing]
        set note ""
        if {$failing != $given_failing} {
            set note "the earliest capturing edge that clears the CLK fall"
            report [format "failing end moved from %+.1f ps to %+.1f ps from D2: the CLK fall ends at %.4f ns and D2 crosses at %.4f ns" \
                [expr {$given_failing * 1000}] [expr {$failing * 1000}] [expr {$fall + $ramp / 2.0}] $d2_time]
        }

        # bisection of the capturing edge against D2's crossing
        set points {}
        set count 0
        set reference [dict create d2 $d2_time delay $relaxed_delay]
        set passing [bisect $passing_end $failing $note]
        set last [dict get $points $passing]

        # D2's slews in the free run and in the relaxed shortened cycle
        set gdi_free [d2_slews $free $launch_time [expr {$launch_time + $period - $ramp / 2.0}] $d2_new $gdi $weave]
        set gdi_short [d2_slews [dict get $loose wave] $launch_time [expr {$guess - $ramp / 2.0}] $d2_new $gdi $weave]
    } message options]
    char::session_close $session
    if {$status} {
        return -options $options $message
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    report [format "%d runs in %.1f s" [expr {$count + 2}] $seconds]
    return [dict create corner $corner cycle $cycle d2_edge [expr {$d2_new ? "rise" : "fall"}] \
        setup [dict get $last setup] offset $passing delay [dict get $last delay] relaxed_delay $relaxed_delay \
        d2_delay_free [dict get $pick delay] d2_delay_short [expr {$d2_time - $launch_time}] \
        slews_free $gdi_free slews_short $gdi_short gdi $gdi weave $weave runs [expr {$count + 2}] seconds $seconds]
}

# verdict of the capturing edge at an offset in ns from D2's crossing in
# the relaxed run
proc stage_setup::trial {offset} {
    variable points
    variable count
    variable reference
    incr count
    set point [capture_run point$count [expr {[dict get $reference d2] + $offset}] [dict get $reference delay]]
    dict set points $offset [dict remove $point wave]
    set setup [expr {[dict get $point setup] eq "" ? "none" : [format "%.1f ps" [expr {[dict get $point setup] * 1000}]]}]
    if {[dict get $point pass]} {
        set outcome [format "passes, FOUT %.1f ps after CLK" [expr {[dict get $point delay] * 1e12}]]
    } else {
        set outcome "fails: [dict get $point reason]"
    }
    report [format "point %d: CLK %+.1f ps from D2, setup %s, %s" $count [expr {$offset * 1000}] $setup $outcome]
    return [dict get $point pass]
}

# Bisect the offset between a passing and a failing end, both tried
# first, until the bracket is within the resolution; the passing end is
# the result, and a count of halvings that runs out fails. A note names
# a failing end that the search moved.
proc stage_setup::bisect {passing failing {note ""}} {
    variable settings
    set resolution [dict get $settings resolution]
    set steps [dict get $settings steps]
    if {![trial $passing]} {
        error [format "the capturing edge %.1f ps after D2 fails, where the search starts from a pass" [expr {$passing * 1000}]]
    }
    if {[trial $failing]} {
        if {$note ne ""} {
            error [format "no legal failing end: the capturing edge %.1f ps after D2, %s, passes" [expr {$failing * 1000}] $note]
        }
        error [format "the capturing edge %.1f ps after D2 passes, where the search starts from a failure" [expr {$failing * 1000}]]
    }
    set halvings 0
    while {abs($passing - $failing) > $resolution} {
        if {$halvings >= $steps} {
            error "the search did not reach [format %g $resolution] ns in $steps halvings"
        }
        incr halvings
        set middle [expr {0.5 * ($passing + $failing)}]
        if {[trial $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return $passing
}

# lines that describe a sweep
proc stage_setup::describe {result} {
    dict with result {}
    set lines [list [format "setup of DFF2 at %s, D2 %s through %s: %.1f ps (FOUT %.1f ps after CLK, relaxed %.1f ps)" \
        $corner $d2_edge $cycle [expr {$setup * 1000}] [expr {$delay * 1e12}] [expr {$relaxed_delay * 1e12}]]]
    foreach {label slews} [list "free run" $slews_free "shortened cycle" $slews_short] {
        set text [format "D2 %s in the %s: from %.3f V to %.3f V" $d2_edge $label [dict get $slews low] [dict get $slews high]]
        if {[dict get $slews gdi] eq ""} {
            append text ", no [join $gdi -]% slew"
        } else {
            set converted [expr {[dict get $slews gdi] * ([lindex $weave 1] - [lindex $weave 0]) / double([lindex $gdi 1] - [lindex $gdi 0])}]
            append text [format ", %s %% slew %.1f ps, %.1f ps in %s %% thresholds" [join $gdi -] \
                [expr {[dict get $slews gdi] * 1000}] [expr {$converted * 1000}] [join $weave -]]
        }
        if {[dict get $slews weave] eq ""} {
            append text ", never reaches both [join $weave { and }] % of VDD"
        } else {
            append text [format ", %s %% slew %.1f ps" [join $weave -] [expr {[dict get $slews weave] * 1000}]]
        }
        lappend lines $text
    }
    return $lines
}

# command line: -corner, -lib, -cycle
proc stage_setup::main {argv} {
    set options [stage_sta::options $argv {{-corner corner tt|ss|ff|sf|fs} {-lib lib DIR} {-cycle cycle q1|fout}}]
    set result [sweep {*}$options]
    foreach line [describe $result] {
        report $line
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stage_setup::main $argv} message]} {
        puts "FAIL stage_setup: $message"
        exit 1
    }
}
