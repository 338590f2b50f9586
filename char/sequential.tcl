# sequential cells: runs, constraints and results

namespace eval char {
    # Longest time step. A 20 ps step puts a 20 to 80 % transition 5 %
    # high and a pushed-out delay 4 ps short. A constraint run is judged
    # by its delay alone, which moves by under 0.3 ps between steps of 5
    # and 10 ps, so those runs take the longer step and half the time.
    variable step 5p
    variable judged_step 10p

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

# length of each CLK phase of a run whose data edge has this ramp, ns
proc char::run_phase {library ramp} {
    return [expr {max([dict get $library phase], 0.5 * $ramp + 1.25)}]
}

# a run of a sequential cell: sources, loads, the span of time and how
# the run is judged
proc char::seq_run {cell kind args} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set fast [ramp [lindex [dict get $library slews] 0] [dict get $library slew]]
    variable first_edge
    set t1 $first_edge
    set clock [dict get $settings clock]
    set options [dict merge {slew 0 data_slew 0 load 0 output {} from {} to {} value 0 pin {} after {}} $args]
    dict with options {}
    set ramp [ramp $slew [dict get $library slew]]
    set data_ramp [ramp $data_slew [dict get $library slew]]

    # A slow data edge lengthens the phases, and a hold run moves the
    # captured level in that much earlier, so that the ramp never starts
    # before the storing edge or before the captured level has arrived.
    set moving [expr {$kind in {setup hold hold_falling} ? $data_ramp : ($kind eq "arc" && $pin ne $clock ? $ramp : 0.0)}]
    set phase [run_phase $library $moving]
    set lead [expr {max(0.75 * $phase, $moving + 0.75)}]
    set t [expr {$t1 + 2 * $phase}]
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
                        lappend edges [list [expr {$t - $lead}] $fast [dict get $to $name]]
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

