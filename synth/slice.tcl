# stage slices of library cells

namespace eval ep {
    # stage ports that own a named met3 row
    variable row_ports {clk CLK fout FOUT mc MC mcb MC_N}
    # rows tried for inner nets, in order; the mod row is kept for the
    # modulus of a later chain as long as another row has room
    variable inner_rows {free free free mcb mc fout clk mod}
    # most orientation sets tried for one slice
    variable flip_limit 256
}

# read a stage netlist of cell instances
proc ep::slice_parse {path} {
    set lines [netlist_lines $path]

    set name ""
    set ports {}
    set instances {}
    set inside 0
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s*[$;].*$} $line "" line
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                if {$name ne ""} {
                    error "$path:$number: a second subcircuit; one file holds exactly one"
                }
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set inside 1
            }
            .ends {
                set inside 0
                set ended 1
            }
            .end {}
            x* {
                if {!$inside} {
                    error "$path:$number: instance outside the subcircuit"
                }
                if {[llength $words] < 3} {
                    error "$path:$number: an instance needs its nets and a cell"
                }
                lappend instances [dict create name [lindex $words 0] cell [lindex $words end] \
                    nodes [lrange $words 1 end-1] where "$path:$number"]
            }
            default {
                error "$path:$number: unsupported line '[lindex $words 0]'; a slice holds only X instances of library cells"
            }
        }
    }
    if {$name eq ""} {
        error "$path: no .subckt found"
    }
    if {!$ended} {
        error "$path: .subckt $name has no .ends"
    }
    if {![llength $instances]} {
        error "$path: .subckt $name has no instances"
    }
    return [dict create name $name ports $ports instances $instances path $path]
}

# ports, size and landings of one library cell
#
# The port order comes from the cell's netlist, the size and the landing
# of each port from its layout, whose labels lie on the landings.
proc ep::cell_view {cell root where} {
    set spice [file join $ep::root cells $cell.spice]
    set mag [file join $root mag $cell.mag]
    set lef [file join $root lef $cell.lef]
    if {![file exists $spice]} {
        error "$where: no library cell $cell (cells/$cell.spice)"
    }
    if {![file exists $mag]} {
        error "$where: cell $cell has no layout ($mag); synthesise it first"
    }
    if {![file exists $lef]} {
        error "$where: cell $cell has no LEF ($lef); write its views first"
    }
    set ports [dict get [parse $spice] ports]

    set fd [open $mag]
    set text [read $fd]
    close $fd
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$where: $mag is not in the scale that ep::synth writes"
    }
    if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> width height]} {
        error "$where: $mag has no fixed bounding box"
    }
    set grid [rule grid]
    set landings {}
    foreach {-> x1 y1 x2 y2 port} [regexp -all -line -inline {^rlabel metal1 (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) 0 (\S+)$} $text] {
        if {$port in {VDD VSS}} continue
        dict set landings $port [list [ongrid [expr {($x1 + $x2) / 2.0 * $grid}]] [ongrid [expr {($y1 + $y2) / 2.0 * $grid}]]]
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $landings $port]} {
            error "$where: port $port of $cell has no label in $mag"
        }
    }
    return [dict create ports $ports width [ongrid [expr {$width * $grid}]] \
        height [ongrid [expr {$height * $grid}]] landings $landings]
}

# height of each met3 row
proc ep::row_heights {} {
    set heights {}
    set k 0
    foreach name [rule rows] {
        lappend heights [ongrid [expr {[rule row_first] + $k * [rule row_pitch]}]]
        incr k
    }
    return $heights
}

# pins of every net, placed at given orientations
#
# A flipped instance is mirrored about its own vertical centre line.
proc ep::slice_pins {stage views flips} {
    set nets {}
    set x 0.0
    foreach instance [dict get $stage instances] flip $flips {
        set view [dict get $views [dict get $instance name]]
        set width [dict get $view width]
        foreach port [dict get $view ports] node [dict get $instance nodes] {
            if {$port in {VDD VSS}} continue
            lassign [dict get $view landings $port] px py
            set gx [ongrid [expr {$flip ? $x + $width - $px : $x + $px}]]
            dict lappend nets $node [list $gx $py [dict get $instance name] $port]
        }
        set x [expr {$x + $width}]
    }
    return $nets
}

