# waveforms, the constraint pass rule and the constraint search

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
# its old rail within 10 % of VDD from keep_from (where given) until
# keep_until, cross the middle for the last time towards the new value
# after keep_until, and sit within 10 % of the new rail at the end of the
# phase. Its delay from the reference is returned, and a relaxed delay,
# where given, bounds it to 10 % of the relaxed delay's magnitude more.
# A failing verdict names its rule: old, crossing, settled or push.
# A slow data edge can move the output before the edge's middle, so that
# delay and its relaxed bound may be negative.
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
        return [dict create pass 0 delay {} rule old reason [format "left the old rail by %.3f V before %.4g ns" $moved [expr {[dict get $spec keep_until] * 1e9}]]]
    }

    # last crossing of the middle, towards the new value
    set want [expr {$new_rail > $old_rail ? "rise" : "fall"}]
    set found [crossings $wave $output [expr {0.5 * $vdd}] [dict get $spec keep_until]]
    if {![llength $found] || [lindex $found end 1] ne $want} {
        return [dict create pass 0 delay {} rule crossing reason "no last crossing of the middle towards the new value"]
    }
    set delay [expr {[lindex $found end 0] - $reference}]

    # settled before the phase ends
    set final [value_at $wave $output [dict get $spec phase_end]]
    if {abs($final - $new_rail) > $band} {
        return [dict create pass 0 delay $delay rule settled reason [format "%.3f V at the end of the phase, not within 10 %% of %.3g V" $final $new_rail]]
    }

    # no more than 10 % push-out
    if {[dict exists $spec relaxed] && [dict get $spec relaxed] ne ""} {
        set relaxed [dict get $spec relaxed]
        if {$delay > $relaxed + 0.1 * abs($relaxed)} {
            return [dict create pass 0 delay $delay rule push reason [format "delay %.4g ns is more than 10 %% over the relaxed %.4g ns" [expr {$delay * 1e9}] [expr {$relaxed * 1e9}]]]
        }
    }
    return [dict create pass 1 delay $delay rule {} reason ""]
}

# Search for the edge between passing and failing values of several
# problems in steps, each step one call of the evaluator for every open
# problem. A problem is a dict of its cold ends, passing and failing,
# and for a warm start a guess and a width. A warm search tries the guess
# first and then a point one width away on the side that its verdict
# points to. Each further step that lands on the same side as the last
# doubles the step, at most doublings times and never past a cold end. A
# cold search tries both cold ends, which must differ in sense. The
# bracket is then closed to the resolution in at most steps trials.
#
# The evaluator gets a list of {index value} and returns, in that order,
# a verdict (0 or 1) for each, or a list of a verdict and a score: a
# number that rises through zero at the edge, at most zero where a run
# passes and above zero where it fails, such as the logarithm of a
# push-out over its limit. A score that disagrees with its verdict is
# set aside. Once two scores are known, the search aims at the value
# where the line through the two nearest the edge crosses zero: before
# the bracket holds, in place of a step and no further than that step
# would go; inside the bracket, just past the aim on its nearer side, or
# one resolution from the nearer end where the aim lies that close. A
# halving follows an aimed trial whose verdict is not the one its side
# of the aim expects, and a second aimed trial that has not left half
# the bracket of the last halving, so that the bracket halves at least
# every three trials; after half its trials a search only halves.
# Without scores the bracket is halved.
#
# A warm width is rounded up to the resolution times a power of two, so
# that halvings end on the resolution. Each result is a dict of the
# passing end (value), the problem's runs, its doublings and its aimed
# trials.
proc char::search {problems evaluate resolution steps doublings} {
    if {![llength $problems]} {
        return {}
    }
    if {$resolution <= 0 || $steps < 1} {
        error "bisection needs a resolution above 0 and at least one step"
    }
    if {$doublings < 0} {
        error "the search needs a count of doublings of at least 0"
    }

    # first trials of every problem
    set states {}
    set index 0
    foreach problem $problems {
        foreach key {passing failing} {
            if {![dict exists $problem $key] || ![string is double -strict [dict get $problem $key]]} {
                error "problem $index has no number for its $key end"
            }
        }
        set passing [dict get $problem passing]
        set failing [dict get $problem failing]
        if {$passing == $failing} {
            error "problem $index has equal ends ($passing)"
        }
        set state [dict create passing $passing failing $failing \
            sense [expr {$passing > $failing ? 1 : -1}] pass {} fail {} scored {} \
            runs 0 doublings 0 halvings 0 aimed 0 guard 0 expect {} mark {} since 0 warm 0]
        if {[dict exists $problem guess]} {
            set guess [dict get $problem guess]
            set width [dict get $problem width]
            if {![string is double -strict $guess] || ![string is double -strict $width] || $width <= 0} {
                error "problem $index has a guess of '$guess' and a width of '$width'"
            }
            set guess [search_clamp $state $guess]
            set power [expr {max(0, int(ceil(log($width / $resolution) / log(2) - 1e-9)))}]
            dict set state warm 1
            dict set state guess $guess
            dict set state step [expr {$resolution * 2 ** $power}]
            dict set state offset 0.0
            dict set state trials [list guess $guess]
        } else {
            dict set state trials [list pass $passing fail $failing]
        }
        lappend states $state
        incr index
    }

    while 1 {
        # trials of every open problem
        set trials {}
        set index 0
        foreach state $states {
            foreach {role value} [dict get $state trials] {
                lappend trials [list $index $value $role]
            }
            incr index
        }
        if {![llength $trials]} break
        set verdicts [{*}$evaluate [lmap trial $trials {lrange $trial 0 1}]]
        if {[llength $verdicts] != [llength $trials]} {
            error "the evaluator returned [llength $verdicts] verdicts for [llength $trials] trials"
        }

        # verdicts by problem and role
        set seen {}
        foreach trial $trials verdict $verdicts {
            lassign $trial index value role
            lassign $verdict pass score
            if {[llength $verdict] > 2 || $pass ni {0 1} || ($score ne "" && ![string is double -strict $score])} {
                error "the evaluator returned '$verdict' for problem $index at $value"
            }
            dict set seen $index $role [list $value $pass $score]
        }
        dict for {index roles} $seen {
            set state [lindex $states $index]
            dict incr state runs [dict size $roles]
            lset states $index [search_next $index $state $roles $resolution $steps $doublings]
        }
    }
    return [lmap state $states {
        dict create value [dict get $state pass] runs [dict get $state runs] \
            doublings [dict get $state doublings] aimed [dict get $state aimed]
    }]
}

