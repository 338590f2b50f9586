# hand capacitance of extracted netlists

# Charge that a reverse-biased junction takes per volt, averaged over a
# swing from 0 to VDD, F/m2 or F/m
proc hand_junction {zero grading built_in} {
    return [expr {$zero * $built_in / ((1 - $grading) * $::vdd) * (pow(1 + $::vdd / $built_in, 1 - $grading) - 1)}]
}

# Device constants of the thick-oxide bins at L 0.5 um, read from
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice (every
# width bin, nhv_model and phv_model, holds the same values) with tt
# parameters: toxe 11.6 and 11.75 nm with epsrox 3.9, dlc 6.5995e-8 and
# 4.4983e-8 m, cgso = cgdo 2.754679e-10 and 1.94171e-10 F/m, and the
# junctions cj mj pb of area, sidewall and gate edge. The p-type values
# carry sw_func_psd_nw_cj = 7.408e-4 / 7.3802e-4 = 1.003767. The
# thresholds are the ngspice figures at W 1.0 um that the GDI hand test
# states.
set vdd 3.3
set psd 1.003767
set constants [dict create \
    nfet [dict create oxide [expr {3.9 * 8.8542e-12 / 11.6e-9}] dlc 6.5995e-8 overlap 2.754679e-10 threshold 0.845 \
        area [hand_junction 8.31e-4 0.295 0.72468] \
        side [hand_junction 8.643094e-11 0.037586 0.29067] \
        edge [hand_junction 5.47776e-11 0.78692 0.54958]] \
    pfet [dict create oxide [expr {3.9 * 8.8542e-12 / 11.75e-9}] dlc 4.4983e-8 overlap 1.94171e-10 threshold 0.870 \
        area [hand_junction 7.408e-4 0.33956 0.6587] \
        side [hand_junction [expr {9.960545e-11 * $psd}] 0.24676 1.0] \
        edge [hand_junction [expr {1.47314e-10 * $psd}] 0.81 3.0]]]

# Capacitors of an extracted netlist, {net net farads} each: the wiring
# capacitors, and from every device its gate oxide, both overlaps and
# the junction of each diffusion to its body. The oxide is taken at
# W (L - 2 dlc) times (VDD - Vt) / VDD, the share of a gate swing in
# which the channel is formed, and ends on the diffusion at the body
# rail, or half on each where neither is at the rail. The junctions
# hold the charge of a swing from 0 to VDD (perimeter less the gate
# edge at sidewall rate, the gate edge at its own).
proc hand_capacitors {path} {
    set capacitors {}
    foreach line [split [char::slurp $path] \n] {
        if {[regexp {^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b farads]} {
            lappend capacitors [list $a $b $farads]
            continue
        }
        if {![regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_g5v0d10v5\s+(.*)$} $line -> drain gate source body kind rest]} continue
        set sizes {}
        foreach pair $rest {
            lassign [split $pair =] key value
            dict set sizes $key [expr {$value * 1e-6}]
        }
        set device [dict get $::constants $kind]
        set width [dict get $sizes w]
        set length [expr {[dict get $sizes l] - 2 * [dict get $device dlc]}]
        set oxide [expr {[dict get $device oxide] * $width * $length * ($::vdd - [dict get $device threshold]) / $::vdd}]
        if {$source eq $body || $drain eq $body} {
            set channel [expr {$source eq $body ? $source : $drain}]
            lappend capacitors [list $gate $channel $oxide]
        } else {
            lappend capacitors [list $gate $source [expr {$oxide / 2}]] [list $gate $drain [expr {$oxide / 2}]]
        }
        lappend capacitors [list $gate $source [expr {[dict get $device overlap] * $width}]] \
            [list $gate $drain [expr {[dict get $device overlap] * $width}]]
        foreach {net area perimeter} [list $drain [dict get $sizes ad] [dict get $sizes pd] $source [dict get $sizes as] [dict get $sizes ps]] {
            if {$net eq $body} continue
            set junction [expr {$area * 1e-6 * [dict get $device area] + max(0.0, $perimeter - $width) * [dict get $device side] + $width * [dict get $device edge]}]
            lappend capacitors [list $net $body $junction]
        }
    }
    return $capacitors
}
