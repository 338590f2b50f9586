# batch synthesis and views

lappend auto_path [file dirname [file normalize [info script]]]
package require ep

set out [expr {[info exists ::env(EP_OUT)] ? $::env(EP_OUT) : ""}]
set cells [expr {[info exists ::env(EP_CELLS)] ? $::env(EP_CELLS) : ""}]
set steps [expr {[info exists ::env(EP_STEPS)] ? $::env(EP_STEPS) : "synth views"}]
set status 0
if {![llength $cells]} {
    puts stderr "batch: EP_CELLS names no cell"
    set status 1
}

foreach cell $cells {
    set mag [file join $out mag $cell.mag]
    file mkdir [file dirname $mag]

    # synthesise
    if {"synth" in $steps} {
        set start [::tcl::clock::milliseconds]
        if {[catch {ep::synth [file join cells $cell.spice] -out $mag} message]} {
            puts stderr "batch: $message"
            set status 1
            continue
        }
        puts [format "time: %s synth %.2f s" $cell [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
    }

    # write views
    if {"views" in $steps} {
        set start [::tcl::clock::milliseconds]
        if {[catch {ep::views $cell -out $out -extract 0} message]} {
            puts stderr "batch: $message"
            set status 1
            continue
        }
        puts [format "time: %s views %.2f s" $cell [expr {([::tcl::clock::milliseconds] - $start) / 1000.0}]]
    }
}
exit $status
