# synthesiser tests without Magic

source [file join [file dirname [info script]] harness.tcl]
lappend auto_path [file join $::harness_root synth]
package require ep
source [file join $::harness_root tools enumerate.tcl]

set cases [file join $::harness_root tests cases synth]
proc case {name} {
    return [file join $::cases $name.spice]
}

# n or p fingers of a parsed cell
proc band_fingers {path band {fold auto}} {
    set cell [ep::parse $path]
    set result {}
    foreach finger [ep::fold [dict get $cell devices] $fold] {
        if {[dict get $finger band] eq $band} {lappend result $finger}
    }
    return $result
}

puts "refused netlists"
test_error synth_thin {ep::parse [case thin]} "*thin.spice:3: model 'sky130_fd_pr__nfet_01v8' is not a thick-oxide device*"
test_error synth_short {ep::parse [case short]} "*short.spice:3: L = 0.495 um is under the thick-oxide minimum of 0.50 um"
test_error synth_noends {ep::parse [case noends]} "*noends.spice: .subckt noends has no .ends"
test_error synth_two {ep::parse [case two]} "*two.spice:5: a second subcircuit*"
test_error synth_none {ep::parse [case none]} "*none.spice:2: device outside the subcircuit"
test_error synth_resistor {ep::parse [case resistor]} "*resistor.spice:4: unsupported line 'R1'*"
test_error synth_nokit {ep::parse [case nokit]} "*nokit.spice:3: model 'nokit__nfet_g5v0d10v5' is not a thick-oxide device*"
test_error synth_narrow {ep::parse [case narrow]} "*narrow.spice:3: W = 0.415 um is under the smallest modelled width of 0.42 um"
test_error synth_garbled {ep::parse [case garbled]} "*garbled.spice:3: a device needs drain, gate, source, body and a model"
test_error synth_missing {ep::parse [case missing]} "*missing.spice: cannot read the netlist"
test_error synth_fold_option {band_fingers [case nand3] n two} "-fold takes auto or a whole number*"

puts "folding"
# each result is the finger count and the finger width
proc folded {name {mode auto}} {
    set fingers [band_fingers [case $name] n $mode]
    return [list [llength $fingers] [dict get [lindex $fingers 0] w]]
}
test synth_fold_1p500 {folded fold_1p500} {1 1.500}
# 1.505 / 2 rounds up to 0.755, 0.3 % over
test synth_fold_1p505 {folded fold_1p505} {2 0.755}
# 2.005 / 2 rounds down to 1.000, 0.25 % under
test synth_fold_2p005 {folded fold_2p005} {2 1.000}
test synth_fold_3p010 {folded fold_3p010} {3 1.005}
test synth_fold_forced {folded fold_1p500 2} {2 0.750}
test synth_fold_0p835 {folded fold_0p835} {1 0.835}
test_error synth_fold_0p835_two {folded fold_0p835 2} "XM1: W = 0.835 um in 2 fingers gives 0.4175 um, under the smallest modelled width*"
test_error synth_fold_too_tall {folded fold_3p010 1} "*1 fingers of 3.010 um do not fit*"
# a rounded split more than 0.5 % off is refused: 0.845 in 2 is 0.4225,
# on the grid 0.425, and 0.85 is 0.59 % over
test_error synth_fold_tolerance {ep::fold [list [dict create name XT w 0.845 band n]] 2} "XT: W = 0.845 um in 2 fingers of 0.425 um totals 0.85*off by more than 0.5 %"

puts "ordering"
# least breaks of a band by the synthesiser's formula and by its chosen row
proc synth_breaks {path band} {
    set fingers [band_fingers $path $band]
    set least [ep::least_breaks [ep::band_graph $fingers]]
    set row [lindex [ep::orders $fingers] 0]
    return [list $least [ep::row_breaks $row]]
}
test synth_order_nand3_n {synth_breaks [case nand3] n} {0 0}
test synth_order_nand3_shuffled_n {synth_breaks [case nand3_shuffled] n} {0 0}
# p band: three fingers Y-VDD, a star of even degree on both nets: 0 breaks
test synth_order_nand3_p {synth_breaks [case nand3] p} {0 0}
test synth_order_nand3_shuffled_p {synth_breaks [case nand3_shuffled] p} {0 0}
# n band: Y-VSS and Z-VDD share no net, so two trails and one break
test synth_order_split {synth_breaks [case split] n} {1 1}
test synth_order_split_shuffled {synth_breaks [case split_shuffled] n} {1 1}

