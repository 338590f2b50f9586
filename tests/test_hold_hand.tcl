# hand figure of the dynamic hold

source [file join [file dirname [info script]] harness.tcl]
source [file join $::harness_root char hold.tcl]

set cases [file join $::harness_root tests cases hold]
set scratch [file join $::harness_root build tests hold_hand]
set netlist [file join $::harness_root build extracted ep_tspc_dff.spice]
file mkdir $scratch

# run a deck with its placeholders filled and return its output
proc hold_hand_output {name values} {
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
    return $output
}

# run a deck with its placeholders filled and read its printed figures
proc hold_hand_run {name values} {
    set output [hold_hand_output $name $values]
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

# one device of the extracted netlist
# The device is named by its type, its gate and the nets of its two
# diffusions. Its instance name and geometry are returned, the geometry
# with the side on near as its drain.
proc hold_hand_device {path type gate near far} {
    set found {}
    foreach line [split [char::slurp $path "the extracted netlist"] \n] {
        if {![regexp {^(X\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet_g5v0d10v5 (.*)$} $line -> name drain on source - kind rest]} continue
        if {$kind ne $type || $on ne $gate || [lsort [list $drain $source]] ne [lsort [list $near $far]]} continue
        set geometry [dict create]
        foreach item $rest {
            lassign [split $item =] key value
            dict set geometry $key $value
        }
        if {$source eq $near} {
            set geometry [dict merge $geometry [dict create ad [dict get $geometry as] as [dict get $geometry ad] \
                pd [dict get $geometry ps] ps [dict get $geometry pd]]]
        }
        lappend found [list [string tolower $name] [join [lmap key {w l ad pd as ps} {string cat $key = [dict get $geometry $key]}]]]
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] ${type}fets with gate $gate between $near and $far, not one"
    }
    return [lindex $found 0]
}

# wiring capacitance of a net in fF, leaving out the capacitors to the nets in skip
proc hold_hand_wiring {path net {skip {}}} {
    set wiring 0.0
    foreach line [split [char::slurp $path "the extracted netlist"] \n] {
        if {![regexp {^Cw\d+ (\S+) (\S+) (\S+)$} $line -> a b value]} continue
        if {$net ni [list $a $b]} continue
        set other [expr {$a eq $net ? $b : $a}]
        if {$other in $skip} continue
        set wiring [expr {$wiring + $value}]
    }
    if {$wiring == 0.0} {
        error "$path: no wiring capacitance on net $net"
    }
    return [expr {$wiring * 1e15}]
}

# the least CLK high hold of a cell holding a 1 in the report, with D
# moved to 0 after the edge as in the decks here
proc hold_hand_least {cell} {
    set least {}
    foreach row [char::read_hold_rows [char::slurp [file join $::harness_root doc dynamic_hold.md] "the dynamic hold report"]] {
        if {[dict get $row cell] ne $cell || [dict get $row phase] ne "high" || [dict get $row value] != 1 || [dict get $row data] != 0} continue
        if {$least eq "" || [dict get $row ns] < [dict get $least ns]} {
            set least $row
        }
    }
    if {$least eq ""} {
        error "the report has no CLK high hold of $cell with a stored 1"
    }
    return $least
}

puts "simulated hold of ep_tspc_dff with CLK high and a stored 1"
set least [hold_hand_least ep_tspc_dff]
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

puts "node Y of ep_tspc_dff leaking with CLK high at $process"
# Y starts at VDD and falls through XMN2, whose gate X is taken at 0 V,
# and XMN3, which CLK holds on. The end level is the Y at which Q leaves
# its rail in a DC sweep of stage 3 and the output inverter. I(V) is the
# current drawn from Y by the copies of its devices with Y driven to V,
# and C(V) the capacitance that a 1 MHz AC source there sees into them,
# plus the wiring of y. t is the trapezoid sum of C dV / I over 20 mV
# steps from VDD down to the end level.
set vdd [char::hold_setting vdd]
set leave [format %.6g [expr {(1 - [char::hold_setting share]) * $vdd}]]
set values [dict create PDK_ROOT $::env(PDK_ROOT) PROCESS $process TEMP [char::hold_setting temp] VDD $vdd LEAVE $leave]

# find the devices of stages 2 and 3 and the output inverter
set copies {MN2 {n x y n2} MN3 {n CLK n2 VSS} MP3 {p CLK y VDD} MP4 {p y qi VDD} MN5 {n y n3 VSS}
    MN4 {n CLK qi n3} MP5 {p qi Q VDD} MN6 {n qi Q VSS}}
dict for {key device} $copies {
    dict set values $key [lindex [hold_hand_device $netlist {*}$device] 1]
}

# list the levels of Y from VDD down to the floor
set floor 0.5
set steps [expr {round(($vdd - $floor) / 0.02)}]
set grid {}
for {set k 0} {$k <= $steps} {incr k} {
    lappend grid [format %.4g [expr {$vdd - ($vdd - $floor) * $k / $steps}]]
}
dict set values LEVELS $grid

# read the end level and each level's current and capacitance
set output [hold_hand_output y_leak $values]
set levels {}
set row {}
foreach line [split $output \n] {
    if {![regexp {^(current|capacitance) (.*)$} $line -> kind figures]} continue
    if {[llength $figures] != 4 || [lsearch -not [lmap item $figures {string is double -strict $item}] 1] >= 0} {
        error "y_leak.sp: cannot read '$line'"
    }
    if {$kind eq "current"} {
        set row $figures
    } elseif {[llength $row] == 4 && [lindex $row 0] == [lindex $figures 0]} {
        lappend levels [concat $row [lrange $figures 1 end]]
        set row {}
    } else {
        error "y_leak.sp: '$line' follows no current at its level"
    }
}
if {[llength $levels] != $steps + 1} {
    error "y_leak.sp printed [llength $levels] levels, not [expr {$steps + 1}]"
}
if {![regexp -line {^end_v = (\S+)$} $output -> end] || ![string is double -strict $end]} {
    error "y_leak.sp: Q did not leave its rail in the sweep of Y"
}
if {$end <= $floor || $end >= $vdd} {
    error "y_leak.sp: the end level $end V is outside $floor V to $vdd V"
}

# sum C dV / I from VDD down to the end level
set wiring_y [hold_hand_wiring $netlist y]
set hand_y 0.0
set previous {}
foreach row $levels {
    lassign $row volts stack mp3 gates stack_ff mp3_ff gates_ff
    set current [expr {($stack + $mp3 + $gates) * 1e-12}]
    set capacitance [expr {($wiring_y + $stack_ff + $mp3_ff + $gates_ff) * 1e-15}]
    set now [list $volts [expr {$capacitance / $current}] $current $capacitance $mp3]
    if {$previous ne ""} {
        lassign $previous high high_ratio
        set low [expr {max($volts, $end)}]
        set low_ratio [expr {$high_ratio + ([lindex $now 1] - $high_ratio) * ($high - $low) / ($high - $volts)}]
        set hand_y [expr {$hand_y + ($high_ratio + $low_ratio) / 2 * ($high - $low)}]
        if {$volts <= $end} break
    } else {
        set top $row
        set top_current $current
        set top_capacitance $capacitance
    }
    set previous $now
}
lassign $now - - end_current end_capacitance end_mp3
puts [format "  Q leaves its rail at Y %.3f V" $end]
puts [format "  C %.3f fF at VDD, %.3f fF at the end (wiring %.3f, XMN2 drain %.3f, XMP3 drain %.3f, XMP4 and XMN5 gates %.3f at VDD)" \
    [expr {$top_capacitance * 1e15}] [expr {$end_capacitance * 1e15}] $wiring_y [lindex $top 4] [lindex $top 5] [lindex $top 6]]
puts [format "  I %.1f pA at VDD, %.1f pA at the end (XMP3 %+.2f pA there)" [expr {$top_current * 1e12}] \
    [expr {$end_current * 1e12}] $end_mp3]
puts [format "  hand integral %.1f us, simulated %.1f us (%+.0f %%)" [expr {$hand_y * 1e6}] [expr {$simulated * 1e6}] \
    [expr {($simulated / $hand_y - 1) * 100}]]

# compare the end level with the rerun
# Y when Q left its rail in the rerun must lie within 0.1 V of the sweep's level.
test hold_hand_y_end {expr {abs([dict get $level y_leave_v] - $end) <= 0.1}} 1

# compare with the simulation
# Within 35 % of the hand figure, which a factor of 2 would leave.
test hold_hand_dff_high_y {expr {abs($simulated - $hand_y) <= 0.35 * $hand_y}} 1

# compare with the run that keeps D at 1
# XMN1 then holds X at 0 V, as the hand figure takes it. Within 35 %.
set kept {}
foreach row [char::read_hold_rows [char::slurp [file join $::harness_root doc dynamic_hold.md] "the dynamic hold report"]] {
    if {[dict get $row cell] eq "ep_tspc_dff" && [dict get $row phase] eq "high" && [dict get $row value] == 1 &&
        [dict get $row data] == 1 && [dict get $row process] eq $process} {
        set kept $row
    }
}
if {$kept eq "" || [dict get $kept bound]} {
    error "the report has no ended CLK high hold of ep_tspc_dff at $process with a stored 1 and D at 1"
}
set simulated_kept [expr {[dict get $kept ns] * 1e-9}]
puts [format "  hand integral %.1f us, simulated with D kept at 1 %.1f us (%+.0f %%)" [expr {$hand_y * 1e6}] \
    [expr {$simulated_kept * 1e6}] [expr {($simulated_kept / $hand_y - 1) * 100}]]
test hold_hand_dff_high_y_kept {expr {abs($simulated_kept - $hand_y) <= 0.35 * $hand_y}} 1

set dffe [file join $::harness_root build extracted ep_tspc_dffe.spice]
puts "simulated hold of ep_tspc_dffe with CLK high and a stored 1"
set least_e [hold_hand_least ep_tspc_dffe]
set process_e [dict get $least_e process]
set simulated_e [expr {[dict get $least_e ns] * 1e-9}]
puts [format "  least at %s, %.1f ns" $process_e [expr {$simulated_e * 1e9}]]
test hold_hand_dffe_simulated_measured {dict get $least_e bound} 0

puts "nodes N1 and X of ep_tspc_dffe at $process_e"
# C_N1 and C_X are the wiring of n1 and x, without the capacitor between
# them, which carries no charge once the two are joined, plus the device
# capacitances as for X of ep_tspc_dff. X rises to VDD C_N1 / (C_N1 + C_X).
set values [dict create PDK_ROOT $::env(PDK_ROOT) PROCESS $process_e TEMP [char::hold_setting temp] VDD $vdd]

# find the devices on N1 and X
foreach {key device} {MP2 {p CLK n1 VDD} MP1N {p D n1 x} MP1X {p D x n1} MN1 {n D x f} MN2 {n x y n2}} {
    dict set values $key [lindex [hold_hand_device $dffe {*}$device] 1]
}

# measure the devices on N1 and X
set node_e [hold_hand_run share_node $values]
set wiring_n1 [hold_hand_wiring $dffe n1 x]
set wiring_x [hold_hand_wiring $dffe x n1]

# add up the two capacitances
set c_n1 [expr {$wiring_n1 + [dict get $node_e mp2_ff] + [dict get $node_e mp1n_ff]}]
set c_x [expr {$wiring_x + [dict get $node_e mp1x_ff] + [dict get $node_e mn1_ff] + [dict get $node_e gate_ff]}]
set hand_share [expr {$vdd * $c_n1 / ($c_n1 + $c_x)}]
set threshold_e [dict get $node_e vth_v]
puts [format "  C_N1 %.3f fF (wiring %.3f, XMP2 drain %.3f, XMP1 source %.3f)" $c_n1 $wiring_n1 \
    [dict get $node_e mp2_ff] [dict get $node_e mp1n_ff]]
puts [format "  C_X %.3f fF (wiring %.3f, XMP1 drain %.3f, XMN1 drain %.3f, XMN2 gate %.3f)" $c_x $wiring_x \
    [dict get $node_e mp1x_ff] [dict get $node_e mn1_ff] [dict get $node_e gate_ff]]
puts [format "  hand X %.3f V" $hand_share]

puts "level of X while ep_tspc_dffe holds a 1 at $process_e"
# The deck repeats the report's run up to 1.5 times its hold.

# fill the report's stimulus of the case
set case_e {}
foreach case [char::hold_cases ep_tspc_dffe $process_e] {
    if {[dict get $case phase] eq "high" && [dict get $case value] == 1 && [dict get $case data] == 0} {
        set case_e $case
    }
}
set edge [char::hold_setting edge]
set data [format "pwl(0 %g %s %g %s %g)" [expr {[dict get $case_e from] * $vdd}] [char::hold_ns [dict get $case_e move]] \
    [expr {[dict get $case_e from] * $vdd}] [char::hold_ns [expr {[dict get $case_e move] + $edge}]] [expr {[dict get $case_e to] * $vdd}]]
set stop [expr {[dict get $case_e start] + 1.5 * [dict get $least_e ns]}]
set values [dict create PDK_ROOT $::env(PDK_ROOT) PROCESS $process_e NETLIST $dffe TEMP [char::hold_setting temp] VDD $vdd \
    TFALL [char::hold_ns [expr {$stop + 1.0}]] CLOCK [char::hold_clock] DATA $data \
    MP1 [lindex [hold_hand_device $dffe p D n1 x] 0] STEP [char::hold_ns [char::hold_setting near_step]] \
    STOP [char::hold_ns $stop] MOVE [char::hold_ns [dict get $case_e move]] WATCH [char::hold_ns [dict get $case_e watch]] \
    START [format %.9ge-9 [dict get $case_e start]] LEAVE $leave]

# read X's peak and what stops it
set level_e [hold_hand_run share_level $values]
set peak [dict get $level_e x_peak_v]
puts [format "  Q left after %.1f ns, X at most %.3f V" [expr {[dict get $level_e held_us] * 1e3}] $peak]
puts [format "  N1 %.3f V before D falls, %.3f V as X nears its peak, XMP1 threshold %.3f V then" \
    [dict get $level_e n1_before_v] [dict get $level_e n1_peak_v] [dict get $level_e mp1_vth_v]]
puts [format "  hand X %.3f V, simulated %.3f V (%+.0f %%), XMN2 threshold %.3f V" $hand_share $peak \
    [expr {($peak / $hand_share - 1) * 100}] $threshold_e]
test hold_hand_dffe_rerun {expr {abs([dict get $level_e held_us] * 1e-6 - $simulated_e) <= 0.05 * $simulated_e}} 1

# compare with the simulation
# Within 30 % of the simulated level, which a factor of 2 would leave.
test hold_hand_dffe_share {expr {abs($hand_share - $peak) <= 0.3 * $peak}} 1

harness_done
