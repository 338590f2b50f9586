#!/usr/bin/env tclsh
# Chain bench of two 2/3 stages

source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval chain {
    # rated input range of the chain, lowest and highest frequency in Hz,
    # the two frequencies at which the bench runs each mode
    variable rated {50e6 200e6}

    # levels of MC0 and MC1 of each mode
    variable modes {mc00 {0 0} mc01 {0 1} mc10 {1 0} mc11 {1 1}}

    # input periods that the deck leaves to settle, six clock periods of
    # stage 1 while stage 0 divides by 3
    variable settle 18

    # output periods that a run lasts past the settling; two more than
    # the fewest that a ratio counts, because the first counted period
    # starts up to one period late
    variable counted [expr {$divider::least + 2}]
}

# division ratio of one mode
proc chain::ratio {levels} {
    lassign $levels first second
    return [expr {(3 - $first) * (3 - $second)}]
}

# ratio figures of every mode at each rated frequency
proc chain::ratios {vdd} {
    variable rated
    variable modes
    variable settle
    set folder [divider::setting SIGNOFF_DIR]
    set overall {}
    dict for {mode levels} $modes {
        dict set overall $mode [ratio $levels]
    }
    foreach frequency $rated {
        dict for {mode levels} $modes {
            set expected [ratio $levels]
            set label [divider::label $frequency]
            lassign [divider::waveforms [file join $folder chain_${frequency}_[join $levels ""].txt] 2] times columns
            lassign $columns clock output
            set from [expr {$settle / $frequency}]
            lassign [divider::count $times $clock $output $vdd $from $expected "at $label with $mode"] figure counts
            puts "ratio_${mode}_$label = $figure"
            dict set overall $mode [divider::worst [list [dict get $overall $mode] $figure] $expected]
            divider::report "$mode at $label counts [join $counts { }]"
        }
    }
    dict for {mode figure} $overall {
        puts "ratio_$mode = $figure"
    }
}

# run the ratio deck of the chain
proc chain::main {} {
    variable rated
    variable settle
    variable counted
    set divider::bench chain
    set corner [divider::setting SIGNOFF_CORNER]
    set seed [divider::setting SIGNOFF_SEED]
    set vdd [divider::setting SIGNOFF_VDD]
    set values [list HEADER [divider::setting SIGNOFF_HEADER] NETLIST [divider::setting SIGNOFF_NETLIST] \
        FREQUENCIES $rated SETTLE $settle COUNTED $counted LEAST $divider::least]
    set where [expr {$seed eq "" ? $corner : "$corner sample $seed"}]
    divider::report "ratio deck at $where"
    divider::simulate chain_ratio $values
    ratios $vdd
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch chain::main message]} {
        puts stderr "chain: $message"
        exit 1
    }
}
