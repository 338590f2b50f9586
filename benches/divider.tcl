#!/usr/bin/env tclsh
# Divider bench of the 2/3 stage

namespace eval divider {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # rated input range of the stage, lowest and highest frequency in Hz
    variable rated {10e6 200e6}

    # fewest output periods that a ratio counts
    variable least 12

    # clock periods that the ratio deck leaves to settle
    variable settle 6

    # input periods for which MC stays 1 before the switch: the register
    # that drives MC starts at 1 from the operating point, where its D is
    # 1, and the stage settles in the 6 periods of the ratio deck
    variable idle 10

    # name that progress lines start with
    variable bench divider
}

# print a line of progress at once
proc divider::report {text} {
    variable bench
    puts "$bench: $text"
    flush stdout
}

# value of an environment variable that signoff sets
proc divider::setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set: run the bench through signoff, which sets it"
    }
    return $::env($name)
}

# frequency as a word for figure names
proc divider::label {frequency} {
    return [format %gmhz [expr {$frequency / 1e6}]]
}

# fill the placeholders of a deck
proc divider::fill {deck values} {
    variable root
    set path [file join $root benches $deck.sp]
    if {![file readable $path]} {
        error "cannot read the deck $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set filled [string map $map $text]
    if {[regexp {@[A-Z_]+@} $filled placeholder]} {
        error "the deck $path has the placeholder $placeholder, which the bench does not fill"
    }
    return $filled
}

# run one deck in the run folder
proc divider::simulate {deck values} {
    set folder [setting SIGNOFF_DIR]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }

    # write the filled deck
    set path [file join $folder $deck.sp]
    set fd [open $path w]
    puts -nonewline $fd [fill $deck $values]
    close $fd

    # run ngspice, keep its log and relay the runs that it starts
    set log [file join $folder $deck.log]
    set start [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {
        set pipe [open |[list ngspice -b [file tail $path] 2>@1]]
        set fd [open $log w]
        while {[gets $pipe line] >= 0} {
            puts $fd $line
            if {[regexp {^[a-z]+ run at } $line]} {
                report $line
            }
        }
        close $fd
        close $pipe
    } message]
    cd $here
    if {$status} {
        error "ngspice failed on $path: $message (log $log)"
    }

    # refuse a run with errors
    # ngspice goes on after some of these, so its exit status is not enough.
    set fd [open $log]
    set output [read $fd]
    close $fd
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|timestep too small|singular matrix|no such vector|not available|undefined|can't find} $line]} {
            error "ngspice reports '[string trim $line]' (log $log)"
        }
    }
    report [format "%s deck ran in %.1f s" $deck [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# columns of a file that wrdata wrote: time, then one list per vector
proc divider::waveforms {path count} {
    if {![file readable $path]} {
        error "ngspice wrote no waveform file $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 * $count} {
            error "$path: a line has [llength $line] numbers, not [expr {2 * $count}]"
        }
        lappend times [lindex $line 0]
        for {set i 0} {$i < $count} {incr i} {
            lappend column($i) [lindex $line [expr {2 * $i + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "$path holds no waveform"
    }
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        lappend columns $column($i)
    }
    return [list $times $columns]
}

# times at which a waveform rises through half of VDD
# An edge counts only once the waveform has gone from below 30 % of VDD
# to above 70 %, so a runt pulse or ringing adds no edge.
proc divider::rises {times values vdd} {
    return [crossings $times $values $vdd 1]
}

# times at which a waveform falls through half of VDD
proc divider::falls {times values vdd} {
    return [crossings $times $values $vdd -1]
}

# crossings of half of VDD in one direction, with the hysteresis of rises
proc divider::crossings {times values vdd direction} {
    set low [expr {0.3 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set high [expr {0.7 * $vdd}]
    set found {}
    set armed 0
    set crossed {}
    set previous {}
    foreach t $times v $values {
        set level [expr {$direction * ($v - $middle) + $middle}]
        if {$level < $low} {
            set armed 1
            set crossed {}
        } elseif {$armed && $level >= $middle && $crossed eq "" && $previous ne ""} {
            lassign $previous t0 v0
            set crossed [expr {$t0 + ($t - $t0) * ($middle - $v0) / ($v - $v0)}]
        }
        if {$armed && $level > $high} {
            lappend found $crossed
            set armed 0
            set crossed {}
        }
        set previous [list $t $v]
    }
    return $found
}

# number of clock edges in the interval from (exclusive) to until (inclusive)
proc divider::between {clock from until} {
    set count 0
    foreach edge $clock {
        if {$edge > $from && $edge <= $until} {
            incr count
        }
    }
    return $count
}

# edges at or after a time
proc divider::since {edges from} {
    set found {}
    foreach edge $edges {
        if {$edge >= $from} {
            lappend found $edge
        }
    }
    return $found
}

# clock periods of each output period that starts at or after from
# A period still open at the end counts once it has outlasted the
# expected ratio, so an output that stops toggling is not missed.
proc divider::periods {clock output from stop expected} {
    set edges [since $output $from]
    set counts {}
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        lappend counts [between $clock $start $end]
    }
    set open [between $clock [expr {[llength $edges] ? [lindex $edges end] : $from}] $stop]
    if {$open > $expected} {
        lappend counts $open
    }
    return $counts
}

# the count that differs most from the expected one, or the expected one
proc divider::worst {counts expected} {
    set result $expected
    foreach count $counts {
        set distance [expr {abs($count - $expected)}]
        set best [expr {abs($result - $expected)}]
        if {$distance > $best || ($distance == $best && $distance > 0 && $count > $result)} {
            set result $count
        }
    }
    return $result
}

# mean delay from the last rising clock edge to each output edge, in ns
proc divider::delay {clock output} {
    set delays {}
    foreach edge $output {
        set last {}
        foreach tick $clock {
            if {$tick >= $edge} break
            set last $tick
        }
        if {$last ne ""} {
            lappend delays [expr {$edge - $last}]
        }
    }
    if {![llength $delays]} {
        return {}
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays] * 1e9}]
}

# worst count of one output over the periods that start at or after from
#
# Returns the count, every period's count and the mean delay from CLK to
# the output in ns, which is empty when no output edge can be timed.
proc divider::count {times clock output vdd from expected what} {
    variable least
    set clock [rises $times $clock $vdd]
    set edges [rises $times $output $vdd]
    set counts [periods $clock $edges $from [lindex $times end] $expected]
    set ratio [worst $counts $expected]
    if {$ratio == $expected && [llength $counts] < $least} {
        error "only [llength $counts] output periods $what, fewer than $least"
    }
    return [list $ratio $counts [delay $clock [since $edges $from]]]
}

# ratio figures at each rated frequency
proc divider::ratios {vdd} {
    variable rated
    variable settle
    set folder [setting SIGNOFF_DIR]
    set overall {div3 3 div2 2}
    foreach frequency $rated {
        lassign [waveforms [file join $folder ratio_$frequency.txt] 3] times columns
        lassign $columns clock three two
        set from [expr {$settle / $frequency}]
        foreach mode {div3 div2} expected {3 2} output [list $three $two] {
            lassign [count $times $clock $output $vdd $from $expected "at [label $frequency] with $mode"] ratio counts mean
            puts "ratio_${mode}_[label $frequency] = $ratio"
            dict set overall $mode [worst [list [dict get $overall $mode] $ratio] $expected]
            if {$mean ne ""} {
                puts [format "delay_${mode}_[label $frequency]_ns = %.6g" $mean]
            } else {
                report "no FOUT edge to time at [label $frequency] with $mode"
            }
            report "$mode at [label $frequency] counts [join $counts { }]"
        }
    }
    puts "ratio_div3 = [dict get $overall div3]"
    puts "ratio_div2 = [dict get $overall div2]"
}

# mode-change figures at each rated frequency and phase
# The period in which MC falls must last 2 clock periods, because the
# mode in force when it began still holds; a third clock there is the
# first flip-flop losing Q to E. It joins the figure as 3 plus its error,
# so that a clock gained or lost at the switch shows as well.
proc divider::switches {vdd} {
    variable rated
    variable least
    variable idle
    set folder [setting SIGNOFF_DIR]
    set figure 3
    set longest 2
    foreach frequency $rated {
        set hold [expr {$idle / $frequency}]
        for {set phase 0} {$phase < 4} {incr phase} {
            set case [label $frequency]_phase$phase
            lassign [waveforms [file join $folder switch_${frequency}_$phase.txt] 3] times columns
            lassign $columns clock output mode
            set clock [rises $times $clock $vdd]
            set edges [rises $times $output $vdd]
            set stop [lindex $times end]

            # find the fall of MC
            set fall [falls $times $mode $vdd]
            if {[llength $fall] != 1 || [lindex $fall 0] < $hold} {
                error "MC of $case falls [llength $fall] times, not once after [format %g [expr {$hold * 1e9}]] ns, while FOUT rises [llength $edges] times"
            }
            set fall [lindex $fall 0]

            # check that MC stays high until then
            # Once MC has left 70 % of VDD on its fall, it must not return.
            set falling 0
            foreach t $times v $mode {
                if {$t < $hold / 2 || $t >= $fall} continue
                if {$v < 0.7 * $vdd} {
                    set falling 1
                } elseif {$falling} {
                    error "MC of $case dips below 70 % of VDD before it falls"
                }
            }

            # count the period of the switch
            set before {}
            foreach edge $edges {
                if {$edge < $fall} {
                    set before $edge
                }
            }
            if {$before eq ""} {
                error "FOUT of $case has no rising edge before MC falls"
            }
            set next $stop
            foreach edge $edges {
                if {$edge > $before} {
                    set next $edge
                    break
                }
            }
            set period [between $clock $before $next]

            # count the periods after it
            set counts [periods $clock $edges $next $stop 3]
            set folded [worst [list {*}$counts [expr {3 + $period - 2}]] 3]
            if {$folded == 3 && [llength $counts] < $least} {
                error "only [llength $counts] output periods of $case after the switch, fewer than $least"
            }
            puts "period_at_switch_$case = $period"
            puts "ratio_after_switch_$case = $folded"
            report [format "%s, MC falls at %.4f us, %d clock periods then %s" $case [expr {$fall * 1e6}] $period [join $counts { }]]
            set figure [worst [list $figure $folded] 3]
            set longest [worst [list $longest $period] 2]
        }
    }
    puts "period_at_switch = $longest"
    puts "ratio_after_switch = $figure"
}

# run the ratio deck, and the switch deck at the corners alone
proc divider::main {} {
    variable rated
    variable settle
    variable idle
    set corner [setting SIGNOFF_CORNER]
    set seed [setting SIGNOFF_SEED]
    set vdd [setting SIGNOFF_VDD]
    set values [list HEADER [setting SIGNOFF_HEADER] NETLIST [setting SIGNOFF_NETLIST] \
        FREQUENCIES $rated SETTLE $settle IDLE $idle]
    set where [expr {$seed eq "" ? $corner : "$corner sample $seed"}]

    report "ratio deck at $where"
    simulate divider_ratio $values
    ratios $vdd

    # The mode change takes most of a corner's run time and no row samples
    # it, so mismatch samples leave it out.
    if {$seed ne ""} {
        report "no mode change in a mismatch sample"
        return
    }
    report "switch deck at $where"
    simulate divider_switch $values
    switches $vdd
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch divider::main message]} {
        puts stderr "divider: $message"
        exit 1
    }
}
