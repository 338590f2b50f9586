# bench runner tests

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root benches run_bench.tcl]

set cases [file join $::harness_root tests cases benches]
set runner [file join $::harness_root benches run_bench.tcl]
set capture [file join $::harness_root benches tspc_capture.sp]

# text of a file
proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

puts "refused runs"
test_error bench_missing_deck {bench::run [file join $cases missing.sp] tt} "cannot read deck *missing.sp"
test_error bench_nokit {bench::run $capture nokit} "unknown corner 'nokit': the benches run at tt, ss, ff, sf, fs"
test_error bench_nokit_script {exec tclsh $runner $capture nokit} "*error: unknown corner 'nokit'*"
test_error bench_kit_section {bench::fill "@VDD@" hh} "unknown corner 'hh'*"

# ngspice is looked up on a PATH that holds nothing
set empty [file join $::harness_root build benches empty]
file mkdir $empty
set path $::env(PATH)
set ::env(PATH) $empty
array unset ::auto_execs
test_error bench_no_ngspice {bench::run $capture tt} "ngspice is not on PATH"
set ::env(PATH) $path
array unset ::auto_execs

puts "corner settings"
set filled [bench::fill [slurp $capture] ff]
test bench_ff_fill {bench::fill "@SECTION@ @VDD@ @TEMP@ @AND_LOW@ @AND_HIGH@" ff} "ff 3.6 -40 1.38 2.44"
test bench_ff_capture {list [regexp {\n\.temp -40\n} $filled] [regexp {\n\.param vdd = 3\.6 } $filled]} {1 1}
test_error bench_ff_mm {bench::fill [slurp $capture] ff_mm} "unknown corner 'ff_mm'*"

# read the corners of the sign-off files
set signoff {}
foreach file {ep_weave.limits.toml ep_weave_corners.toml} {
    set inside 0
    foreach line [split [slurp [file join $::harness_root signoff $file]] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[corner]]}}]
        } elseif {$inside && [regexp {^(\w+) = "?([^"]*)"?$} $line -> key value]} {
            if {$key eq "name"} {
                set name $value
            } else {
                dict set signoff $name $key $value
            }
        }
    }
}

# match each with the runner's corner
test bench_signoff_corners {lsort [dict keys $signoff]} [lsort [dict keys $bench::corners]]
dict for {name settings} $signoff {
    test bench_signoff_$name {
        set corner [bench::corner $name]
        list [dict get $corner section] [dict get $corner vdd] [dict get $corner temp]
    } [list [dict get $settings process] [dict get $settings vdd] [dict get $settings temp]]
}

puts "reading ngspice output"
set names [bench::expected [slurp $capture]]
test bench_names {llength $names} 20
test bench_parse {dict get [bench::parse [slurp [file join $cases capture_tt.txt]] $names] dff_fast_fall_ps} 2.882771e+02
test_error bench_garbled {bench::parse [slurp [file join $cases garbled.txt]] $names} "cannot parse line 'dff_fast_fall_ps = 2.882771e+O2'"
test_error bench_missing_figure {bench::parse [slurp [file join $cases capture_tt.txt]] [linsert $names end dff_fast_hold_ps]} "figure dff_fast_hold_ps is missing*"
test_error bench_failed_text {bench::parse "rise = failed" rise} "ngspice reports: rise = failed"

puts "small decks through ngspice"
test_error bench_failed_measurement {bench::run [file join $cases failed.sp] tt} "*ngspice reports: Error: measure  late*out of interval*"
test_error bench_failing_figure {exec tclsh $runner [file join $cases failing.sp] tt} "*tt rc_pass = 0*tt: failing figures: rc_pass*"

# Hand figure of the trip point of stage 1 at tt. With CLK low, MP2 (gate
# at 0 V) works in its linear region and MP1 alone sets the pull-up
# current while it stays saturated, so the trip point is where the
# square-law currents of MP1 and MN1 match at X = VDD/2:
#   kn/2 (V - Vtn)^2 = kp/2 (VDD - V - |Vtp|)^2.
# The constants come from two points of each device's drain current,
# read once from ngspice operating points at tt and 25 C, one device per
# run, with |Vds| = 1.65 V: MN1 (W 0.42 um) 28.904 uA at Vgs 1.5 V and
# 52.583 uA at 1.9 V; MP1 (W 2.0 um) 32.689 uA at |Vgs| 1.5 V and
# 74.902 uA at 1.9 V. Under the square law sqrt(I) is linear in Vgs.
proc square_law {v1 i1 v2 i2} {
    set slope [expr {(sqrt($i2) - sqrt($i1)) / ($v2 - $v1)}]
    return [list [expr {2 * $slope * $slope}] [expr {$v1 - sqrt($i1) / $slope}]]
}
lassign [square_law 1.5 28.904e-6 1.9 52.583e-6] kn vtn
lassign [square_law 1.5 32.689e-6 1.9 74.902e-6] kp vtp
set ratio [expr {sqrt($kp / $kn)}]
set hand [expr {($vtn + $ratio * (3.3 - $vtp)) / (1 + $ratio)}]
puts [format "hand: kn %.1f uA/V2, Vtn %.3f V, kp %.1f uA/V2, |Vtp| %.3f V, trip %.3f V" \
    [expr {$kn * 1e6}] $vtn [expr {$kp * 1e6}] $vtp $hand]

