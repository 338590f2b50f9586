# sequential cells: runs, constraints and results

namespace eval char {
    # Longest time step. A 20 ps step puts a 20 to 80 % transition 5 %
    # high and a pushed-out delay 4 ps short.
    variable step 5p

    # first storing CLK edge, in ns
    variable first_edge 1.0
}

# value of the stored state after a storing edge with these inputs
proc char::next_value {settings inputs} {
    if {[dict get $settings kind] eq "latch"} {
        return [evaluate [dict get $settings data_in] $inputs]
    }
    return [evaluate [dict get $settings next_state] $inputs]
}

# level of an output for a stored value
proc char::output_level {settings output stored} {
    switch -- [dict get $settings functions $output] {
        IQ {return $stored}
        IQN {return [expr {!$stored}]}
    }
    error "output $output of [dict get $settings name] is neither IQ nor IQN"
}

# data inputs of a sequential cell: every input but the clock
proc char::data_inputs {cell} {
    set settings [char::cell $cell]
    set clock [dict get $settings clock]
    set inputs [dict get [pins $cell] inputs]
    if {$clock ni $inputs} {
        error "$cell has no clock input $clock"
    }
    return [lsearch -all -inline -not -exact $inputs $clock]
}

# points of a source: an initial level and edges {t50 ramp level}, in ns
# and shares of VDD; edges must not overlap
proc char::source_points {initial edges} {
    set points [list [list 0 $initial]]
    set level $initial
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge middle ramp target
        set begin [expr {$middle - $ramp / 2.0}]
        if {$begin < $last} {
            error "edges of a source overlap at [format %.4g $middle] ns"
        }
        if {$target != $level} {
            lappend points [list $begin $level] [list [expr {$middle + $ramp / 2.0}] $target]
            set level $target
            set last [expr {$middle + $ramp / 2.0}]
        }
    }
    return $points
}

# points of a clock pulse from a level to the other and back, between
# the 50 % points; a pulse shorter than its ramp is a triangle that
# stops short of the other rail, and none at all from minus the ramp on
proc char::pulse_points {points base middle width ramp} {
    set other [expr {1 - $base}]
    set begin [expr {$middle - $ramp / 2.0}]
    if {$begin < [lindex $points end 0]} {
        error "a clock pulse overlaps the edge before it"
    }
    if {$width >= $ramp} {
        lappend points [list $begin $base] [list [expr {$middle + $ramp / 2.0}] $other] \
            [list [expr {$middle + $width - $ramp / 2.0}] $other] [list [expr {$middle + $width + $ramp / 2.0}] $base]
    } elseif {$width > -$ramp} {
        set depth [expr {0.5 + $width / (2.0 * $ramp)}]
        lappend points [list $begin $base] \
            [list [expr {$middle + $width / 2.0}] [expr {$base + ($other - $base) * $depth}]] \
            [list [expr {$middle + $width + $ramp / 2.0}] $base]
    }
    return $points
}

