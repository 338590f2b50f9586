# a test file that takes 2 s before its one result

source [file join [file dirname [info script]] .. .. harness.tcl]
after 2000
test runner_slow {expr {2 + 2}} 4
harness_done
