# layout geometry

namespace eval ep {
    # most placements routed for one cell
    variable placement_limit 200
}

# add one rectangle
proc ep::rect {shapesVar layer x1 y1 x2 y2} {
    upvar 1 $shapesVar shapes
    lappend shapes [list $layer [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
        [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]]
}

# add a rectangle around a centre
proc ep::centred {shapesVar layer x y width height} {
    upvar 1 $shapesVar shapes
    rect shapes $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# rails, tap strips and well of a row cell
proc ep::frame {width} {
    set shapes {}
    set height [rule height]
    set rail [expr {[rule rail_width] / 2.0}]
    set tap [expr {[rule tap_height] / 2.0}]
    set li [expr {[rule li_width] / 2.0}]
    set contact [rule contact]
    set side [rule nwell_side]

    rect shapes nwell -$side [rule nwell_bottom] [expr {$width + $side}] [expr {$height + [rule nwell_over]}]
    foreach {y diff cont} [list 0 mvpsd mvpsc $height mvnsd mvnsc] {
        rect shapes $diff 0 [expr {$y - $tap}] $width [expr {$y + $tap}]
        rect shapes locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        rect shapes metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]

        # tap contacts and mcons on every pin column
        set step [rule tap_contact_step]
        for {set x [rule pin_offset]} {$x < $width} {set x [expr {$x + $step}]} {
            centred shapes $cont $x $y $contact $contact
            centred shapes mcon $x $y $contact $contact
        }
    }
    return $shapes
}

# diffusion, gates and contacts of one band
proc ep::band_shapes {placement band routes} {
    set shapes {}
    set xs [dict get $placement x]
    set columns [dict get $placement $band]
    lassign [rule ${band}band] low high
    set contact [rule contact]
    set half [expr {$contact / 2.0}]
    set edge [expr {$half + [rule diff_over_contact]}]
    set over [rule diff_over_contact]
    set liover [rule li_over_contact]
    set diff [expr {$band eq "n" ? "mvndiff" : "mvpdiff"}]
    set cont [expr {$band eq "n" ? "mvndc" : "mvpdc"}]
    set rail [expr {$band eq "n" ? "VSS" : "VDD"}]

    set k 0
    foreach column $columns {
        if {![dict exists $column net]} {
            incr k
            continue
        }
        set x [lindex $xs $k]
        set w [dict get $column w]
        if {$band eq "n"} {
            set y1 [expr {$high - $w}]
            set y2 $high
        } else {
            set y1 $low
            set y2 [expr {$low + $w}]
        }

        if {$k % 2 == 0} {
            # contact column
            rect shapes $diff [expr {$x - $edge}] $y1 [expr {$x + $edge}] $y2
            rect shapes $cont [expr {$x - $half}] [expr {$y1 + $over}] [expr {$x + $half}] [expr {$y2 - $over}]
            set li1 [expr {$y1 + $over - $liover}]
            set li2 [expr {$y2 - $over + $liover}]
            if {[dict get $column net] eq $rail} {
                if {$band eq "n"} {set li1 0} else {set li2 [rule height]}
            }
            rect shapes locali [expr {$x - $half}] $li1 [expr {$x + $half}] $li2
        } else {
            # gate column: diffusion reaches both contacts, poly is the gate
            set left [expr {[lindex $xs [expr {$k - 1}]] + $edge}]
            set right [expr {[lindex $xs [expr {$k + 1}]] - $edge}]
            rect shapes $diff $left $y1 $right $y2
            set l [dict get $column l]
            set cap [rule poly_endcap]
            rect shapes poly [expr {$x - $l / 2.0}] [expr {$y1 - $cap}] [expr {$x + $l / 2.0}] [expr {$y2 + $cap}]
        }
        incr k
    }
    return $shapes
}

# channel strips, contacts, tracks, landings and drops
proc ep::route_shapes {placement routes} {
    set shapes {}
    set xs [dict get $placement x]
    set contact [rule contact]
    set half [expr {$contact / 2.0}]
    set over [rule diff_over_contact]
    set liover [rule li_over_contact]
    set lihalf [expr {[rule li_width] / 2.0}]
    lassign [rule nband] nlow nhigh
    lassign [rule pband] plow phigh
    lassign [rule mcon_pad] padx pady
    lassign [rule landing] landx landy
    set polyover [rule poly_over_pc]
    set m1half [expr {[rule met1_width] / 2.0}]
    set height [rule height]

    # strips across the channel where both bands hold one net
    set count [llength $xs]
    for {set k 0} {$k < $count} {incr k} {
        set bottom [lindex [dict get $placement n] $k]
        set top [lindex [dict get $placement p] $k]
        if {![dict exists $bottom net] || ![dict exists $top net]} continue
        if {[dict get $bottom net] ne [dict get $top net]} continue
        channel_strip shapes $placement $k
    }

    dict for {net route} $routes {
        set y [dict get $route y]
        set centres {}
        foreach item [dict get $route terminals] {
            lassign $item k side
            set x [lindex $xs $k]
            lappend centres $x
            set gate [expr {$k % 2}]
            if {$gate} {
                # poly to a contact on the track
                if {$side eq "bottom"} {
                    set l [dict get [lindex [dict get $placement n] $k] l]
                    rect shapes poly [expr {$x - $l / 2.0}] $nhigh [expr {$x + $l / 2.0}] [expr {$y + $half + $polyover}]
                } elseif {$side eq "top"} {
                    set l [dict get [lindex [dict get $placement p] $k] l]
                    rect shapes poly [expr {$x - $l / 2.0}] [expr {$y - $half - $polyover}] [expr {$x + $l / 2.0}] $plow
                }
                centred shapes locali $x $y $contact [expr {$contact + 2 * $liover}]
                centred shapes pc $x $y $contact $contact
            } else {
                # li1 from the diffusion to the track
                if {$side eq "bottom"} {
                    rect shapes locali [expr {$x - $lihalf}] [expr {$nhigh - $over}] [expr {$x + $lihalf}] [expr {$y + $half}]
                } elseif {$side eq "top"} {
                    rect shapes locali [expr {$x - $lihalf}] [expr {$y - $half}] [expr {$x + $lihalf}] [expr {$plow + $over}]
                }
            }
            centred shapes mcon $x $y $contact $contact
            centred shapes metal1 $x $y $padx $pady
        }

        # track, landing and drop
        set landing [dict get $route landing]
        set drop [dict get $route drop]
        if {$landing ne ""} {
            lappend centres $landing
            centred shapes metal1 $landing $y $landx $landy
        }
        if {$drop ne ""} {
            lappend centres $drop
            if {[dict get $route rail] eq "drop_bottom"} {
                rect shapes metal1 [expr {$drop - $m1half}] 0 [expr {$drop + $m1half}] [expr {$y + $m1half}]
            } else {
                rect shapes metal1 [expr {$drop - $m1half}] [expr {$y - $m1half}] [expr {$drop + $m1half}] $height
            }
        }
        # one strip as tall as a landing, so pads leave no notch
        rect shapes metal1 [dict get $route low] [expr {$y - $landy / 2.0}] [dict get $route high] [expr {$y + $landy / 2.0}]
    }
    return $shapes
}

# one strip across the channel where both bands hold one net
proc ep::channel_strip {shapesVar placement k} {
    upvar 1 $shapesVar shapes
    set x [lindex [dict get $placement x] $k]
    lassign [rule nband] nlow nhigh
    lassign [rule pband] plow phigh
    if {$k % 2} {
        set l [expr {min([dict get [lindex [dict get $placement n] $k] l], [dict get [lindex [dict get $placement p] $k] l])}]
        rect shapes poly [expr {$x - $l / 2.0}] $nhigh [expr {$x + $l / 2.0}] $plow
    } else {
        set half [expr {[rule li_width] / 2.0}]
        set over [rule diff_over_contact]
        rect shapes locali [expr {$x - $half}] [expr {$nhigh - $over}] [expr {$x + $half}] [expr {$plow + $over}]
    }
}

# port labels: landings for signals, rails for supplies
proc ep::labels {cell placement routes} {
    set labels {}
    set width [dict get $placement width]
    set height [rule height]
    set rail [expr {[rule rail_width] / 2.0}]
    lassign [rule landing] landx landy
    foreach port [dict get $cell ports] {
        if {$port eq "VSS"} {
            lappend labels [list $port 0 [expr {-$rail}] $width $rail]
        } elseif {$port eq "VDD"} {
            lappend labels [list $port 0 [expr {$height - $rail}] $width [expr {$height + $rail}]]
        } else {
            if {![dict exists $routes $port]} {
                error "[dict get $cell path]: port $port connects to no device"
            }
            set route [dict get $routes $port]
            set x [dict get $route landing]
            set y [dict get $route y]
            lappend labels [list $port [ongrid [expr {$x - $landx / 2.0}]] [ongrid [expr {$y - $landy / 2.0}]] \
                [ongrid [expr {$x + $landx / 2.0}]] [ongrid [expr {$y + $landy / 2.0}]]]
        }
    }
    return $labels
}

# whole plan of one cell, without Magic
proc ep::plan {netlist {fold auto}} {
    set cell [parse $netlist]
    set fingers [fold [dict get $cell devices] $fold]
    set nfingers {}
    set pfingers {}
    foreach finger $fingers {
        if {[dict get $finger band] eq "n"} {lappend nfingers $finger} else {lappend pfingers $finger}
    }
    # route the preferred placements until one fits
    set tried 0
    set routes ""
    set failure "no placement without crossing nets"
    foreach choice [candidates $nfingers $pfingers] {
        if {[incr tried] > $ep::placement_limit} break
        set placement [dict get $choice placement]
        if {[catch {route $placement [dict get $cell ports]} result]} {
            set failure $result
            continue
        }
        set routes $result
        break
    }
    if {$routes eq ""} {
        error "[dict get $cell path]: $failure (after $tried placements)"
    }
    set nrow [dict get $choice n]
    set prow [dict get $choice p]
    set aligned [dict get $choice aligned]
    set shapes [frame [dict get $placement width]]
    lappend shapes {*}[band_shapes $placement n $routes]
    lappend shapes {*}[band_shapes $placement p $routes]
    lappend shapes {*}[route_shapes $placement $routes]
    set labels [labels $cell $placement $routes]
    set breaks [dict create n [row_breaks $nrow] p [row_breaks $prow]]
    set least [dict create n [least_breaks [band_graph $nfingers]] p [least_breaks [band_graph $pfingers]]]
    return [dict create cell $cell fingers $fingers rows [dict create n $nrow p $prow] \
        aligned $aligned placement $placement routes $routes shapes $shapes labels $labels \
        breaks $breaks least $least width [dict get $placement width]]
}