# a run of a sequential cell: sources, loads, the span of time and how
# the run is judged
proc char::seq_run {cell kind args} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set phase [dict get $library phase]
    set fast [ramp [lindex [dict get $library slews] 0] [dict get $library slew]]
    variable first_edge
    set t1 $first_edge
    set t [expr {$t1 + 2 * $phase}]
    set clock [dict get $settings clock]
    set options [dict merge {slew 0 data_slew 0 load 0 output {} from {} to {} value 0 pin {} after {}} $args]
    dict with options {}
    set ramp [ramp $slew [dict get $library slew]]
    set data_ramp [ramp $data_slew [dict get $library slew]]
    set run [dict create cell $cell kind $kind options $options]
    set sources {}

    # The old value of a flip-flop must hold until its capturing edge
    # begins. A slow edge at a fast corner lets the output start moving
    # before the edge's middle, which is a response to the edge and no fault.
    if {[dict get $settings kind] eq "ff"} {
        set stored [next_value $settings $from]
        set captured [next_value $settings $to]

        switch -- $kind {
            arc - setup - hold - hold_falling {
                set falling_ramp [expr {$kind eq "hold_falling" ? $ramp : $fast}]
                set clock_points [source_points 0 [list [list $t1 $fast 1] [list [expr {$t1 + $phase}] $falling_ramp 0] [list $t $ramp 1]]]
                set end [expr {$t + $phase - $ramp / 2.0}]
                set keep [expr {$t - $ramp / 2.0}]
                set reference $t
                foreach name [data_inputs $cell] {
                    set edges {}
                    set initial [dict get $from $name]
                    if {$name eq $pin && $kind eq "setup"} {
                        lappend edges [list [expr {$t - $value}] $data_ramp [dict get $to $name]]
                    } elseif {$name eq $pin && $kind eq "hold"} {
                        lappend edges [list [expr {$t - 0.75 * $phase}] $fast [dict get $to $name]]
                        lappend edges [list [expr {$t + $value}] $data_ramp [dict get $after $name]]
                    } elseif {$name eq $pin && $kind eq "hold_falling"} {
                        lappend edges [list [expr {$t1 + $phase + $value}] $data_ramp [dict get $to $name]]
                    } else {
                        lappend edges [list [expr {$t - 0.5 * $phase}] $fast [dict get $to $name]]
                    }
                    dict set sources $name [source_points $initial $edges]
                }
            }
            pulse_high {
                set clock_points [source_points 0 [list [list $t1 $fast 1] [list [expr {$t1 + $phase}] $fast 0]]]
                set clock_points [pulse_points $clock_points 0 $t $value $ramp]
                set end [expr {$t + max($value, 0) + $phase}]
                set keep [expr {$t - $ramp / 2.0}]
                set reference $t
                foreach name [data_inputs $cell] {
                    dict set sources $name [source_points [dict get $from $name] [list [list [expr {$t - 0.5 * $phase}] $fast [dict get $to $name]]]]
                }
            }
            pulse_low {
                set clock_points [source_points 0 [list [list $t1 $fast 1]]]
                set clock_points [pulse_points $clock_points 1 [expr {$t - $value}] $value $ramp]
                set end [expr {$t + $phase - $ramp / 2.0}]
                set keep [expr {$t - $ramp / 2.0}]
                set reference $t
                foreach name [data_inputs $cell] {
                    dict set sources $name [source_points [dict get $from $name] [list [list [expr {$t1 + 0.5 * $phase}] $fast [dict get $to $name]]]]
                }
            }
            clock {
                # a full CLK cycle that stores the value already held
                set clock_points [source_points 0 [list [list $t1 $fast 1] [list [expr {$t1 + $phase}] $fast 0] \
                    [list $t $ramp 1] [list [expr {$t + $phase}] $ramp 0]]]
            }
            leak {
                # store, then hold CLK at its level with the inputs of the state
                set level [dict get $options clock_level]
                set stored [dict get $options stored]
                if {$level} {
                    set clock_points [source_points 0 [list [list $t1 $fast 1]]]
                    set change [expr {$t1 - 0.5 * $phase}]
                    if {$change < $fast} {set change [expr {$t1 / 2.0}]}
                } else {
                    set clock_points [source_points 0 [list [list $t1 $fast 1] [list [expr {$t1 + $phase}] $fast 0]]]
                    set change [expr {$t1 + 1.5 * $phase}]
                }
            }
            default {
                error "unknown run kind $kind for a flip-flop"
            }
        }
    } else {
        # a latch that passes while CLK is low and holds while it is high
        set stored [next_value $settings $from]
        set captured [next_value $settings $to]
        switch -- $kind {
            arc {
                if {$pin eq $clock} {
                    # opening edge: close on the old data, move it, open
                    set clock_points [source_points 0 [list [list $t1 $fast 1] [list [expr {$t1 + $phase}] $ramp 0]]]
                    set reference [expr {$t1 + $phase}]
                    set end [expr {$reference + $phase}]
                    foreach name [data_inputs $cell] {
                        dict set sources $name [source_points [dict get $from $name] [list [list [expr {$t1 + 0.5 * $phase}] $fast [dict get $to $name]]]]
                    }
                } else {
                    set clock_points [list {0 0}]
                    set reference $t
                    set end [expr {$t + $phase}]
                    foreach name [data_inputs $cell] {
                        set edge_ramp [expr {$name eq $pin ? $ramp : $fast}]
                        dict set sources $name [source_points [dict get $from $name] [list [list $t $edge_ramp [dict get $to $name]]]]
                    }
                }
                set keep $reference
            }
            setup - hold {
                set clock_points [source_points 0 [list [list $t $ramp 1]]]
                set end [expr {$t + $phase}]
                foreach name [data_inputs $cell] {
                    if {$name eq $pin && $kind eq "setup"} {
                        set reference [expr {$t - $value}]
                        set edges [list [list $reference $data_ramp [dict get $to $name]]]
                    } elseif {$name eq $pin} {
                        set reference [expr {$t - 0.75 * $phase}]
                        set edges [list [list $reference $fast [dict get $to $name]] [list [expr {$t + $value}] $data_ramp [dict get $after $name]]]
                    } else {
                        set edges {}
                    }
                    dict set sources $name [source_points [dict get $from $name] $edges]
                }
                set keep $reference
            }
            pulse_low {
                set clock_points [source_points 0 [list [list $t1 $fast 1]]]
                set clock_points [pulse_points $clock_points 1 [expr {$t - $value}] $value $ramp]
                set end [expr {$t + $phase - $ramp / 2.0}]
                set reference [expr {$t - $value}]
                set keep $reference
                foreach name [data_inputs $cell] {
                    dict set sources $name [source_points [dict get $from $name] [list [list [expr {$t1 + 0.5 * $phase}] $fast [dict get $to $name]]]]
                }
            }
            clock {
                # close and open with the data held
                set clock_points [source_points 0 [list [list $t $ramp 1] [list [expr {$t + $phase}] $ramp 0]]]
            }
            leak {
                set level [dict get $options clock_level]
                set stored [dict get $options stored]
                if {$level} {
                    set clock_points [source_points 0 [list [list $t1 $fast 1]]]
                    set change [expr {$t1 + 0.5 * $phase}]
                } else {
                    set clock_points [list {0 0}]
                    set change $t1
                }
            }
            default {
                error "unknown run kind $kind for a latch"
            }
        }
    }

    # data of a clock run stay as they are; those of a leakage run move
    # to the state's inputs once
    switch -- $kind {
        clock {
            foreach name [data_inputs $cell] {
                dict set sources $name [source_points [dict get $to $name] {}]
            }
            set end [expr {$t + 1.5 * $phase}]
            set keep $end
            set reference $t
        }
        leak {
            foreach name [data_inputs $cell] {
                dict set sources $name [source_points [dict get $from $name] [list [list $change $fast [dict get $to $name]]]]
            }
            set end [expr {$t1 + 3 * $phase}]
            set keep $t1
            set reference $t1
            set captured $stored
        }
    }
    dict set sources $clock $clock_points
    dict set run sources $sources
    dict set run end $end
    dict set run keep $keep
    dict set run reference $reference
    dict set run stored $stored
    dict set run captured $captured
    dict set run first $t1
    dict set run phase $phase

    # loads: the arc's output takes the point's load, every other the least
    set least [lindex [lindex [grid $cell] 1] 0]
    set loads {}
    foreach name [dict get [pins $cell] outputs] {
        dict set loads $name [expr {$name eq $output && $load > 0 ? $load : $least}]
    }
    dict set run loads $loads
    return $run
}