# whether a met3 piece fits a row beside the pieces there
proc ep::row_fits {pieces low high net} {
    set space [rule met3_space]
    foreach piece $pieces {
        lassign $piece other olow ohigh
        if {$other eq $net} continue
        if {$low < $ohigh + $space - 1e-9 && $olow < $high + $space - 1e-9} {return 0}
    }
    return 1
}

# route one orientation set: drops to the rows and pieces along them
proc ep::slice_route {stage nets width} {
    variable row_ports
    variable inner_rows
    set names [rule rows]
    set heights [row_heights]
    set half [expr {[rule row_width] / 2.0}]
    set pitch [rule pitch]
    set ports [dict get $stage ports]
    set occupied [lrepeat [llength $names] {}]
    set rows {}

    # nets of the named rows
    foreach {row port} $row_ports {
        if {$port ni $ports} continue
        if {![dict exists $nets $port]} {
            error "port $port of the slice reaches no cell"
        }
        set index [lsearch -exact $names $row]
        set xs [lmap pin [dict get $nets $port] {lindex $pin 0}]
        set low [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $half}]
        switch -- $row {
            clk {set low 0.0}
            mc - mcb {set low [expr {$pitch / 2.0}]}
            fout {
                # the output leaves on the clk row at the right edge
                set tail [expr {[tcl::mathfunc::max {*}$xs] - $half}]
                set clk [lsearch -exact $names clk]
                if {![row_fits [lindex $occupied $clk] $tail $width $port]} {
                    error "net $port cannot leave on the clk row: it starts left of the last CLK pin"
                }
                lset occupied $clk [linsert [lindex $occupied $clk] end [list $port $tail $width]]
                dict lappend rows $port $clk
            }
        }
        if {![row_fits [lindex $occupied $index] $low $high $port]} {
            error "net $port cannot be routed on its row $row"
        }
        lset occupied $index [linsert [lindex $occupied $index] end [list $port $low $high]]
        dict lappend rows $port $index
    }

    # inner nets by left edge on the first row with room
    set inner {}
    dict for {net pins} $nets {
        if {$net in $ports || [llength $pins] < 2} continue
        set xs [lmap pin $pins {lindex $pin 0}]
        lappend inner [list [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {[tcl::mathfunc::max {*}$xs] + $half}] $net]
    }
    foreach item [lsort -real -index 0 [lsort -index 2 $inner]] {
        lassign $item low high net
        set placed 0
        set tried {}
        foreach row $inner_rows {
            foreach index [lsearch -all -exact $names $row] {
                if {$index in $tried} continue
                lappend tried $index
                if {[row_fits [lindex $occupied $index] $low $high $net]} {
                    lset occupied $index [linsert [lindex $occupied $index] end [list $net $low $high]]
                    dict lappend rows $net $index
                    set placed 1
                    break
                }
            }
            if {$placed} break
        }
        if {!$placed} {
            error "net $net cannot be routed in the [llength $names] met3 rows of the slice"
        }
    }
    return [dict create rows $rows occupied $occupied heights $heights]
}

# whole plan of one slice, without Magic
proc ep::slice_plan {netlist root} {
    variable flip_limit
    set stage [slice_parse $netlist]
    foreach supply {VDD VSS} {
        if {$supply ni [dict get $stage ports]} {
            error "$netlist: the slice has no port $supply"
        }
    }

    # views of every cell, and their pins checked against the nets
    set views {}
    set width 0.0
    foreach instance [dict get $stage instances] {
        set where [dict get $instance where]
        set view [cell_view [dict get $instance cell] $root $where]
        set count [llength [dict get $view ports]]
        if {[llength [dict get $instance nodes]] != $count} {
            error "$where: [dict get $instance name] gives [llength [dict get $instance nodes]] nets, but [dict get $instance cell] has $count ports ([dict get $view ports])"
        }
        foreach port [dict get $view ports] node [dict get $instance nodes] {
            if {$port in {VDD VSS} && $node ne $port} {
                error "$where: [dict get $instance name] ties its $port to $node, not to the slice's $port"
            }
        }
        dict set views [dict get $instance name] $view
        set width [expr {$width + [dict get $view width]}]
    }
    set width [ongrid $width]

    # orientation sets with the fewest flips first
    set count [llength [dict get $stage instances]]
    set sets {}
    for {set code 0} {$code < (1 << $count) && $code < $flip_limit} {incr code} {
        set flips {}
        set ones 0
        for {set bit 0} {$bit < $count} {incr bit} {
            set flip [expr {($code >> $bit) & 1}]
            lappend flips $flip
            incr ones $flip
        }
        lappend sets [list $ones $code $flips]
    }
    set failure ""
    foreach item [lsort -integer -index 0 [lsort -integer -index 1 $sets]] {
        set flips [lindex $item 2]
        set nets [slice_pins $stage $views $flips]
        if {[catch {slice_route $stage $nets $width} routing]} {
            if {$failure eq ""} {set failure $routing}
            continue
        }
        return [dict create stage $stage views $views flips $flips nets $nets \
            routing $routing width $width shapes [slice_shapes $nets $routing $width] \
            labels [slice_labels $stage $nets $routing $width] name [dict get $stage name] \
            placements [slice_placements $stage $views $flips] source "cells/[dict get $stage name].spice"]
    }
    error "$netlist: $failure (after [llength $sets] orientation sets)"
}