# check that MP1 stays saturated
# MP2's drop d follows from I = kp ((1.65 - |Vtp|) d + d^2/2), its source
# being 1.65 V + d and its gate 0 V; body effect is left out.
set current [expr {$kn / 2 * ($hand - $vtn) ** 2}]
set overdrive [expr {1.65 - $vtp}]
set drop [expr {-$overdrive + sqrt($overdrive ** 2 + 2 * $current / $kp)}]
puts [format "hand: %.1f uA, MP2 drops %.3f V, MP1 |Vds| %.3f V against Vov %.3f V" \
    [expr {$current * 1e6}] $drop [expr {3.3 - 1.65 - $drop}] [expr {3.3 - $hand - $vtp}]]
test bench_hand_mp1_saturated {expr {3.3 - 1.65 - $drop > 3.3 - $hand - $vtp}} 1

puts "second opinion on the trip point (tspc_levels.sp at tt)"
set figures [bench::run [file join $::harness_root benches tspc_levels.sp] tt]
set trip [dict get $figures trip_v]
puts [format "simulated trip %.3f V, hand %.3f V" $trip $hand]
test bench_trip_hand {expr {abs($trip - $hand) < 0.1}} 1

puts "second opinion on a delay (tspc_capture.sp at tt)"
# Hand figure of the Q_N inverter of ep_tspc_dff falling as Q rises, by
# the alpha-power law of Sakurai and Newton for a ramp input:
#   t = (1/2 - (1 - Vt/VDD) / (1 + alpha)) tT + C VDD / (2 I0).
# Vt and alpha of the 1.0 um NMOS come from its current at gate voltages
# of 1.5, 2.4 and 3.3 V (tests/cases/benches/nfet_drive.sp), I0 is the
# last of them, tT is the bench's 20 to 80 % rise of Q over 0.6, and C
# is the 10 fF load alone, leaving out the inverter's own capacitance.
proc alpha_fit {low mid high} {
    set target [expr {log($mid / $low) / log($high / $mid)}]
    set lower 0.0
    set upper 1.49
    for {set step 0} {$step < 60} {incr step} {
        set vt [expr {($lower + $upper) / 2}]
        set gap [expr {log((2.4 - $vt) / (1.5 - $vt)) / log((3.3 - $vt) / (2.4 - $vt)) - $target}]
        if {$gap > 0} {set upper $vt} else {set lower $vt}
    }
    return [list $vt [expr {log($high / $mid) / log((3.3 - $vt) / (2.4 - $vt))}]]
}
set drive [bench::run [file join $cases nfet_drive.sp] tt]
lassign [alpha_fit [dict get $drive low_ua] [dict get $drive mid_ua] [dict get $drive high_ua]] vt alpha
set figures [bench::run $capture tt]
set ramp [expr {[dict get $figures q_rise_ps] / 0.6}]
set hand [expr {(0.5 - (1 - $vt / 3.3) / (1 + $alpha)) * $ramp + 10e-15 * 3.3 / (2 * [dict get $drive high_ua] * 1e-6) * 1e12}]
set simulated [dict get $figures qn_fall_ps]
puts [format "  Vt %.3f V, alpha %.3f, ramp %.1f ps: hand %.1f ps, simulated %.1f ps" $vt $alpha $ramp $hand $simulated]
# within 30 % of the hand figure, which a factor of 2 or the rising edge
# of Q_N (118 ps at tt) would leave
test bench_delay_hand {expr {abs($simulated - $hand) <= 0.3 * $hand}} 1

puts "second opinion on the stated GDI AND levels (gdi_and_levels.sp)"
# The runner states each level to 10 mV, so the deck must agree within it.
foreach corner [dict keys $bench::corners] {
    set figures [bench::run [file join $cases gdi_and_levels.sp] $corner]
    set stated [bench::corner $corner]
    set low [dict get $figures and_low_v]
    set high [dict get $figures and_high_v]
    puts [format "  %s: deck %.3f / %.3f V, stated %s / %s V" $corner $low $high \
        [dict get $stated and_low] [dict get $stated and_high]]
    test bench_and_levels_$corner {
        expr {abs($low - [dict get $stated and_low]) < 0.01 && abs($high - [dict get $stated and_high]) < 0.01}
    } 1
}

harness_done
