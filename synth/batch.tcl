# batch synthesis and views

lappend auto_path [file dirname [file normalize [info script]]]
package require ep

set out [expr {[info exists ::env(EP_OUT)] ? $::env(EP_OUT) : ""}]
set cells [expr {[info exists ::env(EP_CELLS)] ? $::env(EP_CELLS) : ""}]
set slices [expr {[info exists ::env(EP_SLICES)] ? $::env(EP_SLICES) : ""}]
set chains [expr {[info exists ::env(EP_CHAINS)] ? $::env(EP_CHAINS) : ""}]
set source [expr {[info exists ::env(EP_SOURCE)] ? $::env(EP_SOURCE) : "cells"}]
set steps [expr {[info exists ::env(EP_STEPS)] ? $::env(EP_STEPS) : "synth views"}]
set status 0
if {![llength $cells] && ![llength $slices] && ![llength $chains]} {
    puts stderr "batch: EP_CELLS, EP_SLICES and EP_CHAINS name no cell"
    set status 1
}

# time one step of one cell
proc timed {cell step script} {
    set start [::tcl::clock::milliseconds]
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "batch: $message"
        return 0
    }
    puts [format "time: %-14s %-5s %.2f s" $cell $step [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
    return 1
}

# a script error must fail the run, because Magic itself exits 0
if {[catch {
    foreach cell $cells {
        set mag [file join $out mag $cell.mag]
        file mkdir [file dirname $mag]
        if {"synth" in $steps && ![timed $cell synth {ep::synth [file join $source $cell.spice] -out $mag}]} {
            set status 1
            continue
        }
        if {"views" in $steps && ![timed $cell views {ep::views $cell -out $out -extract 0}]} {
            set status 1
        }
    }
    foreach slice $slices {
        set mag [file join $out mag $slice.mag]
        if {![timed $slice slice {ep::slice [file join cells $slice.spice] -out $mag}]} {
            set status 1
            continue
        }
        if {![timed $slice views {ep::views $slice -out $out -extract 0}]} {
            set status 1
        }
    }
    # chains as triples: the chain, its stage and the count of stages
    if {[llength $chains] % 3} {
        error "EP_CHAINS holds the chain, its stage and the count of stages for each chain"
    }
    foreach {chain stage count} $chains {
        set mag [file join $out mag $chain.mag]
        if {![timed $chain slice {ep::slice [file join cells $stage.spice] -stages $count -out $mag}]} {
            set status 1
            continue
        }
        if {![timed $chain views {ep::views $chain -out $out -extract 0}]} {
            set status 1
        }
    }
} message]} {
    puts stderr "batch: $message"
    set status 1
}
exit $status
