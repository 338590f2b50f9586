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

# write a result dict through a temporary file
proc char::write_results {target results} {
    spill $target.part "$results\n"
    file rename -force $target.part $target
}

# Characterise and write the results as a Tcl dict. A sequential cell
# may run one part at a time into CELL.PART.part, and merge then joins
# the parts into CELL.dict.
proc char::main {arguments} {
    variable root
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER ?PART|merge?"
        exit 2
    }
    lassign $arguments cell corner part
    set started [clock milliseconds]
    set base [file join $root build char $corner]
    if {[catch {
        if {$part eq ""} {
            puts "char: $cell at $corner"
            set results [run $cell $corner [file join $base $cell]]
            set written $cell.dict
        } elseif {$part eq "merge"} {
            set parts {}
            foreach name [seq_parts $cell] {
                dict set parts $name [slurp [file join $base $cell.$name.part] "the part $name of $cell at $corner,"]
            }
            set results [seq_merge $cell $corner $parts]
            set written $cell.dict
        } else {
            if {[dict get [char::cell $cell] kind] eq "combinational"} {
                error "$cell is combinational and has no parts"
            }
            puts "char: $cell at $corner, part $part"
            set results [seq_characterise $cell $corner [file join $base $cell.$part] $part]
            set written $cell.$part.part
        }
        write_results [file join $base $written] $results
    } message]} {
        puts stderr "char: error: $message"
        exit 1
    }
    puts "char: $cell at $corner written to build/char/$corner/$written in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    char::main $argv
}
