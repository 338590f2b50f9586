# power of the sequential cells

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char setup.tcl]
source [file join $::harness_root char libread.tcl]
source [file join $::harness_root tests decks.tcl]
source [file join $::harness_root tests capacitance.tcl]

# internal_power table entry of an output at one slew (ns) and load (pF)
proc seq_power_liberty {cell output related table slew load} {
    set pin [char::named [char::named $::library cell $cell] pin $output]
    foreach power [char::children $pin internal_power] {
        if {[char::attribute $power related_pin] ne $related} continue
        foreach group [char::children $power $table] {
            set row [lsearch -real [lindex [char::table_values $group index_1] 0] $slew]
            set column [lsearch -real [lindex [char::table_values $group index_2] 0] $load]
            if {$row < 0 || $column < 0} {
                error "$cell $output $table has no point at $slew ns and $load pF"
            }
            return [lindex [char::table_values $group values] $row $column]
        }
    }
    error "$cell $output has no $table related to $related"
}

# energy of the CLK pin in one input state at one slew (ns), from the Liberty
proc seq_power_clock_liberty {cell when table slew} {
    set pin [char::named [char::named $::library cell $cell] pin CLK]
    foreach power [char::children $pin internal_power] {
        if {![char::has_attribute $power when] || [char::attribute $power when] ne $when} continue
        foreach group [char::children $power $table] {
            set index [lsearch -real [lindex [char::table_values $group index_1] 0] $slew]
            if {$index < 0} {
                error "$cell CLK $table has no point at $slew ns"
            }
            return [lindex [char::table_values $group values] 0 $index]
        }
    }
    error "$cell CLK has no $table when $when"
}