# drops, rows, straps and vias of a slice
proc ep::slice_shapes {nets routing width} {
    set shapes {}
    set height [rule height]
    set heights [dict get $routing heights]
    set drop [expr {[rule drop_width] / 2.0}]
    set via1 [rule via1_size]
    set via2 [rule via2_size]
    set end [rule drop_end]
    set half [expr {[rule row_width] / 2.0}]

    # met2 straps over the rails, with via1 on every pin column
    set strap [expr {[rule strap_width] / 2.0}]
    foreach y [list 0 $height] {
        rect shapes metal2 0 [expr {$y - $strap}] $width [expr {$y + $strap}]
        foreach x [pin_columns $width] {
            centred shapes m2c $x $y $via1 $via1
        }
    }

    # met3 pieces along the rows
    foreach row [dict get $routing occupied] y $heights {
        foreach piece $row {
            lassign $piece net low high
            rect shapes metal3 $low [expr {$y - $half}] $high [expr {$y + $half}]
        }
    }

    # a met2 drop from each pin's landing to its net's rows
    dict for {net rows} [dict get $routing rows] {
        foreach pin [dict get $nets $net] {
            lassign $pin x y
            set ys [list $y]
            foreach index $rows {
                set row [lindex $heights $index]
                # the output reaches the clk row from its rightmost pin only
                if {[llength $rows] > 1 && $index == [lsearch -exact [rule rows] clk] &&
                    $x < [tcl::mathfunc::max {*}[lmap other [dict get $nets $net] {lindex $other 0}]] - 1e-9} continue
                lappend ys $row
                centred shapes m3c $x $row $via2 $via2
            }
            rect shapes metal2 [expr {$x - $drop}] [expr {[tcl::mathfunc::min {*}$ys] - $end}] \
                [expr {$x + $drop}] [expr {[tcl::mathfunc::max {*}$ys] + $end}]
            centred shapes m2c $x $y $via1 $via1
        }
    }
    return $shapes
}

# port labels of a slice: rows for signals, straps for supplies
proc ep::slice_labels {stage nets routing width} {
    set labels {}
    set heights [dict get $routing heights]
    set half [expr {[rule row_width] / 2.0}]
    set strap [expr {[rule strap_width] / 2.0}]
    set height [rule height]
    foreach port [dict get $stage ports] {
        switch -- $port {
            VSS {lappend labels [list $port metal2 0 [expr {-$strap}] $width $strap]}
            VDD {lappend labels [list $port metal2 0 [expr {$height - $strap}] $width [expr {$height + $strap}]]}
            default {
                set index [lindex [dict get $routing rows $port] 0]
                set y [lindex $heights $index]
                foreach piece [lindex [dict get $routing occupied] $index] {
                    lassign $piece net low high
                    if {$net ne $port} continue
                    # CLK at the left edge, FOUT at the right edge
                    if {$port eq "FOUT"} {
                        set clk [lindex [dict get $routing occupied] [lsearch -exact [rule rows] clk]]
                        foreach tail $clk {
                            if {[lindex $tail 0] eq $port} {lassign $tail net low high}
                        }
                        set y [lindex $heights [lsearch -exact [rule rows] clk]]
                        set low [expr {$high - 2 * $half}]
                    } else {
                        set high [expr {$low + 2 * $half}]
                    }
                    lappend labels [list $port metal3 [ongrid $low] [ongrid [expr {$y - $half}]] [ongrid $high] [ongrid [expr {$y + $half}]]]
                    break
                }
            }
        }
    }
    return $labels
}