# the circuit of a cell at one corner, with sources that each run alters
proc char::seq_circuit {cell corner} {
    variable root
    set conditions [char::corner $corner]
    set pins [pins $cell]
    set models [models]
    set lines [list "* $cell sequential characterisation at $corner"]
    lappend lines ".lib \"$models\" [dict get $conditions process]"
    lappend lines ".include \"[file join $root build extracted $cell.spice]\""
    lappend lines ".temp [dict get $conditions temp]"
    lappend lines ".option klu method=gear reltol=1e-4"
    lappend lines "v[dict get $pins power] [dict get $pins power] 0 [dict get $conditions vdd]"
    lappend lines "v[dict get $pins ground] [dict get $pins ground] 0 0"
    foreach pin [dict get $pins inputs] {
        lappend lines "v$pin $pin 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $pins outputs] {
        lappend lines "cl_$pin $pin 0 1f"
    }
    lappend lines "xdut [dict get $pins ports] $cell" .end
    return "[join $lines \n]\n"
}

# ngspice commands of one run, which writes its waveform to NAME.txt;
# arcs and leakage keep every figure, other runs the watched output alone
proc char::seq_commands {cell corner run name} {
    variable step
    set vdd [dict get [char::corner $corner] vdd]
    set pins [pins $cell]
    set power [dict get $pins power]
    set inputs [dict get $pins inputs]
    set lines {}
    dict for {pin points} [dict get $run sources] {
        set values {}
        foreach point $points {
            lassign $point time share
            lappend values [format %.6e [expr {$time * 1e-9}]] [spice [expr {$share * $vdd}]]
        }
        lappend values 1 [lindex $values end]
        lappend lines "alter @v$pin\[pwl\] = \[ [join $values { }] \]"
    }
    dict for {pin load} [dict get $run loads] {
        lappend lines "alter cl_$pin = [format %.6e [expr {$load * 1e-12}]]"
    }
    lappend lines "tran 5p [spice [dict get $run end]]n 0 $step"
    if {[dict get $run kind] in {arc leak clock}} {
        set every [join [concat [list "v($power)*i(v$power)"] [lmap pin $inputs {string cat "v($pin)*i(v$pin)"}]] " + "]
        lappend lines "let supply = -(v($power)*i(v$power))" "let every = -($every)"
        set vectors [concat [lmap pin $inputs {string cat v($pin)}] [lmap pin [dict get $pins outputs] {string cat v($pin)}] \
            [lmap pin $inputs {string cat i(v$pin)}] {supply every}]
    } else {
        set vectors [list v([dict get $run watch])]
    }
    lappend lines "wrdata $name.txt [join $vectors { }]"
    if {[dict get $run kind] eq "leak"} {
        lappend lines "wrnodev $name.nodes"
    }
    lappend lines "destroy all"
    return $lines
}

# One ngspice process a cell and corner, driven through a pipe, so
# that the models load once for every run and bisection step.
proc char::session_open {cell corner folder} {
    variable program
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    spill [file join $folder .spiceinit] "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    spill [file join $folder session.sp] [seq_circuit $cell $corner]
    set here [pwd]
    cd $folder
    set status [catch {open "|$program -p session.sp 2>@1" r+} channel]
    cd $here
    if {$status} {
        error "cannot start $program for $cell at $corner: $channel"
    }
    fconfigure $channel -buffering line
    set log [open [file join $folder session.log] w]
    return [dict create channel $channel log $log folder $folder count 0 cell $cell corner $corner]
}

# send commands and wait for ngspice to finish them
proc char::session_send {sessionVar lines} {
    upvar 1 $sessionVar session
    dict incr session count
    set marker "char_done_[dict get $session count]"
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
    }
    error "ngspice stopped while simulating [dict get $session cell] at [dict get $session corner] (log [file join [dict get $session folder] session.log])"
}

# end a session
proc char::session_close {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel quit
        while {[gets $channel line] >= 0} {
            puts [dict get $session log] $line
        }
    }
    catch {close $channel}
    close [dict get $session log]
}

