#!/usr/bin/env tclsh
# Test runner: runs the test files as parallel jobs, one tclsh process a
# file, each in the run folder that the file names for itself, and prints
# each file's results as it ends. Usage: tclsh tests/all.tcl ?-j JOBS? ?FILE ...?
# JOBS defaults to the count of cores that nproc reports.

set root [file normalize [file join [file dirname [info script]] ..]]
set misses {}
if {[file exists $root/tests/misses]} {
    set fd [open $root/tests/misses]
    foreach line [split [read $fd] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $fd
}

# command line: a count of jobs and the files
set jobs ""
set files {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-j"} {
        incr index
        set jobs [lindex $argv $index]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "all.tcl: -j takes a count of at least 1, not '$jobs'"
            exit 2
        }
    } else {
        lappend files [file normalize $word]
    }
}
if {$jobs eq ""} {
    if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr "all.tcl: nproc gave no count of cores ($jobs); give one with -j"
        exit 2
    }
}
if {![llength $files]} {
    set files [lsort [glob -directory $root/tests test_*.tcl]]
}

set passed 0
set failed 0
set missed {}
set queue $files
set running {}
set started [clock milliseconds]

# the results of one file, printed as one block
proc report {file out seconds} {
    global passed failed missed misses
    puts "== [file tail $file] ([format %.1f $seconds] s)"
    set seen 0
    set totals 0
    foreach line [split $out \n] {
        if {[regexp {^PASS ([^:\s]+)} $line -> name]} {
            incr passed
            incr seen
            puts $line
        } elseif {[regexp {^FAIL ([^:\s]+)} $line -> name]} {
            incr seen
            if {$name in $misses} {
                lappend missed $name
                puts "MISS[string range $line 4 end]"
            } else {
                incr failed
                puts $line
            }
        } elseif {[regexp {^\d+ passed, \d+ failed$} $line]} {
            set totals 1
        } elseif {$line ne ""} {
            puts "  $line"
        }
    }

    # a file that reports nothing, or stops before its totals, has crashed
    if {$seen == 0} {
        incr failed
        puts "FAIL [file tail $file]: no test result"
    } elseif {!$totals} {
        incr failed
        puts "FAIL [file tail $file]: stopped before its totals line"
    }
    flush stdout
}

# start the next file of the queue
proc launch {} {
    global queue running
    set file [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    fconfigure $channel -blocking 0 -translation auto
    dict set running $channel [dict create file $file out "" started [clock milliseconds]]
    fileevent $channel readable [list collect $channel]
}

# read what a file prints; at its end, report it and start another
proc collect {channel} {
    global running queue done
    set data [read $channel]
    dict with running $channel {append out $data}
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    # a file that exits non-zero is judged by its lines
    catch {close $channel}
    set job [dict get $running $channel]
    dict unset running $channel
    report [dict get $job file] [dict get $job out] [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    if {[llength $queue]} {
        launch
    } elseif {![dict size $running]} {
        set done 1
    }
}

puts "running [llength $files] test files, $jobs at a time"
flush stdout
for {set count 0} {$count < $jobs && [llength $queue]} {incr count} {
    launch
}
if {[dict size $running]} {
    vwait done
}

# listed misses that now pass stay listed until removed
foreach name $misses {
    if {$name ni $missed} {
        puts "note: listed miss $name did not fail"
    }
}
if {[llength $missed]} {
    puts "misses (listed in tests/misses, not counted as failures): [join $missed {, }]"
}
puts [format "run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