# read the options of ep::slice
proc ep::slice_options {arguments} {
    if {[llength $arguments] % 2} {
        error "ep::slice: option '[lindex $arguments end]' has no value"
    }
    set options [dict create out "" stages ""]
    foreach {key value} $arguments {
        switch -- $key {
            -out {dict set options out $value}
            -stages {
                if {![string is integer -strict $value] || $value < 1} {
                    error "ep::slice: -stages takes a whole number of stages, at least 1, not '$value'"
                }
                dict set options stages [expr {int($value)}]
            }
            default {error "ep::slice: unknown option '$key'; use -out or -stages"}
        }
    }
    if {[dict get $options stages] ne "" && [dict get $options out] eq ""} {
        error "ep::slice: -stages needs -out, whose file names the chain"
    }
    return $options
}

# place and route a stage netlist into a slice .mag, or abut stages
#
# The cells are taken from the folder of the output and their LEF from
# the lef folder beside it, so the slice and its cells come from one
# build. With -stages, the stage's own slice comes from that folder.
proc ep::slice {netlist args} {
    set options [slice_options $args]
    set name [dict get [slice_parse $netlist] name]
    set out [dict get $options out]
    set stages [dict get $options stages]
    if {$stages ne ""} {
        set chain [file rootname [file tail $out]]
        set plan [chain_plan $netlist $stages [file dirname $out] $chain]
        paint_slice $plan $out
        puts "ep::slice: $chain [dict get $plan width] x [rule height] um, $stages stages of $name, written to $out"
        return $out
    }
    if {$out eq ""} {set out [file join mag $name.mag]}
    if {[file rootname [file tail $out]] ne $name} {
        error "ep::slice: the output file must be named $name.mag, not [file tail $out]"
    }
    set folder [file dirname $out]
    set plan [slice_plan $netlist [file dirname $folder]]
    paint_slice $plan $out
    puts "ep::slice: $name [dict get $plan width] x [rule height] um, [llength [dict get $plan stage instances]] cells, written to $out"
    return $out
}

# geometry of a slice as its .mag holds it: size, labels and metals
#
# Magic saves a slice in lambda (two grid units) unless a magscale line
# says otherwise.
proc ep::slice_view {name folder where} {
    set mag [file join $folder $name.mag]
    if {![file readable $mag]} {
        error "$where: stage $name has no layout ($mag); build its slice first"
    }
    set fd [open $mag]
    set text [read $fd]
    close $fd
    set unit [expr {2 * [rule grid]}]
    if {[regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text -> times divide]} {
        set unit [expr {$unit * $times / double($divide)}]
    }
    if {![regexp -line {^string FIXED_BBOX 0 0 ([0-9]+) ([0-9]+)$} $text -> width height]} {
        error "$where: $mag has no fixed bounding box"
    }
    set labels {}
    foreach {-> layer x1 y1 x2 y2 port} [regexp -all -line -inline {^rlabel (\S+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) 0 (\S+)$} $text] {
        dict set labels $port [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {ongrid [expr {$value * $unit}]}]]
    }
    set metals {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer in {metal2 metal3} && [regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
            dict lappend metals $layer [lmap value [list $x1 $y1 $x2 $y2] {ongrid [expr {$value * $unit}]}]
        }
    }
    return [dict create width [ongrid [expr {$width * $unit}]] height [ongrid [expr {$height * $unit}]] \
        labels $labels metals $metals]
}

# name of a stage port in stage k of a chain: MC becomes MCk, MC_N MCk_N
proc ep::chain_port {port k} {
    if {[regexp {^(.*)(_N)$} $port -> base suffix]} {
        return $base$k$suffix
    }
    return $port$k
}