# run a list of sequential runs in a session and return their waveforms
proc char::seq_simulate {sessionVar runs name} {
    upvar 1 $sessionVar session
    if {![llength $runs]} {
        return {}
    }
    set folder [dict get $session folder]
    foreach old [glob -nocomplain -directory $folder "${name}_*.txt"] {
        file delete $old
    }
    set lines {}
    set number 0
    foreach run $runs {
        lappend lines {*}[seq_commands [dict get $session cell] [dict get $session corner] $run ${name}_$number]
        incr number
    }
    session_send session $lines
    set waves {}
    set number 0
    foreach run $runs {
        set path [file join $folder "${name}_$number.txt"]
        if {![file exists $path]} {
            error "ngspice wrote no waveform for run $number of $name ([dict get $session cell] at [dict get $session corner]); see [file join $folder session.log]"
        }
        lappend waves [read_wave $path]
        incr number
    }
    return $waves
}

# integral of a column over a span of time, by trapezoids
proc char::integral {wave name from to} {
    set total 0.0
    set previous_time {}
    foreach time [column $wave time] value [column $wave $name] {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set a [expr {max($previous_time, $from)}]
            set b [expr {min($time, $to)}]
            set va [expr {$previous + ($value - $previous) * ($a - $previous_time) / ($time - $previous_time)}]
            set vb [expr {$previous + ($value - $previous) * ($b - $previous_time) / ($time - $previous_time)}]
            set total [expr {$total + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_time $time
        set previous $value
    }
    return $total
}

# the run's pass rule from its stored and captured values
proc char::run_spec {cell run vdd {relaxed {}}} {
    set settings [char::cell $cell]
    set output [dict get $run watch]
    return [dict create vdd $vdd \
        old [output_level $settings $output [dict get $run stored]] \
        new [output_level $settings $output [dict get $run captured]] \
        reference [expr {[dict get $run reference] * 1e-9}] \
        keep_from [expr {([dict get $run first] + 0.5 * [dict get $run phase]) * 1e-9}] \
        keep_until [expr {[dict get $run keep] * 1e-9}] \
        phase_end [expr {[dict get $run end] * 1e-9}] relaxed $relaxed]
}

# assignments of the data inputs that make a pin matter, with the pin left out
proc char::sensitising {cell pin} {
    set settings [char::cell $cell]
    set others [lsearch -all -inline -not -exact [data_inputs $cell] $pin]
    set found {}
    foreach side [assignments $others] {
        if {[next_value $settings [dict merge $side [list $pin 0]]] != [next_value $settings [dict merge $side [list $pin 1]]]} {
            lappend found $side
        }
    }
    if {![llength $found]} {
        error "$pin of $cell changes no stored value"
    }
    return $found
}

# timing arcs of a sequential cell: runs with their table place
proc char::seq_arcs {cell} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set clock [dict get $settings clock]
    lassign [grid $cell] slews loads
    set data [data_inputs $cell]
    set runs {}
    foreach output [dict get [pins $cell] outputs] {
        # clock arcs: every input state that moves the output each way
        foreach out_edge {rise fall} {
            set level [expr {$out_edge eq "rise"}]
            foreach to [assignments $data] {
                if {[output_level $settings $output [next_value $settings $to]] != $level} continue
                set from {}
                foreach candidate [assignments $data] {
                    if {[output_level $settings $output [next_value $settings $candidate]] != $level} {
                        set from $candidate
                        break
                    }
                }
                if {$from eq ""} {
                    error "$output of $cell cannot [expr {$level ? {rise} : {fall}}]"
                }
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        set run [seq_run $cell arc pin $clock output $output slew [lindex $slews $i] \
                            load [lindex $loads $j] from $from to $to]
                        dict set run place [dict create pin $clock output $output out_edge $out_edge \
                            side [condition $to] i $i j $j load [lindex $loads $j]]
                        dict set run watch $output
                        lappend runs $run
                    }
                }
            }
        }

        # data arcs of a latch while it passes
        if {[dict get $settings kind] eq "latch"} {
            foreach pin $data {
                foreach side [sensitising $cell $pin] {
                    foreach edge {rise fall} {
                        set from [dict merge $side [list $pin [expr {$edge eq "fall"}]]]
                        set to [dict merge $side [list $pin [expr {$edge eq "rise"}]]]
                        set level [output_level $settings $output [next_value $settings $to]]
                        set out_edge [expr {$level ? "rise" : "fall"}]
                        for {set i 0} {$i < [llength $slews]} {incr i} {
                            for {set j 0} {$j < [llength $loads]} {incr j} {
                                set run [seq_run $cell arc pin $pin output $output slew [lindex $slews $i] \
                                    load [lindex $loads $j] from $from to $to]
                                dict set run place [dict create pin $pin output $output out_edge $out_edge \
                                    side [condition $side] i $i j $j load [lindex $loads $j]]
                                dict set run watch $output
                                lappend runs $run
                            }
                        }
                    }
                }
            }
        }
    }
    return $runs
}