# a value held inside the cold ends of a problem
proc char::search_clamp {state value} {
    set low [expr {min([dict get $state passing], [dict get $state failing])}]
    set high [expr {max([dict get $state passing], [dict get $state failing])}]
    return [expr {min(max($value, $low), $high)}]
}

# Where the scores of a problem cross zero, as a value, or nothing: by
# the passing score and the failing score nearest zero where both sides
# have one, else by the two scores of one side nearest zero, which must
# fall towards the passing side.
proc char::search_aim {state} {
    set sense [dict get $state sense]
    set passes {}
    set fails {}
    foreach point [dict get $state scored] {
        lassign $point value score
        if {$score <= 0} {
            lappend passes $point
        } else {
            lappend fails $point
        }
    }
    set passes [lsort -real -decreasing -index 1 $passes]
    set fails [lsort -real -increasing -index 1 $fails]
    if {[llength $passes] && [llength $fails]} {
        set near [list [lindex $passes 0] [lindex $fails 0]]
    } elseif {[llength $passes] > 1} {
        set near [lrange $passes 0 1]
    } elseif {[llength $fails] > 1} {
        set near [lrange $fails 0 1]
    } else {
        return {}
    }
    lassign $near first second
    lassign $first x1 s1
    lassign $second x2 s2
    if {$x1 == $x2 || $s1 == $s2} {
        return {}
    }

    # the score must fall towards the passing side
    set slope [expr {($s2 - $s1) / ($x2 - $x1)}]
    if {$slope * $sense >= 0} {
        return {}
    }
    return [expr {$x1 - $s1 / $slope}]
}

