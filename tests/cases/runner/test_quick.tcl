# a test file with two results at once

source [file join [file dirname [info script]] .. .. harness.tcl]
test runner_quick_one {expr {1 + 1}} 2
test runner_quick_two {string length ab} 2
harness_done