# whether a value lies within a share of a reference
proc seq_power_within {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# Run decks, at most two ngspice processes at once. A job is a name, a
# run folder and the text of its deck.
proc seq_power_run {jobs} {
    set ::seq_power_busy 0
    set waiting $jobs
    while {[llength $waiting] || $::seq_power_busy} {
        while {[llength $waiting] && $::seq_power_busy < 2} {
            set waiting [lassign $waiting name folder text]
            file mkdir $folder
            char::spill [file join $folder .spiceinit] "set num_threads=1\n"
            char::spill [file join $folder $name.sp] $text
            set here [pwd]
            cd $folder
            set channel [open |[list ngspice -b $name.sp 2>@1] r]
            cd $here
            fconfigure $channel -blocking 0
            set ::seq_power_log($name) ""
            set ::seq_power_start($name) [clock milliseconds]
            fileevent $channel readable [list seq_power_drain $name $folder $channel]
            incr ::seq_power_busy
            puts "  started $name"
            flush stdout
        }
        vwait ::seq_power_busy
    }
}

# collect the output of one process and close it at its end
proc seq_power_drain {name folder channel} {
    append ::seq_power_log($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set ::seq_power_status($name) [expr {[catch {close $channel} message] ? $message : ""}]
    char::spill [file join $folder $name.log] $::seq_power_log($name)
    puts [format "  finished %s in %.1f s" $name [expr {([clock milliseconds] - $::seq_power_start($name)) / 1000.0}]]
    flush stdout
    incr ::seq_power_busy -1
}

# value of a column at a time, by linear interpolation
proc seq_power_at {wave name time} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $time lies outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# integral of a column between two times, by trapezoids
proc seq_power_integral {wave name from to} {
    set times [dict get $wave time]
    set values [dict get $wave $name]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set total 0.0
    set previous_time $from
    set previous [seq_power_at $wave $name $from]
    foreach time [lrange $times $first+1 end] value [lrange $values $first+1 end] {
        if {$time >= $to} break
        set total [expr {$total + 0.5 * ($previous + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set last [seq_power_at $wave $name $to]
    return [expr {$total + 0.5 * ($previous + $last) * ($to - $previous_time)}]
}

# column of a net: a port of the cell or a node inside xdut
proc seq_power_column {ports net} {
    if {$net in $ports} {
        return v([string tolower $net])
    }
    return v(xdut.[string tolower $net])
}


# amount a net moves in a transition, 0 for a net that is not listed
proc seq_power_move {swings net} {
    if {[dict exists $swings $net]} {
        lassign [dict get $swings $net] from to
        return [expr {$to - $from}]
    }
    return 0.0
}

# Charge drawn from VDD while nets move, by the net it is booked to. A
# net charged from VDD takes C times its move less the other plate's on
# every capacitor it sits on, and VDD itself takes C times minus the
# other plate's move. So a capacitor between two nets charged from VDD,
# or between such a net and VDD, costs nothing, and one from VDD to a
# falling net costs C times the fall. Each share is booked to the
# charged net, or to the other plate where that is VDD, with the
# capacitance to nets other than VDD and to VDD respectively.
proc seq_power_hand {capacitors swings charged} {
    set shares {}
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        foreach {near far} [list $a $b $b $a] {
            if {$near ne "VDD" && $near ni $charged} continue
            set owner [expr {$near eq "VDD" ? $far : $near}]
            if {![dict exists $shares $owner]} {
                dict set shares $owner {0.0 0.0}
            }
            lassign [dict get $shares $owner] charge capacitance
            set charge [expr {$charge + $farads * ([seq_power_move $swings $near] - [seq_power_move $swings $far])}]
            if {$far ne "VDD"} {
                set capacitance [expr {$capacitance + $farads}]
            }
            dict set shares $owner [list $charge $capacitance]
        }
    }
    return $shares
}

# Cells, decks and transitions. Each deck runs its cell through a
# repeating pattern with CLK high for the 4 ns phase of the tables and
# low for 16 ns, so every node settles before an edge, and the data
# move 8 ns before it. An edge is measured over the phase and not the
# whole cycle, because the falling CLK edge belongs to no arc. Edges
# are the 50 % points in ns of the measured inputs. Every arc names its side
# states with their edges; the Liberty holds the worst side. For the
# hand sum an arc names one side, the nets charged from VDD and the
# other nets that move, read from the schematic. Nets that move
# without a path to VDD (floating nodes pushed by coupling or by charge
# sharing) are among the others.
set slew 0.1
set load 0.005
set ramp [expr {$slew / 0.6 * 1e-9}]
set phase 4e-9
set cells {
    ep_tspc_dff {
        ports {CLK D Q Q_N VDD VSS}
        rise {pin CLK output Q sides {D 105} hand D
            charged {Q} moving {CLK qi Q_N n2 n1}}
        fall {pin CLK output Q sides {!D 125} hand !D
            charged {qi Q_N n3} moving {CLK Q y n2 x}}
        clock_alone {45 D "D high, Q stays 1" 85 !D "D low, Q stays 0"}
    }
    ep_tspc_dffe {
        ports {CLK D E Q Q_N VDD VSS}
        rise {pin CLK output Q sides {D&E 185 !D&!E 85 D&!E 125} hand !D&!E
            charged {Q} moving {CLK qi Q_N y f x n1}}
        fall {pin CLK output Q sides {!D&E 65} hand !D&E
            charged {qi Q_N n3} moving {CLK Q y n2 x n1}}
        clock_alone {205 D&E "D E high, Q stays 1" 165 !D&E "E high, D low, Q stays 0" 45 !D&!E "D E low, Q stays 1"}
    }
    ep_tspc_latch {
        ports {CLK D Q_N VDD VSS}
        rise {pin D output Q_N sides {!D 55} hand !D
            charged {x n1 Q_N} moving {D y n2}}
        fall {pin D output Q_N sides {D 45} hand D
            charged {y n2} moving {D x n1 Q_N}}
        clock_alone {}
    }
}

# window of an edge: from the start of its ramp for one phase
proc seq_power_window {edge} {
    set start [expr {$edge * 1e-9 - $::ramp / 2}]
    return [list $start [expr {$start + $::phase}]]
}

# energy from VDD over the window of an edge, J
proc seq_power_drawn {wave edge} {
    lassign [seq_power_window $edge] start end
    return [expr {-$::vdd * [seq_power_integral $wave i(vvdd) $start $end]}]
}

# Internal energy of an edge, J, with the parts it is made of. Leakage
# is the mean current over the 2 ns that end 0.5 ns before the window,
# and every output that crosses from below to above VDD/2 has C V^2 of
# its load taken off.
proc seq_power_internal {wave ports loads edge} {
    lassign [seq_power_window $edge] start end
    set drawn [seq_power_drawn $wave $edge]
    set quiet [expr {-[seq_power_integral $wave i(vvdd) [expr {$start - 2.5e-9}] [expr {$start - 0.5e-9}]] / 2e-9}]
    set leakage [expr {$quiet * $::vdd * ($end - $start)}]
    set returned 0.0
    dict for {net farads} $loads {
        set column [seq_power_column $ports $net]
        if {[seq_power_at $wave $column $start] < $::vdd / 2 && [seq_power_at $wave $column $end] > $::vdd / 2} {
            set returned [expr {$returned + $farads * $::vdd * $::vdd}]
        }
    }
    return [dict create energy [expr {$drawn - $leakage - $returned}] drawn $drawn leakage $leakage returned $returned]
}

# loads of a deck, {net farads}, from its capacitor lines
proc seq_power_loads {text} {
    set loads {}
    foreach line [split $text \n] {
        if {[regexp {^c\S+\s+(\S+)\s+0\s+([0-9.]+)f\s*$} $line -> net value]} {
            dict set loads $net [expr {$value * 1e-15}]
        }
    }
    return $loads
}

# nets of a netlist other than the rails
proc seq_power_nets {capacitors} {
    set nets {}
    foreach capacitor $capacitors {
        foreach net [lrange $capacitor 0 1] {
            if {$net ni {VDD VSS} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

puts "reading lib/ep_weave__tt.lib"
set library [char::read_liberty [char::slurp [file join $::harness_root lib ep_weave__tt.lib]]]

puts "running the decks of tests/cases/seq_power"
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set"
}
set started [clock milliseconds]
set scratch [file join $::harness_root build tests seq_power]
set jobs {}
dict for {cell settings} $cells {
    set text [char::slurp [file join $::harness_root tests cases seq_power $cell.sp]]
    dict set cells $cell loads [seq_power_loads $text]
    set netlist [file join $::harness_root build extracted $cell.spice]
    set text [string map [list @PDK_ROOT@ $::env(PDK_ROOT) @NETLIST@ $netlist] $text]
    file delete [file join $scratch $cell $cell.txt]
    lappend jobs $cell [file join $scratch $cell] $text
}
seq_power_run $jobs

# Bounds. The second simulation must lie within 10 % of the Liberty,
# which a factor of 2 leaves and so do swapped tables, because the rise
# and fall figures of every arc differ by more than 15 %. The hand sum
# must lie within 40 % of the simulation, which a factor of 2 leaves.
# It leaves out the current that flows from VDD to VSS while a stage
# switches and takes junctions and gates at their mean over the swing.
# In ep_tspc_dffe with D and E low, Y shares its charge with the
# floating footer node F and sags to about 2.3 V, so the stage-3 PMOS
# conducts a few uA against the pull-down for the whole phase, which
# no capacitor accounts for.
set close 0.10

# The CLK pin's energy of an edge that changes no output is small and of
# either sign, so it is compared within 10 % or 5 fJ, which still
# catches a factor of 2 or a swapped edge.
set clock_floor 5.0
set rough 0.40
puts [format "bounds: Liberty within %.0f %% of the second simulation, simulation within %.0f %% of the hand sum" \
    [expr {$close * 100}] [expr {$rough * 100}]]
set figures {}

dict for {cell settings} $cells {
    set short [string range $cell 8 end]
    puts "$cell at slew $slew ns and load [expr {$load * 1000}] fF"
    set folder [file join $scratch $cell]
    set log [char::slurp [file join $folder $cell.log]]
    set complaints [lsearch -all -inline -regexp [split $log \n] {(?i)too small|aborted|^\s*error}]
    set path [file join $folder $cell.txt]
    set outcome [list $::seq_power_status($cell) $complaints [file exists $path]]
    test seq_power_${short}_simulated {set outcome} {{} {} 1}
    if {$outcome ne {{} {} 1}} continue
    set wave [deck_wave $path]
    set ports [dict get $settings ports]
    set loads [dict get $settings loads]
    set capacitors [hand_capacitors [file join $::harness_root build extracted $cell.spice]]

    # energy of each arc, the worst side as in the Liberty
    foreach edge {rise fall} {
        set arc [dict get $settings $edge]
        set worst -1e99
        set parts {}
        dict for {side at} [dict get $arc sides] {
            set internal [seq_power_internal $wave $ports $loads $at]
            dict set parts $side $internal
            set worst [expr {max($worst, [dict get $internal energy])}]
            puts [format "  %s to %s %s, %s at %g ns: drawn %.2f fJ, leakage %.3f fJ, load %.2f fJ, internal %.2f fJ" \
                [dict get $arc pin] [dict get $arc output] $edge $side $at [expr {[dict get $internal drawn] * 1e15}] \
                [expr {[dict get $internal leakage] * 1e15}] [expr {[dict get $internal returned] * 1e15}] \
                [expr {[dict get $internal energy] * 1e15}]]
        }
        dict set figures $cell $edge simulated [expr {$worst * 1e15}]
        dict set figures $cell $edge parts $parts
    }
    foreach {at when words} [dict get $settings clock_alone] {
        set alone [expr {[seq_power_drawn $wave $at] * 1e15}]
        puts [format "  CLK rising alone at %g ns (%s): %.2f fJ from VDD" $at $words $alone]

        # the CLK pin's own energy in the Liberty, state by state
        set test seq_power_${short}_clock_[string map {& _ ! n} $when]
        if {[catch {seq_power_clock_liberty $cell $when rise_power $slew} liberty]} {
            harness_result $test 0 "error: $liberty"
            continue
        }
        set liberty [expr {$liberty * 1000}]
        puts [format "    CLK rise_power when %s: Liberty %.2f fJ, second simulation %.2f fJ" $when $liberty $alone]
        test $test {expr {abs($liberty - $alone) <= max($close * abs($alone), $clock_floor)}} 1
    }

    # compare with the Liberty
    foreach edge {rise fall} {
        set arc [dict get $settings $edge]
        set simulated [dict get $figures $cell $edge simulated]
        set test seq_power_${short}_${edge}_liberty
        if {[catch {seq_power_liberty $cell [dict get $arc output] [dict get $arc pin] ${edge}_power $slew $load} liberty]} {
            harness_result $test 0 "error: $liberty"
            continue
        }
        set liberty [expr {$liberty * 1000}]
        dict set figures $cell $edge liberty $liberty
        puts [format "  %s_power: Liberty %.2f fJ, second simulation %.2f fJ (%+.1f %%)" $edge $liberty $simulated \
            [expr {($liberty / $simulated - 1) * 100}]]
        test $test {seq_power_within $liberty $simulated $close} 1
    }

    # hand sum of each arc
    foreach edge {rise fall} {
        set arc [dict get $settings $edge]
        set side [dict get $arc hand]
        set at [dict get $arc sides $side]
        lassign [seq_power_window $at] start end
        set charged [dict get $arc charged]
        set listed [concat $charged [dict get $arc moving]]
        set swings {}
        foreach net $listed {
            set column [seq_power_column $ports $net]
            dict set swings $net [list [seq_power_at $wave $column $start] [seq_power_at $wave $column $end]]
        }
        set shares [seq_power_hand $capacitors $swings $charged]
        set hand 0.0
        puts "  hand sum of the $edge, $side at $at ns, levels at the start and end of the window:"
        foreach net $listed {
            lassign [dict get $swings $net] from to
            lassign [expr {[dict exists $shares $net] ? [dict get $shares $net] : {0.0 0.0}}] charge capacitance
            set energy [expr {$::vdd * $charge * 1e15}]
            set hand [expr {$hand + $energy}]
            if {$net in $charged} {
                set words [format "charged from VDD, %.2f fF" [expr {$capacitance * 1e15}]]
            } else {
                set words [format "%.2f fF to VDD" [expr {$capacitance * 1e15}]]
            }
            puts [format "    %-4s %5.2f to %5.2f V  %-28s %7.2f fJ" $net $from $to $words $energy]
        }
        set simulated [dict get $figures $cell $edge parts $side energy]
        set simulated [expr {$simulated * 1e15}]
        dict set figures $cell $edge hand $hand
        dict set figures $cell $edge hand_simulated $simulated
        puts [format "    hand %.2f fJ, second simulation %.2f fJ (%+.1f %%)" $hand $simulated [expr {($simulated / $hand - 1) * 100}]]

        # check that no other net moves
        set strays {}
        foreach net [seq_power_nets $capacitors] {
            if {$net in $listed} continue
            set column [seq_power_column $ports $net]
            set move [expr {[seq_power_at $wave $column $end] - [seq_power_at $wave $column $start]}]
            if {abs($move) > 0.3} {
                lappend strays $net [format %.2f $move]
            }
        }
        test seq_power_${short}_${edge}_nodes {set strays} {}

        # compare with the simulation
        test seq_power_${short}_${edge}_hand {seq_power_within $simulated $hand $rough} 1
    }
}

puts "planted errors on a copy of the figures"
dict for {cell edges} $figures {
    set short [string range $cell 8 end]
    foreach edge {rise fall} other {fall rise} {
        test seq_power_${short}_${edge}_doubled_caught {
            seq_power_within [expr {2 * [dict get $edges $edge liberty]}] [dict get $edges $edge simulated] $close
        } 0
        test seq_power_${short}_${edge}_swapped_caught {
            seq_power_within [dict get $edges $other liberty] [dict get $edges $edge simulated] $close
        } 0
        test seq_power_${short}_${edge}_hand_doubled_caught {
            seq_power_within [expr {2 * [dict get $edges $edge hand_simulated]}] [dict get $edges $edge hand] $rough
        } 0
    }
}

puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
harness_done
