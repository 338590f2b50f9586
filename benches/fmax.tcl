#!/usr/bin/env tclsh
# Toggle-rate bench of the 2/3 stage

source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval fmax {
    # frequencies in Hz that the first pass spans
    variable range {250e6 4e9}

    # frequencies a pass runs, passes at most, and the ratio of the
    # bracket's ends at which the search stops
    variable points 7
    variable passes 3
    variable resolution 1.01

    # factor of the second run over the figure, which must not divide
    variable faster 1.1

    # CLK ramps from 0 to VDD and back, s
    variable ramp 0.1e-9

    # input periods that a run leaves to settle, and that it runs after
    # them, as the divider's ratio deck does
    variable settle 6
    variable length 42

    # expected ratio of each mode
    variable modes {div3 3 div2 2}

    # placeholders of the deck, VDD and the decks run so far, which main sets
    variable values {}
    variable vdd 0
    variable deck 0
}

# ratio of the ends of a bracket
proc fmax::width {bracket} {
    lassign $bracket low high
    return [expr {$high / $low}]
}

# count frequencies spaced by one ratio from low to high, both included
proc fmax::grid {low high count} {
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        lappend found [expr {$low * pow($high / $low, double($k) / ($count - 1))}]
    }
    return $found
}

# count frequencies spaced by one ratio strictly between low and high
proc fmax::inside {low high count} {
    return [lrange [grid $low $high [expr {$count + 2}]] 1 end-1]
}

# new bracket of a mode from one pass
# The bracket's low end is the highest frequency that divides with every
# frequency below it in the pass, so a stage that fails and then divides
# again higher up is bounded by its first failure.
proc fmax::narrow {bracket frequencies outcomes} {
    lassign $bracket low high
    foreach frequency $frequencies outcome $outcomes {
        if {$outcome ni {0 1}} {
            error "a run gave '$outcome', not 0 or 1"
        }
        if {!$outcome} {
            return [list $low $frequency]
        }
        set low $frequency
    }
    return [list $low $high]
}

# highest frequency at which each mode divides
#
# probe is a command prefix that takes a dict of mode -> frequencies, runs
# them and returns a dict of mode -> list of 1 (divides) or 0. Returns a
# dict of mode -> {low high}, the bracket that the last pass left.
proc fmax::search {probe modes range points passes resolution} {
    lassign $range low high
    if {!($low > 0 && $high > $low)} {
        error "the search range '$range' needs 0 < low < high"
    }
    if {$points < 2 || $passes < 1} {
        error "the search needs 2 or more points and 1 or more passes"
    }

    # first pass over the whole range, its ends included
    set asked {}
    foreach mode $modes {
        dict set asked $mode [grid $low $high $points]
    }
    set brackets {}
    set pass 1
    while 1 {
        set outcomes [{*}$probe $asked]
        dict for {mode frequencies} $asked {
            if {![dict exists $outcomes $mode] || [llength [dict get $outcomes $mode]] != [llength $frequencies]} {
                error "pass $pass gave no outcome for each frequency of $mode"
            }
            set result [dict get $outcomes $mode]
            if {$pass == 1} {
                if {![lindex $result 0]} {
                    error [format "%s does not divide at %.4g GHz, the lowest frequency of the search" $mode [expr {$low / 1e9}]]
                }
                if {[lsearch -exact $result 0] < 0} {
                    error [format "%s still divides at %.4g GHz, the highest frequency of the search" $mode [expr {$high / 1e9}]]
                }
                dict set brackets $mode [narrow [list $low $high] [lrange $frequencies 1 end] [lrange $result 1 end]]
            } else {
                dict set brackets $mode [narrow [dict get $brackets $mode] $frequencies $result]
            }
        }

        # stop once every bracket is narrow enough
        set wide {}
        dict for {mode bracket} $brackets {
            if {[width $bracket] > $resolution} {
                lappend wide $mode
            }
        }
        if {![llength $wide]} {
            return $brackets
        }
        if {$pass >= $passes} {
            set mode [lindex $wide 0]
            lassign [dict get $brackets $mode] from to
            error [format "after %d passes the bracket of %s is still %.4g to %.4g GHz, wider than the ratio %g" \
                $pass $mode [expr {$from / 1e9}] [expr {$to / 1e9}] $resolution]
        }

        # next pass inside each bracket
        incr pass
        set asked {}
        dict for {mode bracket} $brackets {
            dict set asked $mode [inside {*}$bracket $points]
        }
    }
}

