#!/usr/bin/env tclsh
# characterise one cell at one corner

set here [file dirname [file normalize [info script]]]
foreach part {setup logic deck results wave sequential} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable program ngspice
}

# run the deck of a cell in its own folder and return the results
proc char::run {cell corner folder} {
    variable program
    if {[dict get [char::cell $cell] kind] ne "combinational"} {
        return [seq_characterise $cell $corner $folder]
    }
    set jobs [jobs $cell]
    set text [deck $cell $corner $jobs]
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
    spill [file join $folder .spiceinit] "set num_threads=1\n"
    spill [file join $folder $cell.sp] $text

    # one ngspice process with one thread runs every job
    set log [file join $folder $cell.log]
    set here [pwd]
    cd $folder
    set status [catch {exec $program -b $cell.sp >& $log} message]
    cd $here
    set output [slurp $log "the ngspice log of $cell,"]
    if {$status} {
        error "ngspice failed on $cell at $corner (log $log): $message"
    }
    return [collect $cell $corner $jobs $output]
}

# characterise and write the results as a Tcl dict
proc char::main {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER"
        exit 2
    }
    lassign $arguments cell corner
    set folder [file join $root build char $corner $cell]
    set started [clock milliseconds]
    puts "char: $cell at $corner"
    if {[catch {run $cell $corner $folder} results]} {
        puts stderr "char: error: $results"
        exit 1
    }
    set target [file join $root build char $corner $cell.dict]
    spill $target.part "$results\n"
    file rename -force $target.part $target
    puts "char: $cell at $corner written to build/char/$corner/$cell.dict in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