# Worked count for ep_gdi_mux2a: the n band holds XMn (A1 to Y) and XMa2
# (A0 to Y). Y has degree 2, A1 and A0 degree 1, so two odd nets make one
# trail, A1-Y-A0, and no break. The p band has XMp (A0 to Y) and XMa1
# (A1 to Y), the same graph, also no break.
set mux [file join $::harness_root cells ep_gdi_mux2a.spice]
test synth_order_mux2a_n {synth_breaks $mux n} {0 0}
test synth_order_mux2a_p {synth_breaks $mux p} {0 0}

puts "routing"
# five gate nets all crossing the middle need five of the four poly tracks
set cell [ep::parse [case crowded]]
set fingers [ep::fold [dict get $cell devices]]
set nrow {{XN1.0 a b} {XN2.0 b c} {XN3.0 c d} {XN4.0 d e} {XN5.0 e f}}
set prow {{XP5.0 p q} {XP4.0 q r} {XP3.0 r s} {XP2.0 s t} {XP1.0 t u}}
set placement [ep::place $nrow $prow $fingers 0 5]
test_error synth_route_crowded {ep::route $placement [dict get $cell ports]} "net G* cannot be routed*"
# the same rows with the p band turned round line every gate up
set placement [ep::place $nrow [lreverse [lmap slot $prow {lassign $slot id a b; list $id $b $a}]] $fingers]
test synth_route_aligned {llength [dict keys [ep::route $placement [dict get $cell ports]]]} 5

# landings and drops go to the nearest place, the lower one on a tie,
# whatever order the places come in
test synth_nearest {ep::nearest {0.23 0.69 1.15} 0.8} {0.69 1.15 0.23}
test synth_nearest_reversed {ep::nearest {1.15 0.69 0.23} 0.8} {0.69 1.15 0.23}
test synth_nearest_tie {ep::nearest {0.70 0.50} 0.60} {0.50 0.70}
test synth_nearest_tie_reversed {ep::nearest {0.50 0.70} 0.60} {0.50 0.70}

# every port lands on its own pin column
foreach name {ep_gdi_and2 ep_gdi_mux2 ep_gdi_mux2a} {
    set plan [ep::plan [file join $::harness_root cells $name.spice]]
    set columns {}
    dict for {net route} [dict get $plan routes] {
        if {[dict get $route landing] ne ""} {lappend columns [dict get $route landing]}
    }
    test synth_landings_$name {expr {[llength $columns] == [llength [lsort -unique $columns]]}} 1
}

# The mux with auxiliary transistors fits 2.30 um when its contacts line
# up (A1, Y and A0 each in one column), but then S and S_N cross between
# their two gate columns, which needs a dogleg that the router does not
# make yet; it takes 3.22 um with the p band shifted. Listed in tests/misses.
test synth_width_mux2a {
    expr {[dict get [ep::plan $mux] width] <= 2.30 + 1e-9}
} 1

puts "breaks against the enumerator"
# the synthesiser must reach the enumerator's least count on every band
foreach path [lsort [glob [file join $::harness_root cells *.spice]]] {
    set plan [ep::plan $path]
    set name [dict get $plan cell name]
    foreach row [enumerate::file $path] {
        lassign $row cell band count least
        if {$least eq "refused"} continue
        set mine [dict get $plan breaks $band]
        if {$mine < $least} {
            harness_result breaks_${name}_$band 0 "synthesiser $mine breaks, under the enumerator's $least: one of them is wrong"
        } else {
            harness_result breaks_${name}_$band [expr {$mine == $least}] "synthesiser $mine breaks, enumerator $least"
        }
    }
}

harness_done