# the next trials of one problem from the verdicts of its last
proc char::search_next {index state roles resolution steps doublings} {
    set sense [dict get $state sense]
    dict set state trials {}

    # both cold ends must differ in sense
    if {[dict exists $roles pass] && [dict exists $roles fail]} {
        lassign [dict get $roles pass] up at_up
        lassign [dict get $roles fail] down at_down
        if {!$at_up || $at_down} {
            error "bracket $index ($up to $down) does not change sense: [expr {$at_up ? {passes} : {fails}}] at $up and [expr {$at_down ? {passes} : {fails}}] at $down"
        }
        dict set state pass $up
        dict set state fail $down
    }

    # scores that agree with their verdicts
    dict for {role found} $roles {
        lassign $found value verdict score
        if {$score ne "" && ($verdict ? $score <= 0 : $score > 0)} {
            dict lappend state scored [list $value $score]
        }
    }

    # a halving or an aimed trial inside the bracket moves one end
    foreach role {middle inside} {
        if {![dict exists $roles $role]} continue
        lassign [dict get $roles $role] value verdict
        dict set state [expr {$verdict ? "pass" : "fail"}] $value
    }
    set width [expr {[dict get $state pass] ne "" && [dict get $state fail] ne "" ? abs([dict get $state pass] - [dict get $state fail]) : ""}]
    if {[dict exists $roles middle] || ([dict exists $roles inside] && $width <= 0.5 * [dict get $state mark])} {
        dict set state mark $width
        dict set state since 0
    }
    if {[dict exists $roles inside]} {
        dict incr state since
        dict set state guard [expr {[lindex [dict get $roles inside] 1] != [dict get $state expect] || [dict get $state since] >= 2}]
    }

    # the guess and each step or aimed trial away from it move one end
    foreach role {guess step outside} {
        if {![dict exists $roles $role]} continue
        lassign [dict get $roles $role] value verdict
        dict set state [expr {$verdict ? "pass" : "fail"}] $value
        if {[dict get $state pass] ne "" && [dict get $state fail] ne ""} break

        # on to the side that the verdict points to
        if {$role ne "guess"} {
            if {$value == [dict get $state passing] || $value == [dict get $state failing]} {
                error "bracket $index ([dict get $state passing] to [dict get $state failing]) [expr {$verdict ? "passes at its failing end" : "fails at its passing end"}] $value"
            }
            if {[dict get $state doublings] >= $doublings} {
                error "bracket $index did not hold its edge within $doublings doublings of the step from [format %g [dict get $state guess]]"
            }
            dict incr state doublings
            dict set state step [expr {2.0 * [dict get $state step]}]
        }
        set direction [expr {$verdict ? -$sense : $sense}]
        set reach [expr {[dict get $state offset] + [dict get $state step]}]

        # aim short of the next step where the scores allow
        set aim [search_aim $state]
        if {$aim ne ""} {
            set offset [expr {$direction * ($aim - [dict get $state guess]) + 0.45 * $resolution}]
            set least [expr {[dict get $state offset] + $resolution}]
            if {$offset < $reach} {
                set offset [expr {max($offset, $least)}]
                dict set state offset $offset
                dict incr state aimed
                dict set state trials [list outside [search_clamp $state [expr {[dict get $state guess] + $direction * $offset}]]]
                return $state
            }
        }
        dict set state offset $reach
        dict set state trials [list step [search_clamp $state [expr {[dict get $state guess] + $direction * $reach}]]]
        return $state
    }

    # close the bracket
    set pass [dict get $state pass]
    set fail [dict get $state fail]
    if {abs($pass - $fail) <= $resolution * (1 + 1e-9)} {
        return $state
    }
    if {[dict get $state mark] eq ""} {
        dict set state mark [expr {abs($pass - $fail)}]
    }
    if {[dict get $state halvings] >= $steps} {
        error "bisection of bracket $index did not reach [format %g $resolution] in $steps steps"
    }
    set before [dict get $state halvings]
    dict incr state halvings
    set aim [search_aim $state]
    if {$aim eq "" || [dict get $state guard] || 2 * $before >= $steps} {
        dict set state guard 0
        dict set state trials [list middle [expr {0.5 * ($pass + $fail)}]]
        return $state
    }

    # in passing-positive units: the fail end low, the pass end high
    set low [expr {$sense * $fail}]
    set high [expr {$sense * $pass}]
    set aim [expr {min(max($sense * $aim, $low), $high)}]
    if {$high - $aim <= $aim - $low} {
        set trial [expr {$high - $aim < 0.95 * $resolution ? $high - 0.95 * $resolution : $aim + 0.45 * $resolution}]
    } else {
        set trial [expr {$aim - $low < 0.95 * $resolution ? $low + 0.95 * $resolution : $aim - 0.45 * $resolution}]
    }
    dict set state expect [expr {$trial > $aim}]
    dict incr state aimed
    dict set state trials [list inside [expr {$sense * $trial}]]
    return $state
}

# Bisect cold brackets {passing failing} and return their passing ends.
proc char::bisect {brackets evaluate resolution steps} {
    set problems [lmap bracket $brackets {
        lassign $bracket passing failing
        dict create passing $passing failing $failing
    }]
    return [lmap result [search $problems $evaluate $resolution $steps 0] {dict get $result value}]
}
