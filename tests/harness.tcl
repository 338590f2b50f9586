# test harness

set ::harness_passed 0
set ::harness_failed 0
set ::harness_root [file normalize [file join [file dirname [info script]] ..]]

proc harness_result {name ok detail} {
    if {$ok} {
        incr ::harness_passed
        puts "PASS $name"
    } else {
        incr ::harness_failed
        puts "FAIL $name: $detail"
    }
    flush stdout
}

# compare the value of a script with the expected one
proc test {name script expected} {
    if {[catch {uplevel 1 $script} got]} {
        harness_result $name 0 "error: $got"
        return
    }
    harness_result $name [expr {$got eq $expected}] "got {$got}, expected {$expected}"
}

# expect an error whose message matches a glob pattern
proc test_error {name script pattern} {
    if {![catch {uplevel 1 $script} got]} {
        harness_result $name 0 "no error, got {$got}"
        return
    }
    harness_result $name [string match $pattern $got] "message {$got} does not match {$pattern}"
}

# the lines that a script prints with puts, as a list
proc printed {script} {
    set ::harness_printed {}
    rename ::puts ::harness_puts
    proc ::puts {args} {
        set words [lsearch -all -inline -not -exact $args -nonewline]
        if {[llength $words] == 2 && [lindex $words 0] ne "stdout"} {
            return [::harness_puts {*}$args]
        }
        lappend ::harness_printed [lindex $args end]
    }
    set status [catch {uplevel 1 $script} result options]
    rename ::puts {}
    rename ::harness_puts ::puts
    if {$status} {return -options $options $result}
    return $::harness_printed
}

# print the totals of one test file
proc harness_done {} {
    puts "$::harness_passed passed, $::harness_failed failed"
    exit [expr {$::harness_failed > 0}]
}