# leakage runs: every reachable state with CLK at either level
proc char::seq_leaks {cell} {
    set settings [char::cell $cell]
    set data [data_inputs $cell]
    set runs {}
    foreach level {0 1} {
        foreach inputs [assignments $data] {
            foreach stored {0 1} {
                # a flip-flop with CLK high holds what these inputs stored;
                # a latch with CLK low passes them
                set passes [expr {([dict get $settings kind] eq "ff" && $level) || ([dict get $settings kind] eq "latch" && !$level)}]
                if {$passes && $stored != [next_value $settings $inputs]} continue
                set from {}
                foreach candidate [assignments $data] {
                    if {[next_value $settings $candidate] == $stored} {
                        set from $candidate
                        break
                    }
                }
                set run [seq_run $cell leak from $from to $inputs clock_level $level stored $stored]
                set state [dict merge $inputs [list [dict get $settings clock] $level]]
                set output [lindex [dict get [pins $cell] outputs] 0]
                dict set state $output [output_level $settings $output $stored]
                dict set run place [dict create state [condition $state]]
                dict set run watch $output
                lappend runs $run
            }
        }
    }
    return $runs
}

# clock runs: CLK rises and falls at every slew in every input state,
# storing the value that the cell already holds
proc char::seq_clocks {cell} {
    set settings [char::cell $cell]
    lassign [grid $cell] slews
    set output [lindex [dict get [pins $cell] outputs] 0]
    set runs {}
    foreach inputs [assignments [data_inputs $cell]] {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set run [seq_run $cell clock slew [lindex $slews $i] from $inputs to $inputs]
            dict set run place [dict create state [condition $inputs] i $i]
            dict set run watch $output
            lappend runs $run
        }
    }
    return $runs
}

# Energy of each CLK edge of a clock run, J, before leakage. The output
# must not cross the middle and must end within 10 % of its rail; a
# glitch short of the middle at the edge belongs to the run.
proc char::clock_energies {cell corner run wave vdd library} {
    set output [dict get $run watch]
    set rail [expr {[output_level [char::cell $cell] $output [dict get $run stored]] * $vdd}]
    set phase [dict get $run phase]
    set from [expr {([dict get $run first] + 0.5 * $phase) * 1e-9}]
    set end [expr {[dict get $run end] * 1e-9}]
    if {[llength [crossings $wave $output [expr {0.5 * $vdd}] $from]]} {
        error "$cell at $corner, CLK with [dict get $run place state] held: $output crossed the middle"
    }
    set final [value_at $wave $output $end]
    if {abs($final - $rail) > 0.1 * $vdd} {
        error "$cell at $corner, CLK with [dict get $run place state] held: $output ends at [format %.3f $final] V"
    }
    set ramp [expr {[ramp [dict get $run options slew] [dict get $library slew]] * 1e-9}]
    set rise [expr {[dict get $run reference] * 1e-9 - $ramp / 2.0 - 1e-11}]
    set fall [expr {$rise + $phase * 1e-9}]
    return [dict create rise [integral $wave supply $rise $fall] rise_span [expr {$fall - $rise}] \
        fall [integral $wave supply $fall $end] fall_span [expr {$end - $fall}]]
}

# constraint and pulse-width problems, each a bracket to bisect
proc char::seq_problems {cell} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set phase [dict get $library phase]
    set clock [dict get $settings clock]
    set slews [dict get $library constraint_slews]
    set output [lindex [dict get [pins $cell] outputs] 0]
    set window [expr {[dict exists $settings window] ? [dict get $settings window] : ""}]
    set problems {}

    foreach pin [data_inputs $cell] {
        foreach side [sensitising $cell $pin] {
            foreach edge {rise fall} {
                set new [expr {$edge eq "rise"}]
                set base [dict create pin $pin side [condition $side] edge $edge watch $output]

                # setup: the pin moves to its new level before the edge
                set checks [list [list setup_rising setup [dict merge $side [list $pin [expr {!$new}]]] [dict merge $side [list $pin $new]] {} [expr {0.5 * $phase}] -1.0]]

                # hold: the captured level leaves after the edge
                if {!($pin eq $window && $edge eq "rise")} {
                    lappend checks [list hold_rising hold [dict merge $side [list $pin $new]] [dict merge $side [list $pin [expr {!$new}]]] [dict merge $side [list $pin $new]] [expr {0.5 * $phase}] -1.5]
                }

                # window: the pin may rise only once CLK has fallen
                if {$pin eq $window && $edge eq "rise"} {
                    lappend checks [list hold_falling hold_falling [dict merge $side [list $pin 0]] [dict merge $side [list $pin 1]] {} [expr {0.5 * $phase}] [expr {-0.5 * $phase}]]
                }
                foreach check $checks {
                    lassign $check type kind from to after passing failing
                    for {set i 0} {$i < [llength $slews]} {incr i} {
                        for {set j 0} {$j < [llength $slews]} {incr j} {
                            lappend problems [dict merge $base [dict create type $type kind $kind \
                                from $from to $to after $after i $i j $j \
                                slew [lindex $slews $i] data_slew [lindex $slews $j] \
                                passing $passing failing $failing]]
                        }
                    }
                }
            }
        }
    }

    # pulse widths: CLK high and low for a flip-flop, low for a latch
    set pulses [expr {[dict get $settings kind] eq "ff" ? {pulse_high pulse_low} : {pulse_low}}]
    set pin [lindex [data_inputs $cell] 0]
    set side [lindex [sensitising $cell $pin] 0]
    foreach type $pulses {
        foreach new {1 0} {
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set ramp [ramp [lindex $slews $i] [dict get $library slew]]
                lappend problems [dict create type $type kind $type pin $clock side [condition $side] \
                    edge [expr {$new ? "rise" : "fall"}] watch $output \
                    from [dict merge $side [list $pin [expr {!$new}]]] to [dict merge $side [list $pin $new]] after {} \
                    i $i j 0 slew [lindex $slews $i] data_slew [lindex $slews 0] \
                    passing $phase failing [expr {-$ramp}]]
            }
        }
    }
    return $problems
}

