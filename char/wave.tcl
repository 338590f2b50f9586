# waveforms, the constraint pass rule and bisection

namespace eval char {}

# columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames: a dict of name -> list of values, time first
proc char::read_wave {path} {
    set text [slurp $path "the waveform"]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [lmap name [lindex $lines 0] {string tolower $name}]
    if {[lindex $names 0] ne "time"} {
        error "$path does not start with a time column"
    }
    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path:$number: [llength $line] values for [llength $names] columns"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set wave {}
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

# one column of a waveform
proc char::column {wave name} {
    set name [string tolower $name]
    if {[dict exists $wave $name]} {
        return [dict get $wave $name]
    }
    if {[dict exists $wave v($name)]} {
        return [dict get $wave v($name)]
    }
    error "the waveform has no column $name"
}

# value of a column at a time, by linear interpolation
proc char::value_at {wave name time} {
    set times [column $wave time]
    set values [column $wave $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end] + 1e-12} {
        error "time $time lies outside the waveform"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# crossings of a level after a time: list of {time rise|fall}
proc char::crossings {wave name level {after -1e99}} {
    set times [column $wave time]
    set values [column $wave $name]
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous - $level) * ($value - $level) < 0 || ($value == $level && $previous != $level)} {
            set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$at > $after} {
                lappend found [list $at [expr {$value > $previous ? "rise" : "fall"}]]
            }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# greatest distance of a column from a level over a span of time
proc char::departure {wave name level from to} {
    set worst 0.0
    set times [column $wave time]

    # the ends of the span, which may fall between samples
    foreach time [list $from $to] {
        if {$time >= [lindex $times 0] && $time <= [lindex $times end]} {
            set worst [expr {max($worst, abs([value_at $wave $name $time] - $level))}]
        }
    }
    foreach time $times value [column $wave $name] {
        if {$time < $from || $time > $to} continue
        set worst [expr {max($worst, abs($value - $level))}]
    }
    return $worst
}

# Judge one run of a constraint or a pulse width. The output must keep
# its old rail within 10 % of VDD from keep_from (where given) until keep_until, cross the middle for
# the last time towards the new value after the reference time, and sit
# within 10 % of the new rail at the end of the phase. Its delay from the
# reference is returned, and a relaxed delay, where given, bounds it to
# 10 % more.
proc char::judge {wave output spec} {
    foreach key {vdd old new reference keep_until phase_end} {
        if {![dict exists $spec $key]} {
            error "the pass rule needs '$key'"
        }
    }
    set vdd [dict get $spec vdd]
    set old_rail [expr {[dict get $spec old] * $vdd}]
    set new_rail [expr {[dict get $spec new] * $vdd}]
    set band [expr {0.1 * $vdd}]
    set reference [dict get $spec reference]
    set start [lindex [column $wave time] 0]
    if {[dict exists $spec keep_from]} {
        set start [dict get $spec keep_from]
    }

    # old value kept until the edge
    set moved [departure $wave $output $old_rail $start [dict get $spec keep_until]]
    if {$moved > $band} {
        return [dict create pass 0 delay {} reason [format "left the old rail by %.3f V before %.4g ns" $moved [expr {[dict get $spec keep_until] * 1e9}]]]
    }

    # last crossing of the middle, towards the new value
    set want [expr {$new_rail > $old_rail ? "rise" : "fall"}]
    set found [crossings $wave $output [expr {0.5 * $vdd}] $reference]
    if {![llength $found] || [lindex $found end 1] ne $want} {
        return [dict create pass 0 delay {} reason "no last crossing of the middle towards the new value"]
    }
    set delay [expr {[lindex $found end 0] - $reference}]

    # settled before the phase ends
    set final [value_at $wave $output [dict get $spec phase_end]]
    if {abs($final - $new_rail) > $band} {
        return [dict create pass 0 delay $delay reason [format "%.3f V at the end of the phase, not within 10 %% of %.3g V" $final $new_rail]]
    }

    # no more than 10 % push-out
    if {[dict exists $spec relaxed] && [dict get $spec relaxed] ne ""} {
        set relaxed [dict get $spec relaxed]
        if {$delay > 1.1 * $relaxed} {
            return [dict create pass 0 delay $delay reason [format "delay %.4g ns is more than 10 %% over the relaxed %.4g ns" [expr {$delay * 1e9}] [expr {$relaxed * 1e9}]]]
        }
    }
    return [dict create pass 1 delay $delay reason ""]
}

# Bisect brackets in steps, each step one call of the evaluator for
# every open bracket. A bracket is {passing failing}; the evaluator gets
# a list of {index value} and returns a list of 0 or 1 in that order.
# Both ends are tried first, and a bracket whose ends do not differ in
# sense fails. The result is the passing end once the bracket is within
# the resolution; a count of steps that runs out fails.
proc char::bisect {brackets evaluate resolution steps} {
    if {![llength $brackets]} {
        return {}
    }
    if {$resolution <= 0 || $steps < 1} {
        error "bisection needs a resolution above 0 and at least one step"
    }

    # ends first
    set trials {}
    set index 0
    foreach bracket $brackets {
        lassign $bracket passing failing
        lappend trials [list $index $passing] [list $index $failing]
        incr index
    }
    set verdicts [{*}$evaluate $trials]
    if {[llength $verdicts] != [llength $trials]} {
        error "the evaluator returned [llength $verdicts] verdicts for [llength $trials] trials"
    }
    set index 0
    foreach {at_pass at_fail} $verdicts bracket $brackets {
        if {!$at_pass || $at_fail} {
            lassign $bracket passing failing
            error "bracket $index ($passing to $failing) does not change sense: [expr {$at_pass ? {passes} : {fails}}] at $passing and [expr {$at_fail ? {passes} : {fails}}] at $failing"
        }
        incr index
    }

    # halve every open bracket
    set count 0
    while 1 {
        set open {}
        set index 0
        foreach bracket $brackets {
            lassign $bracket passing failing
            if {abs($passing - $failing) > $resolution} {
                lappend open [list $index [expr {0.5 * ($passing + $failing)}]]
            }
            incr index
        }
        if {![llength $open]} break
        if {$count >= $steps} {
            error "bisection did not reach [format %g $resolution] in $steps steps"
        }
        incr count
        set verdicts [{*}$evaluate $open]
        if {[llength $verdicts] != [llength $open]} {
            error "the evaluator returned [llength $verdicts] verdicts for [llength $open] trials"
        }
        foreach trial $open verdict $verdicts {
            lassign $trial index middle
            if {$verdict} {
                lset brackets $index 0 $middle
            } else {
                lset brackets $index 1 $middle
            }
        }
    }
    return [lmap bracket $brackets {lindex $bracket 0}]
}
