# hand figure of the dynamic hold

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char hold.tcl]

set cases [file join $::harness_root tests cases hold]
set scratch [file join $::harness_root build tests hold]
set netlist [file join $::harness_root build extracted ep_tspc_dff.spice]
file mkdir $scratch

# run a deck with its placeholders filled and read its printed figures
proc hold_hand_run {name values} {
    set text [char::slurp [file join $::cases $name.sp] "the deck"]
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text placeholder]} {
        error "$name.sp has the placeholder $placeholder, which the test does not fill"
    }
    char::spill [file join $::scratch .spiceinit] "set num_threads=1\n"
    char::spill [file join $::scratch $name.sp] $text
    set here [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name.sp: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+_(pa|v|ff|us)) = (\S+)$} $line -> figure - value]} {
            if {![string is double -strict $value]} {
                error "$name.sp: cannot read '$line'"
            }
            dict set figures $figure $value
        }
    }
    return $figures
}

# devices and capacitors of node x in the extracted netlist
# A device's geometry is returned with the side on x (or on y for the
# device whose gate is on x) as its drain.
proc hold_hand_node {path} {
    set devices {}
    set wiring 0.0
    foreach line [split [char::slurp $path "the extracted netlist"] \n] {
        if {[regexp {^Cw\d+ (\S+) (\S+) (\S+)$} $line -> a b value] && "x" in [list $a $b]} {
            set wiring [expr {$wiring + $value}]
            continue
        }
        if {![regexp {^X\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_g5v0d10v5 (.*)$} $line -> drain gate source - kind rest]} continue
        set geometry [dict create]
        foreach item $rest {
            lassign [split $item =] key value
            dict set geometry $key $value
        }
        if {$gate eq "x"} {
            set name mn2
            set side y
        } elseif {$kind eq "p" && $gate eq "CLK" && "x" in [list $drain $source]} {
            set name mp2
            set side x
        } elseif {$kind eq "n" && $gate eq "D" && "x" in [list $drain $source]} {
            set name mn1
            set side x
        } else {
            continue
        }
        if {$source eq $side} {
            set geometry [dict merge $geometry [dict create ad [dict get $geometry as] as [dict get $geometry ad] \
                pd [dict get $geometry ps] ps [dict get $geometry pd]]]
        }
        dict set devices $name [join [lmap key {w l ad pd as ps} {string cat $key = [dict get $geometry $key]}]]
    }
    if {[lsort [dict keys $devices]] ne {mn1 mn2 mp2}} {
        error "$path: found [lsort [dict keys $devices]] on node x, not mn1, mn2 and mp2"
    }
    return [list $devices [expr {$wiring * 1e15}]]
}

puts "simulated hold of ep_tspc_dff with CLK high and a stored 1"
set rows [char::read_hold_rows [char::slurp [file join $::harness_root doc dynamic_hold.md] "the dynamic hold report"]]
set least {}
foreach row $rows {
    if {[dict get $row cell] ne "ep_tspc_dff" || [dict get $row phase] ne "high" || [dict get $row value] != 1} continue
    if {$least eq "" || [dict get $row ns] < [dict get $least ns]} {
        set least $row
    }
}
set process [dict get $least process]
set simulated [expr {[dict get $least ns] * 1e-9}]
puts [format "  least at %s, %.1f us" $process [expr {$simulated * 1e6}]]
test hold_hand_simulated_measured {dict get $least bound} 0

puts "node X at $process and 100 C"
# C is the wiring of x in the extracted netlist plus the capacitance that
# a 1 MHz AC source at 0 V sees into each device terminal on X, with the
# other terminals at their levels during the hold and each device's
# extracted junction geometry. V is XMN2's threshold from the model at
# Vds 3.6 V and Vbs 0, the gate voltage from which XMN2 discharges Y in
# far less time than the hold. I_off is XMP2's drain current with gate
# and source at VDD and the drain at 0 V, junction leakage included.
lassign [hold_hand_node $netlist] devices wiring
set node [hold_hand_run x_node [dict create PDK_ROOT $::env(PDK_ROOT) PROCESS $process \
    MN2 [dict get $devices mn2] MP2 [dict get $devices mp2] MN1 [dict get $devices mn1]]]
set capacitance [expr {($wiring + [dict get $node gate_ff] + [dict get $node mp2_ff] + [dict get $node mn1_ff]) * 1e-15}]
set threshold [dict get $node vth_v]
set leakage [expr {[dict get $node ioff_pa] * 1e-12}]
set hand [expr {$capacitance * $threshold / $leakage}]
puts [format "  C %.3f fF (wiring %.3f, XMN2 gate %.3f, XMP2 drain %.3f, XMN1 drain %.3f)" [expr {$capacitance * 1e15}] \
    $wiring [dict get $node gate_ff] [dict get $node mp2_ff] [dict get $node mn1_ff]]
puts [format "  V %.3f V, I_off %.3f pA, XMN1 with X at 0.1 V %.1f pA" $threshold [dict get $node ioff_pa] [dict get $node mn1_pa]]
puts [format "  hand C V / I_off %.1f us, simulated %.1f us (%+.0f %%)" [expr {$hand * 1e6}] [expr {$simulated * 1e6}] \
    [expr {($simulated / $hand - 1) * 100}]]

# check that the figures are of the expected order
test hold_hand_capacitance {expr {$capacitance > 1e-15 && $capacitance < 10e-15}} 1
test hold_hand_threshold {expr {$threshold > 0.3 && $threshold < 1.2}} 1

# compare with the simulation
# Within 35 % of the hand figure, which a factor of 2 would leave.
test hold_hand_dff_high_1 {expr {abs($simulated - $hand) <= 0.35 * $hand}} 1

# check what holds X down
# The hand figure assumes that X rises to XMN2's threshold before Y
# falls. XMN1 works against XMP2, and where it leaks more with X only
# 0.1 V up, X stops below that.
test hold_hand_mn1_outleaks_mp2 {expr {[dict get $node mn1_pa] > [dict get $node ioff_pa]}} 1

puts "level of X while ep_tspc_dff holds a 1 at $process"
# The deck repeats the report's run up to 1.5 times its hold and reads X
# and Y when Q leaves its rail.
set level [hold_hand_run x_level [dict create PDK_ROOT $::env(PDK_ROOT) PROCESS $process NETLIST $netlist \
    STOP [format %.6gu [expr {$simulated * 1.5e6}]]]]
puts [format "  Q left after %.1f us, X at most %.3f V and %.3f V then, Y %.3f V then" [dict get $level held_us] \
    [dict get $level x_top_v] [dict get $level x_leave_v] [dict get $level y_leave_v]]
test hold_hand_rerun {expr {abs([dict get $level held_us] * 1e-6 - $simulated) <= 0.05 * $simulated}} 1
test hold_hand_x_below_threshold {expr {[dict get $level x_top_v] < $threshold / 2}} 1

harness_done
