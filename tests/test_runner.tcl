# test runner tests

source [file join [file dirname [info script]] harness.tcl]
set runner [file join $::harness_root tests all.tcl]
set cases [file join $::harness_root tests cases runner]

puts "a test file that stops before its totals"
set crash [file join $cases test_crash.tcl]
set status [catch {exec tclsh $runner -j 1 $crash 2>@1} output]
test runner_crash_fails {list $status [regexp -line {^FAIL test_crash.tcl: stopped before its totals line$} $output]} {1 1}
test runner_crash_totals {regexp -line {^1 passed, 1 failed$} $output} 1

puts "a test file that prints no result"
set status [catch {exec tclsh $runner -j 1 [file join $cases test_silent.tcl] 2>@1} output]
test runner_silent_fails {list $status [regexp -line {^FAIL test_silent.tcl: no test result$} $output]} {1 1}

puts "two files side by side"
# The slow file starts first; with two jobs the quick one ends and is
# reported before it, with one job after it. Both orders count the same.
set files [list [file join $cases test_slow.tcl] [file join $cases test_quick.tcl]]
set status [catch {exec tclsh $runner -j 2 {*}$files 2>@1} parallel]
test runner_parallel_passes {list $status [regexp -line {^3 passed, 0 failed$} $parallel]} {0 1}
test runner_parallel_order {expr {[string first "== test_quick.tcl" $parallel] < [string first "== test_slow.tcl" $parallel]}} 1
set status [catch {exec tclsh $runner -j 1 {*}$files 2>@1} serial]
test runner_serial_order {expr {[string first "== test_slow.tcl" $serial] < [string first "== test_quick.tcl" $serial]}} 1
test runner_serial_totals {regexp -line {^3 passed, 0 failed$} $serial} 1
test runner_reports_time {regexp -line {^== test_slow.tcl \([0-9.]+ s\)$} $parallel} 1

puts "a garbled count of jobs"
test runner_jobs_zero {list [catch {exec tclsh $runner -j 0 [file join $cases test_quick.tcl] 2>@1} output] [lindex [split $output \n] 0]} \
    {1 {all.tcl: -j takes a count of at least 1, not '0'}}
test runner_jobs_word {list [catch {exec tclsh $runner -j two [file join $cases test_quick.tcl] 2>@1} output] [lindex [split $output \n] 0]} \
    {1 {all.tcl: -j takes a count of at least 1, not 'two'}}

harness_done