# the run of one problem at one value
proc char::problem_run {cell problem value} {
    set run [seq_run $cell [dict get $problem kind] pin [dict get $problem pin] \
        slew [dict get $problem slew] data_slew [dict get $problem data_slew] \
        from [dict get $problem from] to [dict get $problem to] after [dict get $problem after] value $value]
    dict set run watch [dict get $problem watch]
    return $run
}

# delay, transition and drawn energy of one arc run
proc char::arc_figures {cell corner run wave vdd library} {
    set output [dict get $run watch]
    set verdict [judge $wave $output [run_spec $cell $run $vdd]]
    if {![dict get $verdict pass]} {
        error "$cell at $corner, arc [dict get $run place pin] to $output ([dict get $run place side]) at slew [dict get $run options slew] ns and load [format %g [expr {[dict get $run options load] * 1000}]] fF: [dict get $verdict reason]"
    }
    set reference [expr {[dict get $run reference] * 1e-9}]
    lassign [dict get $library slew] low high
    set new [output_level [char::cell $cell] $output [dict get $run captured]]
    set edge [expr {$new ? "rise" : "fall"}]
    set first [expr {($new ? $low : $high) / 100.0 * $vdd}]
    set second [expr {($new ? $high : $low) / 100.0 * $vdd}]
    set times {}
    foreach level [list $first $second] {
        set found [crossings $wave $output $level $reference]
        if {![llength $found] || [lindex $found end 1] ne $edge} {
            error "$cell at $corner, arc [dict get $run place pin] to $output: no $edge through [format %.3g $level] V"
        }
        lappend times [lindex $found end 0]
    }
    set ramp [expr {[ramp [dict get $run options slew] [dict get $library slew]] * 1e-9}]
    set from [expr {$reference - $ramp / 2.0 - 1e-11}]
    set drawn [integral $wave supply $from [expr {[dict get $run end] * 1e-9}]]
    return [dict create delay [dict get $verdict delay] slew [expr {[lindex $times 1] - [lindex $times 0]}] \
        drawn $drawn span [expr {[dict get $run end] * 1e-9 - $from}] edge $edge]
}

# charge over swing of every input edge of a run, F, as {pin value}
proc char::edge_charges {run wave vdd} {
    set begins {}
    dict for {pin points} [dict get $run sources] {
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            if {[lindex $a 1] != [lindex $b 1]} {lappend begins [lindex $a 0]}
        }
    }
    set begins [lsort -real -unique $begins]
    set found {}
    dict for {pin points} [dict get $run sources] {
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            if {[lindex $a 1] == [lindex $b 1] || abs([lindex $b 1] - [lindex $a 1]) < 1} continue
            set begin [lindex $a 0]
            set stop [expr {[lindex $b 0] + 1.5}]
            foreach other $begins {
                if {$other > [lindex $b 0] && $other < $stop} {set stop $other}
            }
            set stop [expr {min($stop, [dict get $run end])}]
            set charge [integral $wave i(v[string tolower $pin]) [expr {($begin - 0.01) * 1e-9}] [expr {$stop * 1e-9}]]
            lappend found $pin [expr {abs($charge) / $vdd}] [expr {[lindex $b 1] > [lindex $a 1] ? "rise" : "fall"}]
        }
    }
    return $found
}

# evaluate runs of problems at values; the first run of each problem at
# its passing end sets the relaxed delay
proc char::seq_evaluate {cell corner trials} {
    variable problems
    variable relaxed
    variable step_count
    variable session
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set runs [lmap trial $trials {
        lassign $trial index value
        problem_run $cell [lindex $problems $index] $value
    }]
    set waves [seq_simulate session $runs "step$step_count"]
    incr step_count

    # relaxed delays first
    foreach trial $trials run $runs wave $waves {
        lassign $trial index value
        set problem [lindex $problems $index]
        if {$value == [dict get $problem passing] && ![dict exists $relaxed $index]} {
            set verdict [judge $wave [dict get $run watch] [run_spec $cell $run $vdd]]
            if {![dict get $verdict pass]} {
                error "$cell at $corner, [describe_problem $problem]: the relaxed run fails ([dict get $verdict reason])"
            }
            dict set relaxed $index [dict get $verdict delay]
        }
    }
    set verdicts {}
    foreach trial $trials run $runs wave $waves {
        lassign $trial index value
        set verdict [judge $wave [dict get $run watch] [run_spec $cell $run $vdd [dict get $relaxed $index]]]
        lappend verdicts [dict get $verdict pass]
    }
    return $verdicts
}

# words for a problem
proc char::describe_problem {problem} {
    return "[dict get $problem type] of [dict get $problem pin] [dict get $problem edge] ([dict get $problem side]) at slews [dict get $problem slew] and [dict get $problem data_slew] ns"
}