# control lines of one run for each set of periods
proc fmax::runs {asked} {
    variable settle
    variable length
    set lines {}
    set threes [dict get $asked div3]
    set twos [dict get $asked div2]
    if {[llength $threes] != [llength $twos]} {
        error "the modes ask for [llength $threes] and [llength $twos] runs, not as many"
    }
    set index 0
    foreach three $threes two $twos {
        set slow [expr {min($three, $two)}]
        lappend lines \
            "echo fmax run at [format %.6g $three] and [format %.6g $two] Hz" \
            "alterparam period3 = [format %.9g [expr {1.0 / $three}]]" \
            "alterparam period2 = [format %.9g [expr {1.0 / $two}]]" \
            "reset" \
            "tran [format %.6g [expr {0.1 / max($three, $two)}]] [format %.6g [expr {($settle + $length) / $slow}]]" \
            "wrdata fmax_$index.txt v(clk3) v(fout3) v(clk2) v(fout2)"
        incr index
    }
    return [join $lines \n]
}

# run one deck of the asked frequencies and say which divide
proc fmax::probe {asked} {
    variable values
    variable vdd
    variable deck
    variable settle
    variable modes
    set folder [divider::setting SIGNOFF_DIR]
    incr deck

    # clear the waveforms of the previous deck
    foreach path [glob -nocomplain -directory $folder fmax_*.txt] {
        file delete $path
    }
    divider::simulate fmax [dict merge $values [list RUNS [runs $asked]]]
    set outcomes {}
    dict for {mode frequencies} $asked {
        dict set outcomes $mode {}
    }
    set index 0
    foreach three [dict get $asked div3] two [dict get $asked div2] {
        lassign [divider::waveforms [file join $folder fmax_$index.txt] 4] times columns
        lassign $columns clock3 output3 clock2 output2
        foreach mode {div3 div2} frequency [list $three $two] clock [list $clock3 $clock2] output [list $output3 $output2] {
            set expected [dict get $modes $mode]
            set from [expr {$settle / $frequency}]
            lassign [divider::count $times $clock $output $vdd $from $expected "of $mode at [format %.4g [expr {$frequency / 1e9}]] GHz"] ratio counts
            set divides [expr {$ratio == $expected}]
            dict lappend outcomes $mode $divides
            divider::report [format "deck %d, %s at %.4g GHz: %s (%s)" $deck $mode [expr {$frequency / 1e9}] \
                [expr {$divides ? "divides" : "fails"}] [join [lrange $counts 0 15] { }]]
        }
        incr index
    }
    return $outcomes
}

# search both modes, then check that 10 % faster fails
proc fmax::main {} {
    variable values
    variable vdd
    variable range
    variable points
    variable passes
    variable resolution
    variable faster
    variable ramp
    variable modes
    set divider::bench fmax
    set corner [divider::setting SIGNOFF_CORNER]
    set seed [divider::setting SIGNOFF_SEED]
    set vdd [divider::setting SIGNOFF_VDD]
    set values [list HEADER [divider::setting SIGNOFF_HEADER] NETLIST [divider::setting SIGNOFF_NETLIST] RAMP $ramp]
    set where [expr {$seed eq "" ? $corner : "$corner sample $seed"}]
    divider::report "search at $where"

    set brackets [search fmax::probe [dict keys $modes] $range $points $passes $resolution]

    # the second opinion, a run 10 % above each figure
    set asked {}
    dict for {mode bracket} $brackets {
        dict set asked $mode [list [expr {$faster * [lindex $bracket 0]}]]
    }
    set outcomes [probe $asked]
    dict for {mode bracket} $brackets {
        lassign $bracket low high
        if {[lindex [dict get $outcomes $mode] 0]} {
            error [format "%s divides at %.4g GHz, %g times its figure of %.4g GHz" $mode \
                [expr {$faster * $low / 1e9}] $faster [expr {$low / 1e9}]]
        }
        puts [format "gdi_%s_ghz = %.4f" $mode [expr {$low / 1e9}]]
        puts [format "gdi_%s_fails_ghz = %.4f" $mode [expr {$high / 1e9}]]
        divider::report [format "%s fails at %.4g GHz, %g times its figure" $mode [expr {$faster * $low / 1e9}] $faster]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch fmax::main message]} {
        puts stderr "fmax: $message"
        exit 1
    }
}