# check that two abutted copies of a stage join only where they must
#
# The right edge of one copy meets the left edge of the next. Metal that
# touches across the joint is allowed only inside a pair of labels that
# join: FOUT at the right edge with CLK at the left, and each supply with
# itself. Any other metal2 or metal3 must keep its spacing across it.
proc ep::chain_joint {view where} {
    set width [dict get $view width]
    set labels [dict get $view labels]
    set joins {}
    foreach {right left} {FOUT CLK VDD VDD VSS VSS} {
        if {![dict exists $labels $right] || ![dict exists $labels $left]} continue
        lassign [dict get $labels $right] rlayer rx1 ry1 rx2 ry2
        lassign [dict get $labels $left] llayer lx1 ly1 lx2 ly2
        if {$rlayer eq $llayer && abs($rx2 - $width) < 1e-6 && abs($lx1) < 1e-6 &&
            abs($ry1 - $ly1) < 1e-6 && abs($ry2 - $ly2) < 1e-6} {
            lappend joins [list $rlayer $ry1 $ry2]
        } elseif {$right eq "FOUT"} {
            error "$where: FOUT of the stage does not meet CLK of the next one: FOUT must end at the right edge on the row on which CLK starts at the left edge"
        }
    }
    foreach layer {metal2 metal3} space [list [rule met2_space] [rule met3_space]] {
        if {![dict exists $view metals $layer]} continue
        set rects [dict get $view metals $layer]
        foreach left $rects {
            lassign $left ax1 ay1 ax2 ay2
            foreach right $rects {
                lassign $right bx1 by1 bx2 by2
                set bx1 [expr {$bx1 + $width}]
                set bx2 [expr {$bx2 + $width}]
                set across [expr {$bx1 - $ax2}]
                set along [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$across >= $space - 1e-6 || $along >= $space - 1e-6} continue
                set joined 0
                foreach join $joins {
                    lassign $join jlayer jy1 jy2
                    if {$jlayer eq $layer && $across <= 1e-6 && $ay1 >= $jy1 - 1e-6 && $ay2 <= $jy2 + 1e-6 &&
                        $by1 >= $jy1 - 1e-6 && $by2 <= $jy2 + 1e-6} {
                        set joined 1
                    }
                }
                if {!$joined} {
                    error "$where: $layer at x [format %.3f $ax2] of one stage comes [format %.3f $across] um from $layer of the next, whose rules ask for [format %.3f $space] um"
                }
            }
        }
    }
}

# whole plan of a chain of abutted stages, without Magic
proc ep::chain_plan {netlist count folder name} {
    if {![string is integer -strict $count] || $count < 1} {
        error "ep::slice: -stages takes a whole number of stages, at least 1, not '$count'"
    }
    set stage [slice_parse $netlist]
    set stage_name [dict get $stage name]
    set ports [dict get $stage ports]
    if {$name eq $stage_name} {
        error "ep::slice: the chain must have a name of its own, not that of its stage $stage_name"
    }
    foreach port {CLK FOUT VDD VSS} {
        if {$port ni $ports} {
            error "$netlist: the stage has no port $port, which a chain of stages needs"
        }
    }
    set view [slice_view $stage_name $folder $netlist]
    foreach port $ports {
        if {![dict exists $view labels $port]} {
            error "$netlist: port $port of $stage_name has no label in its layout"
        }
    }
    chain_joint $view $netlist
    set width [dict get $view width]
    set total [ongrid [expr {$count * $width}]]

    # stages left to right
    set placements {}
    for {set k 0} {$k < $count} {incr k} {
        lappend placements [list $stage_name xstage$k [ongrid [expr {$k * $width}]] 0 $width [dict get $view height]]
    }

    # chain ports: the clock of the first stage, the mode ports of every
    # stage, the output of the last, and supplies over the whole row
    set labels {}
    set shapes {}
    set order {}
    foreach port $ports {
        if {$port in {CLK FOUT VDD VSS}} continue
        lappend order $port
    }
    set chain_ports [list CLK]
    lappend labels [concat CLK [dict get $view labels CLK]]
    for {set k 0} {$k < $count} {incr k} {
        foreach port $order {
            lassign [dict get $view labels $port] layer x1 y1 x2 y2
            set offset [expr {$k * $width}]
            lappend chain_ports [chain_port $port $k]
            lappend labels [list [chain_port $port $k] $layer [ongrid [expr {$x1 + $offset}]] $y1 [ongrid [expr {$x2 + $offset}]] $y2]
        }
    }
    lassign [dict get $view labels FOUT] layer x1 y1 x2 y2
    set offset [expr {($count - 1) * $width}]
    lappend chain_ports FOUT
    lappend labels [list FOUT $layer [ongrid [expr {$x1 + $offset}]] $y1 [ongrid [expr {$x2 + $offset}]] $y2]
    foreach port {VDD VSS} {
        lassign [dict get $view labels $port] layer x1 y1 x2 y2
        lappend chain_ports $port
        lappend labels [list $port $layer 0.000 $y1 $total $y2]
    }

    # the top cell's own metal under each label, so that the label lies
    # on paint of its cell
    foreach label $labels {
        lappend shapes [lrange $label 1 end]
    }
    return [dict create name $name ports $chain_ports placements $placements shapes $shapes \
        labels $labels width $total source "cells/$stage_name.spice -stages $count"]
}