# characterise a sequential cell at one corner
proc char::seq_characterise {cell corner folder} {
    variable problems
    variable relaxed
    variable step_count
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set pins [pins $cell]
    file mkdir $folder

    # arcs in one session, which the bisection and the leakage runs reuse
    variable session
    set session [session_open $cell $corner $folder]
    set arc_runs [seq_arcs $cell]
    set leak_runs [seq_leaks $cell]
    puts "char: $cell at $corner: [llength $arc_runs] arc runs, [llength $leak_runs] leakage states"
    if {[catch {seq_body $cell $corner $folder $arc_runs $leak_runs} results options]} {
        session_close $session
        return -options $options $results
    }
    session_close $session
    return $results
}

# figures of a sequential cell from its session
proc char::seq_body {cell corner folder arc_runs leak_runs} {
    variable problems
    variable relaxed
    variable step_count
    variable session
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set pins [pins $cell]

    # arc runs in batches, keeping their figures and input charges
    set capacitance {}
    set measured {}
    for {set first 0} {$first < [llength $arc_runs]} {incr first 25} {
        set batch [lrange $arc_runs $first [expr {$first + 24}]]
        set waves [seq_simulate session $batch arcs$first]
        foreach run $batch wave $waves {
            lappend measured [arc_figures $cell $corner $run $wave $vdd $library]

            # pin capacitance: the greatest charge over swing at the least slew and load
            if {[dict get $run place i] != 0 || [dict get $run place j] != 0} continue
            foreach {pin value edge} [edge_charges $run $wave $vdd] {
                if {![dict exists $capacitance $pin] || $value > [lindex [dict get $capacitance $pin] 0]} {
                    dict set capacitance $pin [list $value [dict get $run place side] "$pin $edge"]
                }
            }
        }
    }
    foreach pin [dict get $pins inputs] {
        if {![dict exists $capacitance $pin]} {
            error "$cell at $corner: no capacitance was measured for $pin"
        }
    }

    # CLK edges that store the value already held
    set clock_runs [seq_clocks $cell]
    set clock_measured {}
    foreach run $clock_runs wave [seq_simulate session $clock_runs clock] {
        lappend clock_measured [clock_energies $cell $corner $run $wave $vdd $library]
    }

    # constraints and pulse widths by bisection
    set problems [seq_problems $cell]
    set relaxed {}
    set step_count 0
    set bisection [dict get $library bisection]
    puts "char: $cell at $corner: [llength $problems] constraints and pulse widths to bisect"
    set bisected [bisect [lmap problem $problems {list [dict get $problem passing] [dict get $problem failing]}] \
        [list char::seq_evaluate $cell $corner] [dict get $bisection resolution] [dict get $bisection steps]]

    # leakage last, with a conductance to ground far below the cell's own
    session_send session [list "option gmin=1e-15"]
    seq_simulate session $leak_runs leak
    set leakage [seq_leakage $cell $corner $leak_runs $folder leak_0]
    set mean 0.0
    dict for {state value} $leakage {
        set mean [expr {$mean + $value / [dict size $leakage]}]
    }

    # CLK energy of every input state and slew, less leakage, pJ
    lassign [grid $cell] slews loads
    set clock_power {}
    foreach run $clock_runs figures $clock_measured {
        set place [dict get $run place]
        foreach edge {rise fall} {
            dict set clock_power [dict get $place state] $edge [dict get $place i] \
                [expr {([dict get $figures $edge] - $mean * [dict get $figures ${edge}_span]) * 1e12}]
        }
    }
    set clock_tables {}
    dict for {state edges} $clock_power {
        dict for {edge values} $edges {
            if {[dict size $values] != [llength $slews]} {
                error "$cell at $corner: the CLK energy with $state has [dict size $values] of [llength $slews] slews"
            }
            dict set clock_tables $state $edge [lmap i [lsort -integer [dict keys $values]] {dict get $values $i}]
        }
    }

    # arc tables: the worst input state at each point
    set points {}
    foreach run $arc_runs figures $measured {
        set place [dict get $run place]

        # the supply's energy, less leakage and the C V^2 of every output load that rises
        set energy [expr {[dict get $figures drawn] - $mean * [dict get $figures span]}]
        dict for {name value} [dict get $run loads] {
            if {[output_level $settings $name [dict get $run captured]] && ![output_level $settings $name [dict get $run stored]]} {
                set energy [expr {$energy - $value * 1e-12 * $vdd * $vdd}]
            }
        }
        set key [list [dict get $place output] [dict get $place pin]]
        set point [list [dict get $place i] [dict get $place j]]
        foreach {name value} [list delay [expr {[dict get $figures delay] * 1e9}] slew [expr {[dict get $figures slew] * 1e9}] energy [expr {$energy * 1e12}]] {
            dict set points $key [dict get $place out_edge] $name [dict get $place side] $point $value
        }
    }
    set arcs {}
    dict for {key edges} $points {
        lassign $key output pin
        set arc [dict create output $output pin $pin slews $slews loads $loads]
        if {$pin eq [dict get $settings clock]} {
            dict set arc type [expr {[dict get $settings kind] eq "ff" ? "rising_edge" : "falling_edge"}]
            dict set arc sense {}
        } else {
            dict set arc type combinational
            dict set arc sense [expr {[output_level $settings $output 1] ? "positive_unate" : "negative_unate"}]
        }
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "$cell at $corner: arc $pin to $output has no $edge transition"
            }
            foreach {name attribute} [list delay cell_$edge slew ${edge}_transition energy ${edge}_power] {
                dict set arc $attribute [worst_table [dict get $edges $edge $name] [llength $slews] [llength $loads] \
                    "$cell at $corner: arc $pin to $output ($edge"]
            }
        }
        lappend arcs $arc
    }

    set constraint_slews [dict get $library constraint_slews]
    set grouped {}
    foreach problem $problems value $bisected {
        set key [list [dict get $problem type] [dict get $problem pin]]
        dict set grouped $key [dict get $problem edge] [dict get $problem side] [list [dict get $problem i] [dict get $problem j]] $value
    }
    set constraints {}
    set pulses {}
    dict for {key edges} $grouped {
        lassign $key type pin
        if {[string match pulse_* $type]} {
            # one figure: the widest of every slew and stored value
            set widest -1e99
            dict for {edge sides} $edges {
                dict for {side values} $sides {
                    dict for {point value} $values {
                        set widest [expr {max($widest, $value)}]
                    }
                }
            }
            dict set pulses [string range $type 6 end] $widest
            continue
        }
        set constraint [dict create type $type pin $pin related [dict get $settings clock] slews $constraint_slews]
        dict for {edge sides} $edges {
            set count [llength $constraint_slews]
            dict set constraint ${edge}_constraint [worst_table $sides $count $count "$cell at $corner: $type of $pin ($edge"]
        }
        lappend constraints $constraint
    }

    # pin, leakage figures in Liberty units: pF, nW
    set pin_figures {}
    foreach pin [dict get $pins inputs] {
        lassign [dict get $capacitance $pin] value state edge
        dict set pin_figures $pin [dict create capacitance [expr {$value * 1e12}] state $state edge $edge]
    }
    set states {}
    dict for {when value} $leakage {
        lappend states $when [expr {$value * 1e9}]
    }
    set sequential [dict filter $settings key kind clock next_state enable data_in window]
    return [dict create cell $cell corner $corner library [dict get $settings library] \
        vdd $vdd temp [dict get $conditions temp] process [dict get $conditions process] \
        ports [dict get $pins ports] inputs [dict get $pins inputs] outputs [dict get $pins outputs] \
        power [dict get $pins power] ground [dict get $pins ground] \
        functions [dict get $settings functions] rated [dict get $settings rated] complements {} \
        capacitance $pin_figures leakage $states cell_leakage [expr {$mean * 1e9}] \
        arcs $arcs levels {} sequential $sequential constraints $constraints pulses $pulses \
        clock_power $clock_tables \
        steps $step_count]
}