                # The output answers a slow edge once it passes the switching
                # point, which may come before the edge's middle.
                set keep [expr {$reference - $ramp / 2.0}]
            }
            setup - hold {
                set clock_points [source_points 0 [list [list $t $ramp 1]]]
                set end [expr {$t + $phase}]
                foreach name [data_inputs $cell] {
                    if {$name eq $pin && $kind eq "setup"} {
                        set reference [expr {$t - $value}]
                        set edges [list [list $reference $data_ramp [dict get $to $name]]]
                    } elseif {$name eq $pin} {
                        set reference [expr {$t - $lead}]
                        set edges [list [list $reference $fast [dict get $to $name]] [list [expr {$t + $value}] $data_ramp [dict get $after $name]]]
                    } else {
                        set edges {}
                    }
                    dict set sources $name [source_points [dict get $from $name] $edges]
                }
                set keep [expr {$reference - ($kind eq "setup" ? $data_ramp : $fast) / 2.0}]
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
    variable judged_step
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
    set longest [expr {[dict get $run kind] in {arc leak clock} ? $step : $judged_step}]
    lappend lines "tran $longest [spice [dict get $run end]]n 0 $longest"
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
        keep_from [expr {min([dict get $run first] + 0.5 * [dict get $run phase], [dict get $run keep]) * 1e-9}] \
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
                        set pin_slews [pin_slews $cell $pin arc]
                        for {set i 0} {$i < [llength $pin_slews]} {incr i} {
                            for {set j 0} {$j < [llength $loads]} {incr j} {
                                set run [seq_run $cell arc pin $pin output $output slew [lindex $pin_slews $i] \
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

# Slews of a pin's tables: the delay index (arc) or the constrained
# index (constraint). An input that a GDI output may drive takes the
# wider index, which reaches the GDI outputs' slews at their rated load
# once they are scaled to this library's thresholds.
proc char::pin_slews {cell pin use} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    if {$pin in [dict get $settings gdi_inputs]} {
        return [dict get $library gdi_slews]
    }
    return [dict get $library [expr {$use eq "arc" ? "slews" : "constraint_slews"}]]
}

# The row of a problem's relaxed run and the grid point of that run.
# Setup and hold of a flip-flop measure the same delay from the CLK edge,
# which depends on its slew, on the stored and captured states and on
# when the moving data edge ends, so they share one run among the points
# with the same CLK slew, states and passing end (first, the least data
# slew index with that end). A data edge of 12 ns ends 1 ns from CLK and
# moves that delay by up to 3.5 ps, where the edges of up to 0.2 ns, which
# end 2 ns from CLK, move it by under 0.1 ps (tests/test_relaxed_rows.tcl).
# A latch's setup runs from the data edge, and its hold from a fast data
# edge long before CLK. A pulse width keeps a run of its own kind,
# because a wide low pulse moves the data 6 ns before the edge, where the
# others move it 2 ns before, and that alone moves the delay by up to
# 13 ps.
proc char::relaxed_row {settings kind from to i j {first 0}} {
    set states [list [condition $from] [condition $to]]
    if {[string match pulse_* $kind]} {
        return [list row [list $kind {*}$states i $i] relaxed_point [list $i 0]]
    }
    if {[dict get $settings kind] eq "latch" && $kind eq "setup"} {
        return [list row [list setup {*}$states j $j] relaxed_point [list 0 $j]]
    }
    if {[dict get $settings kind] eq "latch" && $kind eq "hold"} {
        return [list row [list hold {*}$states] relaxed_point {0 0}]
    }
    return [list row [list clock {*}$states i $i j $first] relaxed_point [list $i $first]]
}

# Constraint and pulse-width problems: a table, a grid point, cold ends
# and the row whose relaxed run bounds the delay. The cold ends leave a
# slow data edge room to finish before or start after the CLK edge.
proc char::seq_problems {cell} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set phase [dict get $library phase]
    set clock [dict get $settings clock]
    set clock_slews [dict get $library constraint_slews]
    set output [lindex [dict get [pins $cell] outputs] 0]
    set window [expr {[dict exists $settings window] ? [dict get $settings window] : ""}]
    set problems {}

    foreach pin [data_inputs $cell] {
        set data_slews [pin_slews $cell $pin constraint]
        foreach side [sensitising $cell $pin] {
            foreach edge {rise fall} {
                set new [expr {$edge eq "rise"}]
                set base [dict create pin $pin side [condition $side] edge $edge watch $output]

                # setup: the pin moves to its new level before the edge
                set checks [list [list setup_rising setup [dict merge $side [list $pin [expr {!$new}]]] [dict merge $side [list $pin $new]] {}]]

                # hold: the captured level leaves after the edge
                if {!($pin eq $window && $edge eq "rise")} {
                    lappend checks [list hold_rising hold [dict merge $side [list $pin $new]] [dict merge $side [list $pin [expr {!$new}]]] [dict merge $side [list $pin $new]]]
                }

                # window: the pin may rise only once CLK has fallen
                if {$pin eq $window && $edge eq "rise"} {
                    lappend checks [list hold_falling hold_falling [dict merge $side [list $pin 0]] [dict merge $side [list $pin 1]] {}]
                }
                foreach check $checks {
                    lassign $check type kind from to after
                    set table [list $type $pin $edge [condition $side]]
                    # the least data slew index of each passing end
                    set ends {}
                    set firsts {}
                    for {set j 0} {$j < [llength $data_slews]} {incr j} {
                        set half [expr {0.5 * [ramp [lindex $data_slews $j] [dict get $library slew]]}]
                        set end [expr {max(0.5 * $phase, $half + 1.0)}]
                        if {![dict exists $ends $end]} {dict set ends $end $j}
                        lappend firsts [dict get $ends $end]
                    }
                    for {set i 0} {$i < [llength $clock_slews]} {incr i} {
                        for {set j 0} {$j < [llength $data_slews]} {incr j} {
                            set half [expr {0.5 * [ramp [lindex $data_slews $j] [dict get $library slew]]}]
                            switch -- $kind {
                                setup {
                                    set passing [expr {max(0.5 * $phase, $half + 1.0)}]
                                    set failing [expr {-max(1.0, $half + 0.25)}]
                                }
                                hold {
                                    set passing [expr {max(0.5 * $phase, $half + 1.0)}]
                                    set failing [expr {-max(1.5, $half + 0.5)}]
                                }
                                hold_falling {
                                    set passing [expr {0.5 * $phase}]
                                    set failing [expr {-0.5 * $phase}]
                                }
                            }

                            set relaxed [relaxed_row $settings $kind $from $to $i $j [lindex $firsts $j]]
                            lappend problems [dict merge $base [dict create type $type kind $kind \
                                from $from to $to after $after i $i j $j table $table {*}$relaxed \
                                slew [lindex $clock_slews $i] data_slew [lindex $data_slews $j] \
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
            set edge [expr {$new ? "rise" : "fall"}]
            set table [list $type $clock $edge [condition $side]]
            set from [dict merge $side [list $pin [expr {!$new}]]]
            set to [dict merge $side [list $pin $new]]
            for {set i 0} {$i < [llength $clock_slews]} {incr i} {
                set ramp [ramp [lindex $clock_slews $i] [dict get $library slew]]
                lappend problems [dict create type $type kind $type pin $clock side [condition $side] \
                    edge $edge watch $output from $from to $to after {} \
                    i $i j 0 table $table {*}[relaxed_row $settings $type $from $to $i 0] \
                    slew [lindex $clock_slews $i] data_slew [lindex [pin_slews $cell $pin constraint] 0] \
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
        set found [crossings $wave $output $level [expr {[dict get $run keep] * 1e-9}]]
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

# Evaluate runs of the problems of a wave at values, each judged against
# the relaxed delay of its row and, where it passes or fails by its
# push-out alone, scored by that push-out.
proc char::seq_evaluate {cell corner members trials} {
    variable problems
    variable relaxed
    variable step_count
    variable session
    set vdd [dict get [char::corner $corner] vdd]
    set runs [lmap trial $trials {
        lassign $trial member value
        problem_run $cell [lindex $problems [lindex $members $member]] $value
    }]
    set waves [seq_simulate session $runs "step$step_count"]
    incr step_count
    set verdicts {}
    foreach trial $trials run $runs wave $waves {
        set problem [lindex $problems [lindex $members [lindex $trial 0]]]
        if {![dict exists $relaxed [dict get $problem row]]} {
            error "$cell at $corner, [describe_problem $problem]: its row has no relaxed run"
        }
        set bound [dict get $relaxed [dict get $problem row]]
        set verdict [judge $wave [dict get $run watch] [run_spec $cell $run $vdd $bound]]
        set score {}
        if {[dict get $verdict rule] in {{} push}} {
            set score [push_score [dict get $verdict delay] $bound]
        }
        lappend verdicts [list [dict get $verdict pass] {*}$score]
    }
    return $verdicts
}

# The score of a run for the search: the logarithm of its push-out over
# the relaxed delay over the 10 % limit, zero at the limit. A run with no
# delay, or with a push-out under a thousandth of the limit, has none.
proc char::push_score {delay relaxed} {
    if {$delay eq "" || $relaxed == 0} {
        return {}
    }
    set limit [expr {0.1 * abs($relaxed)}]
    set push [expr {$delay - $relaxed}]
    if {$push < 0.001 * $limit} {
        return {}
    }
    return [expr {log($push / $limit)}]
}

# Relaxed runs of the rows of some problems that have none yet, each at
# its row's point and at the cold passing end, where it must pass.
proc char::seq_relax {cell corner members} {
    variable problems
    variable relaxed
    variable relaxed_runs
    variable points
    variable step_count
    variable session
    set vdd [dict get [char::corner $corner] vdd]
    set rows {}
    foreach index $members {
        set problem [lindex $problems $index]
        set row [dict get $problem row]
        if {[dict exists $relaxed $row] || [dict exists $rows $row]} continue
        if {![dict exists $points [dict get $problem table] [dict get $problem relaxed_point]]} {
            error "[describe_problem $problem]: its table has no point [dict get $problem relaxed_point] for the relaxed run"
        }
        dict set rows $row [dict get $points [dict get $problem table] [dict get $problem relaxed_point]]
    }
    if {![dict size $rows]} return
    set runs [lmap point [dict values $rows] {
        set problem [lindex $problems $point]
        problem_run $cell $problem [dict get $problem passing]
    }]
    set waves [seq_simulate session $runs "relaxed$step_count"]
    incr step_count
    foreach row [dict keys $rows] point [dict values $rows] run $runs wave $waves {
        set verdict [judge $wave [dict get $run watch] [run_spec $cell $run $vdd]]
        if {![dict get $verdict pass]} {
            error "$cell at $corner, [describe_problem [lindex $problems $point]]: the relaxed run fails ([dict get $verdict reason])"
        }
        dict set relaxed $row [dict get $verdict delay]
        incr relaxed_runs
    }
}

# A warm start from the solved points before a problem in its table,
# with a first step that follows how far such a guess is usually off.
# Inside the table the step from the point before it along the data
# slews is taken over from the row before it. Along an edge of the table
# two points extend their trend in the logarithm of the slew, and one
# point gives its own figure. The first point of a table starts from
# zero.
proc char::seq_guess {problem figures search} {
    variable points
    variable problems
    set table [dict get $problem table]
    set i [dict get $problem i]
    set j [dict get $problem j]
    set step [dict get $search step]

    # figure of a solved point of the table, or nothing
    set known [list apply {{table figures point} {
        upvar 1 points points
        if {![dict exists $points $table $point]} {return {}}
        set index [dict get $points $table $point]
        if {![dict exists $figures $index]} {return {}}
        return [dict get $figures $index]
    }} $table $figures]

    # inside the table: the step of the row before
    set left [{*}$known [list $i [expr {$j - 1}]]]
    set above [{*}$known [list [expr {$i - 1}] $j]]
    set corner [{*}$known [list [expr {$i - 1}] [expr {$j - 1}]]]
    if {$left ne "" && $above ne "" && $corner ne ""} {
        return [dict create guess [expr {$left + $above - $corner}] \
            width [expr {max($step, [dict get $search inside] * abs($above - $corner))}]]
    }

    # along an edge: the trend of two points, or one point
    if {$j > 0} {
        set near [list [list $i [expr {$j - 1}]] [list $i [expr {$j - 2}]]]
        set axis data_slew
    } else {
        set near [list [list [expr {$i - 1}] $j] [list [expr {$i - 2}] $j]]
        set axis slew
    }
    set found {}
    foreach point $near {
        set figure [{*}$known $point]
        if {$figure eq ""} break
        lappend found [list [dict get [lindex $problems [dict get $points $table $point]] $axis] $figure]
    }
    if {![llength $found]} {
        return [dict create guess 0.0 width [expr {[dict get $search first] * $step}]]
    }
    lassign [lindex $found 0] x1 y1
    if {[llength $found] == 1} {
        return [dict create guess $y1 width [expr {[dict get $search single] * $step}]]
    }
    lassign [lindex $found 1] x2 y2
    set guess [expr {$y1 + ($y1 - $y2) * log([dict get $problem $axis] / $x1) / log($x1 / $x2)}]
    return [dict create guess $guess width [expr {max($step, [dict get $search trend] * abs($guess - $y1))}]]
}

# Constraints or pulse widths of some problems: a search of each wave of
# grid points (i + j), warm from the waves before it, with the relaxed
# runs of its rows first. Returns a dict of the figure and the runs of
# each problem and the count of relaxed runs.
proc char::seq_constraints {cell corner chosen} {
    variable problems
    variable relaxed
    variable relaxed_runs
    variable points
    set settings [char::cell $cell]
    set search [dict get [library [dict get $settings library]] search]
    set problems $chosen
    set relaxed {}
    set relaxed_runs 0
    set points {}
    set waves {}
    set index 0
    foreach problem $problems {
        dict set points [dict get $problem table] [list [dict get $problem i] [dict get $problem j]] $index
        dict lappend waves [expr {[dict get $problem i] + [dict get $problem j]}] $index
        incr index
    }
    set figures {}
    set runs {}
    set cold 0
    set widened 0
    set aimed 0
    foreach wave [lsort -integer [dict keys $waves]] {
        set members [dict get $waves $wave]
        seq_relax $cell $corner $members
        set starts {}
        foreach index $members {
            set problem [lindex $problems $index]
            set start [dict filter $problem key passing failing]
            set warm [seq_guess $problem $figures $search]
            if {[dict get $problem i] == 0 && [dict get $problem j] == 0} {incr cold}
            lappend starts [dict merge $start $warm]
        }
        if {[catch {search $starts [list char::seq_evaluate $cell $corner $members] \
            [dict get $search resolution] [dict get $search steps] [dict get $search doublings]} results options]} {
            # name the point of a search that stopped
            if {[regexp {(?:bracket|problem) (\d+)} $results -> member] && $member < [llength $members]} {
                set results "$cell at $corner, [describe_problem [lindex $problems [lindex $members $member]]]: $results"
            }
            return -options $options $results
        }
        foreach index $members result $results {
            dict set figures $index [dict get $result value]
            dict set runs $index [dict get $result runs]
            incr widened [dict get $result doublings]
            incr aimed [dict get $result aimed]
        }
    }
    set total $relaxed_runs
    dict for {index count} $runs {
        incr total $count
    }
    set records [lmap problem $problems value [dict values [lsort -stride 2 -integer $figures]] count [dict values [lsort -stride 2 -integer $runs]] {
        list {*}[dict get $problem table] [dict get $problem i] [dict get $problem j] $value $count
    }]
    return [dict create figures [lmap index [lsort -integer [dict keys $figures]] {dict get $figures $index}] \
        runs [lmap index [lsort -integer [dict keys $runs]] {dict get $runs $index}] \
        records $records relaxed $relaxed_runs total $total cold $cold widened $widened aimed $aimed]
}

# words for a problem
proc char::describe_problem {problem} {
    return "[dict get $problem type] of [dict get $problem pin] [dict get $problem edge] ([dict get $problem side]) at slews [dict get $problem slew] and [dict get $problem data_slew] ns"
}

# parts of a sequential cell, each a make job: the delay tables, every
# constrained data input and the clock's pulse widths
proc char::seq_parts {cell} {
    return [concat delays [data_inputs $cell] [list [dict get [char::cell $cell] clock]]]
}

# count of runs a problem, for a cell's report
proc char::search_report {cell corner part count runs} {
    if {!$count} {
        return "char: $cell at $corner, $part: no problems"
    }
    return [format "char: %s at %s, %s: %d problems in %d runs, %.2f a problem" $cell $corner $part $count $runs [expr {double($runs) / $count}]]
}

# Characterise a sequential cell at one corner: one part in a session of
# its own, or every part in one session when the part is all.
proc char::seq_characterise {cell corner folder {part all}} {
    variable session
    set parts [seq_parts $cell]
    if {$part ne "all" && $part ni $parts} {
        error "$cell has no part $part; its parts are [join $parts {, }]"
    }
    file mkdir $folder
    set session [session_open $cell $corner $folder]
    set status [catch {
        if {$part eq "all"} {
            set found {}
            foreach name $parts {
                dict set found $name [seq_part $cell $corner $folder $name]
            }
            seq_merge $cell $corner $found
        } else {
            seq_part $cell $corner $folder $part
        }
    } results options]
    session_close $session
    return -options $options $results
}

# figures of one part of a sequential cell from the open session
proc char::seq_part {cell corner folder part} {
    variable step_count
    set step_count 0
    set settings [char::cell $cell]
    if {$part eq "delays"} {
        return [dict merge [seq_delays $cell $corner $folder] [dict create part delays]]
    }
    set clock [dict get $settings clock]
    set chosen {}
    foreach problem [seq_problems $cell] {
        set pulse [string match pulse_* [dict get $problem type]]
        if {($part eq $clock && $pulse) || ($part ne $clock && !$pulse && [dict get $problem pin] eq $part)} {
            lappend chosen $problem
        }
    }
    puts "char: $cell at $corner, $part: [llength $chosen] problems to search"
    set found [seq_constraints $cell $corner $chosen]
    set report [search_report $cell $corner $part [llength $chosen] [dict get $found total]]
    puts "$report ([dict get $found relaxed] relaxed, [dict get $found cold] cold, [dict get $found widened] doublings, [dict get $found aimed] aimed)"
    set results [dict create cell $cell corner $corner part $part \
        search [dict create problems [llength $chosen] runs [dict get $found total] relaxed [dict get $found relaxed] \
            cold [dict get $found cold] widened [dict get $found widened] aimed [dict get $found aimed]] \
        points [dict get $found records]]
    if {$part eq $clock} {
        dict set results pulses [seq_pulses $chosen [dict get $found figures]]
    } else {
        dict set results constraints [seq_tables $cell $corner $chosen [dict get $found figures]]
    }
    return $results
}

# constraint tables: the worst side state at each point
proc char::seq_tables {cell corner chosen figures} {
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set clock_slews [dict get $library constraint_slews]
    set grouped {}
    foreach problem $chosen value $figures {
        set key [list [dict get $problem type] [dict get $problem pin]]
        dict set grouped $key [dict get $problem edge] [dict get $problem side] [list [dict get $problem i] [dict get $problem j]] $value
    }
    set constraints {}
    dict for {key edges} $grouped {
        lassign $key type pin
        set data_slews [pin_slews $cell $pin constraint]
        set constraint [dict create type $type pin $pin related [dict get $settings clock] \
            related_slews $clock_slews slews $data_slews]
        dict for {edge sides} $edges {
            dict set constraint ${edge}_constraint [worst_table $sides [llength $clock_slews] [llength $data_slews] "$cell at $corner: $type of $pin ($edge"]
        }
        lappend constraints $constraint
    }
    return $constraints
}

# pulse widths: the widest of every slew and stored value
proc char::seq_pulses {chosen figures} {
    set pulses {}
    foreach problem $chosen value $figures {
        set name [string range [dict get $problem type] 6 end]
        if {![dict exists $pulses $name] || $value > [dict get $pulses $name]} {
            dict set pulses $name $value
        }
    }
    return $pulses
}

# Results of a sequential cell from its parts, each a dict of one part.
proc char::seq_merge {cell corner parts} {
    set settings [char::cell $cell]
    foreach name [seq_parts $cell] {
        if {![dict exists $parts $name]} {
            error "$cell at $corner: the part $name is missing"
        }
        set part [dict get $parts $name]
        if {[catch {dict size $part}]} {
            error "$cell at $corner: the part $name is not a result dict"
        }
        foreach key {cell corner part} expected [list $cell $corner $name] {
            if {![dict exists $part $key] || [dict get $part $key] ne $expected} {
                error "$cell at $corner: the part $name holds [expr {[dict exists $part $key] ? "$key [dict get $part $key]" : "no $key"}], not $expected"
            }
        }
    }
    foreach name [dict keys $parts] {
        if {$name ni [seq_parts $cell]} {
            error "$cell at $corner: $name is not a part of the cell"
        }
    }
    set results [dict remove [dict get $parts delays] part]
    set constraints {}
    set points {}
    set search [dict create problems 0 runs 0 relaxed 0 cold 0 widened 0 aimed 0]
    foreach name [lrange [seq_parts $cell] 1 end] {
        set part [dict get $parts $name]
        set key [expr {$name eq [dict get $settings clock] ? "pulses" : "constraints"}]
        if {![dict exists $part $key] || ![dict exists $part search]} {
            error "$cell at $corner: the part $name has no $key or no search counts"
        }
        if {$key eq "pulses"} {
            dict set results pulses [dict get $part pulses]
        } else {
            lappend constraints {*}[dict get $part constraints]
        }
        dict for {item count} [dict get $part search] {
            dict incr search $item $count
        }
        lappend points {*}[dict get $part points]
    }
    dict set results constraints $constraints
    dict set results search $search
    dict set results search_points $points
    puts [search_report $cell $corner "every part" [dict get $search problems] [dict get $search runs]]
    return $results
}

# arcs, pin capacitance, CLK energy and leakage of a sequential cell
proc char::seq_delays {cell corner folder} {
    variable session
    set settings [char::cell $cell]
    set library [library [dict get $settings library]]
    set conditions [char::corner $corner]
    set vdd [dict get $conditions vdd]
    set pins [pins $cell]
    set arc_runs [seq_arcs $cell]
    set leak_runs [seq_leaks $cell]
    puts "char: $cell at $corner, delays: [llength $arc_runs] arc runs, [llength $leak_runs] leakage states"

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
        set arc [dict create output $output pin $pin slews [expr {$pin eq [dict get $settings clock] ? $slews : [pin_slews $cell $pin arc]}] loads $loads]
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
                dict set arc $attribute [worst_table [dict get $edges $edge $name] [llength [dict get $arc slews]] [llength $loads] \
                    "$cell at $corner: arc $pin to $output ($edge"]
            }
        }
        lappend arcs $arc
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
        arcs $arcs levels {} sequential $sequential clock_power $clock_tables]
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
