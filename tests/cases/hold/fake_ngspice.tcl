# stand-in for ngspice in the runner tests

# print the start of a log, then end as HOLD_FAKE says
puts "hold case 0 near"
puts "near0_at            =  3.599996e+00"
if {$::env(HOLD_FAKE) eq "status"} {
    exit 1
}