# Leakage of stored states: each state is a copy of the cell at the
# operating point that starts from the node voltages at the end of its
# storing run, because a dynamic node has no operating point of its own.
proc char::seq_leakage {cell corner runs folder first} {
    variable root
    variable program
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set pins [pins $cell]
    set inputs [dict get $pins inputs]
    set folder [file normalize $folder]
    set models [models]
    regexp {^(.*_)([0-9]+)$} $first -> prefix start
    set lines [list "* $cell leakage at $corner"]
    lappend lines ".lib \"$models\" [dict get $conditions process]"
    lappend lines ".include \"[file join $root build extracted $cell.spice]\""
    lappend lines ".temp [dict get $conditions temp]"
    lappend lines ".option klu gmin=1e-15"
    set number 0
    foreach run $runs {
        set levels [dict create [dict get $pins power] $vdd [dict get $pins ground] 0]
        dict for {pin points} [dict get $run sources] {
            dict set levels $pin [expr {[lindex $points end 1] * $vdd}]
        }
        lappend lines ".subckt state$number"
        dict for {pin level} $levels {
            lappend lines "v$pin $pin 0 [spice $level]"
        }
        dict for {pin load} [dict get $run loads] {
            lappend lines "cl_$pin $pin 0 [format %.6e [expr {$load * 1e-12}]]"
        }
        lappend lines "xdut [dict get $pins ports] $cell" ".ends" "x$number state$number"
        set nodes [file join $folder "${prefix}[expr {$start + $number}].nodes"]
        foreach line [split [slurp $nodes "the node voltages"] \n] {
            if {[regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
                lappend lines ".nodeset v(x$number.$node)=$value"
            }
        }
        incr number
    }
    lappend lines .control op
    for {set k 0} {$k < $number} {incr k} {
        set terms [lmap pin [concat [list [dict get $pins power]] $inputs] {string cat "v(x$k.$pin)*i(v.x$k.v$pin)"}]
        lappend lines "let l$k = -([join $terms { + }])" "print l$k"
    }
    lappend lines quit .endc .end
    spill [file join $folder leakage.sp] "[join $lines \n]\n"
    set log [file join $folder leakage.log]
    set here [pwd]
    cd $folder
    set status [catch {exec $program -b leakage.sp >& $log} message]
    cd $here
    if {$status} {
        error "ngspice failed on the leakage of $cell at $corner (log $log): $message"
    }
    set measured [read_output [slurp $log "the leakage log"]]
    set leakage {}
    set k 0
    foreach run $runs {
        if {![dict exists $measured values l$k]} {
            error "$cell at $corner: no leakage for state [dict get $run place state] in $log"
        }
        dict set leakage [dict get $run place state] [dict get $measured values l$k]
        incr k
    }
    return $leakage
}