# cell, instance, origin, flip and size of each instance of a slice
proc ep::slice_placements {stage views flips} {
    set placements {}
    set x 0.0
    foreach instance [dict get $stage instances] flip $flips {
        set view [dict get $views [dict get $instance name]]
        lappend placements [list [dict get $instance cell] [dict get $instance name] [ongrid $x] $flip \
            [dict get $view width] [dict get $view height]]
        set x [expr {$x + [dict get $view width]}]
    }
    return $placements
}

# the instances of a slice as .mag text
proc ep::slice_use_text {plan} {
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp [rule timestamp]"]
    foreach placement [dict get $plan placements] {
        lassign $placement cell instance x flip width height
        set w [internal $width]
        set h [internal $height]
        set origin [internal $x]
        lappend lines "use $cell  $instance" "timestamp [rule timestamp]"
        if {$flip} {
            lappend lines "transform -1 0 [expr {$origin + $w}] 0 1 0"
        } else {
            lappend lines "transform 1 0 $origin 0 1 0"
        }
        lappend lines "box 0 0 $w $h"
    }
    lappend lines "<< end >>"
    return "[join $lines \n]\n"
}

# paint a slice plan into a new cell and save it in place
proc ep::paint_slice {plan out} {
    set name [dict get $plan name]
    set folder [file dirname $out]
    set scratch [file join $folder .slice-[pid]]
    file mkdir $scratch
    try {
        # instances at their exact places, read from a written file
        set fd [open [file join $folder $name.mag.part] w]
        puts -nonewline $fd [slice_use_text $plan]
        close $fd
        if {[catch {::magic::cellname list exists $name} found] == 0 && $found eq $name} {
            ::magic::cellname delete $name
        }
        ::magic::addpath $folder
        file rename -force [file join $folder $name.mag.part] [file join $scratch $name.mag]
        ::magic::load [file join $scratch $name] -silent
        ::magic::select top cell
        ::magic::units internal
        ::magic::snap internal

        # routing, metals before vias
        foreach layer {metal2 metal3 m2c m3c} {
            foreach shape [dict get $plan shapes] {
                lassign $shape kind x1 y1 x2 y2
                if {$kind ne $layer} continue
                ::magic::box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
                ::magic::paint $kind
            }
        }

        # ports in netlist order
        set index 0
        foreach label [dict get $plan labels] {
            lassign $label port layer x1 y1 x2 y2
            ::magic::box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
            ::magic::label $port c $layer
            ::magic::select area labels
            ::magic::port make [incr index]
            switch -- $port {
                VDD {::magic::port class inout; ::magic::port use power}
                VSS {::magic::port class inout; ::magic::port use ground}
                FOUT {::magic::port class output; ::magic::port use signal}
                default {::magic::port class input; ::magic::port use signal}
            }
            ::magic::select clear
        }

        # block properties for LEF
        set w [internal [dict get $plan width]]
        set h [internal [rule height]]
        ::magic::property LEFclass BLOCK
        ::magic::property FIXED_BBOX "0 0 $w $h"
        ::magic::box values 0 0 $w $h
        ::magic::save [file join $scratch $name]
        fix_file [file join $scratch $name.mag] [list generator "ep::slice from [dict get $plan source], do not edit"]
        file rename -force [file join $scratch $name.mag] $out
    } finally {
        file delete -force $scratch [file join $folder $name.mag.part]
    }
}
