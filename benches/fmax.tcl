#!/usr/bin/env tclsh
# Toggle-rate bench of the 2/3 stage

source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval fmax {
    # frequencies in Hz: the lowest, at which each mode must divide, and
    # the highest, at which it must fail
    variable range {250e6 4e9}

    # ratio of the first pass's frequencies, from the lowest up, the last
    # at the highest; halvings of the bracket at most, and the ratio of
    # the bracket's ends at which the search stops
    variable scan 3.2
    variable halvings 7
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

# frequencies of the first pass: from low up by the ratio scan, and high
proc fmax::scan_grid {low high scan} {
    set found {}
    for {set frequency $low} {$frequency < $high / (1 + 1e-9)} {set frequency [expr {$frequency * $scan}]} {
        lappend found $frequency
    }
    lappend found $high
    return $found
}

# Highest frequency at which each mode divides.
#
# The first pass runs one frequency of its grid a step, from the lowest
# up, and stops at the first that fails, so a stage that fails and then
# divides again higher up is bounded by its first failure there. The
# bracket between the last frequency that divided and that failure is
# then halved in the logarithm of the frequency, each failure lowering
# its high end, until its ends lie within the resolution. Every mode takes
# one frequency a step. probe is a command prefix that takes a dict of
# mode -> list of one frequency, runs them and returns a dict of mode ->
# list of 1 (divides) or 0. Returns a dict of mode -> {low high runs}.
proc fmax::search {probe modes range scan resolution halvings} {
    lassign $range lowest highest
    if {!($lowest > 0 && $highest > $lowest)} {
        error "the search range '$range' needs 0 < low < high"
    }
    if {!($scan > 1) || !($resolution > 1) || $halvings < 1} {
        error "the search needs a scan ratio and a resolution above 1 and 1 or more halvings"
    }
    # low and high below are each mode's bracket
    set grid [scan_grid $lowest $highest $scan]
    set states {}
    foreach mode $modes {
        dict set states $mode [dict create low {} high {} next 0 halved 0 runs 0]
    }
    set step 0
    while 1 {
        # the next frequency of each open mode
        set asked {}
        dict for {mode state} $states {
            dict with state {}
            if {$high ne ""} {
                if {$high / $low <= $resolution} continue
                if {$halved >= $halvings} {
                    error [format "after %d halvings the bracket of %s is still %.4g to %.4g GHz, wider than the ratio %g" \
                        $halved $mode [expr {$low / 1e9}] [expr {$high / 1e9}] $resolution]
                }
                dict set asked $mode [list [expr {sqrt($low * $high)}]]
            } else {
                dict set asked $mode [list [lindex $grid $next]]
            }
        }
        if {![dict size $asked]} break
        incr step
        set outcomes [{*}$probe $asked]

        # each mode's outcome moves one end of its bracket
        dict for {mode frequencies} $asked {
            if {![dict exists $outcomes $mode] || [llength [dict get $outcomes $mode]] != 1} {
                error "step $step gave no outcome for the frequency of $mode"
            }
            set outcome [dict get $outcomes $mode]
            if {$outcome ni {0 1}} {
                error "a run gave '$outcome', not 0 or 1"
            }
            set frequency [lindex $frequencies 0]
            dict with states $mode {
                incr runs
                if {$high ne ""} {
                    incr halved
                    if {$outcome} {set low $frequency} else {set high $frequency}
                } elseif {$outcome} {
                    set low $frequency
                    incr next
                    if {$next == [llength $grid]} {
                        error [format "%s still divides at %.4g GHz, the highest frequency of the search" $mode [expr {$frequency / 1e9}]]
                    }
                } else {
                    if {$next == 0} {
                        error [format "%s does not divide at %.4g GHz, the lowest frequency of the search" $mode [expr {$frequency / 1e9}]]
                    }
                    set high $frequency
                }
            }
        }
    }
    set brackets {}
    dict for {mode state} $states {
        dict set brackets $mode [list [dict get $state low] [dict get $state high] [dict get $state runs]]
    }
    return $brackets
}

# control lines of one run for each set of periods
# A mode that asks nothing runs at the other's frequency, unread.
proc fmax::runs {asked} {
    variable settle
    variable length
    set lines {}
    if {![dict exists $asked div3] && ![dict exists $asked div2]} {
        error "neither mode asks for a run"
    }
    set threes [expr {[dict exists $asked div3] ? [dict get $asked div3] : [dict get $asked div2]}]
    set twos [expr {[dict exists $asked div2] ? [dict get $asked div2] : [dict get $asked div3]}]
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
    set count [llength [lindex [dict values $asked] 0]]
    for {set index 0} {$index < $count} {incr index} {
        lassign [divider::waveforms [file join $folder fmax_$index.txt] 4] times columns
        lassign $columns clock3 output3 clock2 output2
        foreach mode {div3 div2} clock [list $clock3 $clock2] output [list $output3 $output2] {
            if {![dict exists $asked $mode]} continue
            set frequency [lindex [dict get $asked $mode] $index]
            set expected [dict get $modes $mode]
            set from [expr {$settle / $frequency}]
            lassign [divider::count $times $clock $output $vdd $from $expected "of $mode at [format %.4g [expr {$frequency / 1e9}]] GHz"] ratio counts
            set divides [expr {$ratio == $expected}]
            dict lappend outcomes $mode $divides
            divider::report [format "deck %d, %s at %.4g GHz: %s (%s)" $deck $mode [expr {$frequency / 1e9}] \
                [expr {$divides ? "divides" : "fails"}] [join [lrange $counts 0 15] { }]]
        }
    }
    return $outcomes
}

# search both modes, then check that 10 % faster fails
proc fmax::main {} {
    variable values
    variable vdd
    variable range
    variable scan
    variable halvings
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

    set brackets [search fmax::probe [dict keys $modes] $range $scan $resolution $halvings]
    dict for {mode bracket} $brackets {
        divider::report "$mode: [lindex $bracket 2] runs"
    }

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
