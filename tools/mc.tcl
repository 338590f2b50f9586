#!/usr/bin/env tclsh
# mismatch report of the 2/3 stage

package require sha256
package require csv
source [file join [file dirname [file normalize [info script]]] .. char setup.tcl]

namespace eval mc {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable report [file join $root doc mismatch.md]
    variable samples 500

    # figures of each bench that every sample must print, with the value
    # each must have where one is expected
    variable expected {
        divider {ratio_div3 3 ratio_div2 2}
        energy {ratio_div3 3 ratio_div2 2}
    }

    # the spread of each mode, from the energy bench
    variable spreads {div3 gdi_div3_pdp_fj div2 gdi_div2_pdp_fj}
}

# figures of the lines "name = value", name -> value
proc mc::figures {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "cannot read the line '$line'"
        }
        dict set found $name $value
    }
    return $found
}

# last line of a log, which holds the reason a bench stopped
proc mc::last {text} {
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] ""]
    return [lindex $lines end]
}

# outcome of one sample of one bench
# Returns a dict: figures, and failed, empty or a reason why the sample
# printed a wrong or no ratio.
proc mc::outcome {text bench} {
    variable expected
    set failed {}
    set lines [lsearch -all -inline -regexp [split $text \n] {^[a-z][a-z0-9_]* = }]
    set figures [figures [join $lines \n]]
    dict for {name value} [dict get $expected $bench] {
        if {![dict exists $figures $name]} {
            lappend failed "no $name ([last $text])"
        } elseif {[dict get $figures $name] != $value} {
            lappend failed "$name = [dict get $figures $name], not $value"
        }
    }
    return [dict create figures $figures failed [join $failed {; }]]
}

# mean, sigma and sigma/mean of one value a sample
# samples is a list of {seed value}, and a value that is not a number is
# the reason that the sample failed. A failed sample stops the spread,
# because leaving it out would flatter it.
proc mc::spread {samples} {
    set values {}
    set failed {}
    foreach sample $samples {
        if {[llength $sample] != 2} {
            error "the sample '$sample' is not a seed and a value"
        }
        lassign $sample seed value
        if {![string is double -strict $value]} {
            lappend failed "sample $seed ($value)"
            continue
        }
        lappend values $value
    }
    if {[llength $failed]} {
        error "[llength $failed] of [llength $samples] samples failed, so no spread is stated: [join $failed {, }]"
    }
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs 2 or more samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {$mean == 0} {
        error "the mean is 0, so sigma/mean is not defined"
    }
    return [dict create count $count mean $mean sigma $sigma ratio [expr {$sigma / $mean}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# outcomes of every sample of one bench under signoff's run folder,
# seed -> outcome
proc mc::collect {folder bench count} {
    set found {}
    foreach path [glob -nocomplain -directory [file join $folder spec $bench] -type d *_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $path -> seed]} continue
        dict set found $seed [outcome [char::slurp [file join $path command.log]] $bench]
    }
    if {[dict size $found] != $count} {
        error "found [dict size $found] samples of $bench in $folder, not $count"
    }
    return [dict create {*}[lsort -integer -stride 2 -index 0 $found]]
}

# value of one figure in each sample, or the reason it failed
proc mc::column {outcomes name} {
    set column {}
    dict for {seed outcome} $outcomes {
        set figures [dict get $outcome figures]
        if {[dict get $outcome failed] ne ""} {
            lappend column [list $seed [dict get $outcome failed]]
        } elseif {![dict exists $figures $name]} {
            lappend column [list $seed "no $name"]
        } else {
            lappend column [list $seed [dict get $figures $name]]
        }
    }
    return $column
}

# signoff's statistic of a row from its values file, or empty
proc mc::statistic {text row} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "the values file does not start with its header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "cannot read the values line '$line'"
        }
        if {[lindex $fields 0] eq $row} {
            set value [lindex $fields 2]
            if {![string is double -strict $value]} {
                error "the value of $row is '$value', not a number"
            }
            return $value
        }
    }
    return {}
}

# run the samples, note the commit they ran at, and write the report
proc mc::run {} {
    variable root
    variable samples
    variable expected
    set out [file join $root build mc]
    set benches [dict keys $expected]
    set command [list signoff sim [file join $root signoff ep_weave.toml] {*}$benches --corner tt --samples $samples -j [exec nproc] --out $out]
    puts stderr "mc: [join $command]"
    set commit [exec git -C $root rev-parse --short HEAD]
    set dirty [expr {[exec git -C $root status --porcelain -- cells mag synth rules benches signoff] ne "" ? ", with uncommitted changes to the cells, benches or configuration" : ""}]
    catch {exec {*}$command 2>@1} text
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "signoff sim did not finish: $text"
    }
    set fd [open [file join $out mc.run] w]
    puts $fd [list [string map [list $root/ ""] [join $command { }]] $commit$dirty]
    close $fd
    return [write]
}

# write the report from the samples of the last run in a folder
proc mc::write {{out ""}} {
    variable root
    variable report
    variable samples
    variable expected
    variable spreads
    if {$out eq ""} {
        set out [file join $root build mc]
    }
    set benches [dict keys $expected]
    set run [char::slurp [file join $out mc.run]]
    if {[llength $run] != 2} {
        error "cannot read [file join $out mc.run]"
    }
    lassign $run shown commit

    # every sample of every bench
    set failures {}
    set division {}
    foreach bench $benches {
        set outcomes [collect $out $bench $samples]
        dict set all $bench $outcomes
        dict for {name value} [dict get $expected $bench] {
            set good 0
            dict for {seed outcome} $outcomes {
                set figures [dict get $outcome figures]
                if {[dict exists $figures $name] && [dict get $figures $name] == $value} {
                    incr good
                }
            }
            lappend division [list $bench $name $value $good]
        }
        dict for {seed outcome} $outcomes {
            if {[dict get $outcome failed] ne ""} {
                lappend failures [list $bench $seed [dict get $outcome failed]]
            }
        }
    }

    # the spread of each mode, compared with signoff's statistic
    set values [char::slurp [file join $out spec values.csv]]
    set rows {}
    set unstated {}
    dict for {mode figure} $spreads {
        if {[catch {spread [column [dict get $all energy] $figure]} result]} {
            lappend unstated "$mode: $result"
            continue
        }
        set power [spread [column [dict get $all energy] gdi_${mode}_uw]]
        set theirs [statistic $values pdp_spread_$mode]
        if {$theirs eq "" || abs($theirs - [dict get $result ratio]) > 1e-6 * abs($theirs) + 1e-12} {
            error "signoff's sigma/mean of pdp_spread_$mode is '$theirs', and this report's [dict get $result ratio]"
        }
        lappend rows [format "| %s | %d | %.2f | %.3f | %.3f | %.2f | %.2f | %.2f |" $mode [dict get $result count] \
            [dict get $result mean] [dict get $result sigma] [expr {100 * [dict get $result ratio]}] \
            [dict get $result least] [dict get $result greatest] [dict get $power mean]]
    }

    set lines [list "# Mismatch report" "" \
        "Generated by tools/mc.tcl (make mc), do not edit. Samples: `$shown` at commit $commit, seeds 1 to $samples at tt (3.3 V, 25 C) with the kit's mismatch models. The divider bench counts at 10 and 200 MHz, and the energy bench at 200 MHz." \
        "" "## Spread of the power-delay product" "" \
        "| mode | samples | mean PDP (fJ) | sigma (fJ) | sigma/mean (%) | least (fJ) | greatest (fJ) | mean power (uW) |" \
        "|---|---|---|---|---|---|---|---|" {*}$rows]
    foreach line $unstated {
        lappend lines "" "The spread of $line"
    }
    lappend lines "" "## Division" "" "| bench | figure | expected | samples with it |" "|---|---|---|---|"
    foreach item $division {
        lassign $item bench name value good
        lappend lines "| $bench | $name | $value | $good of $samples |"
    }
    lappend lines "" "## Failed samples" ""
    if {[llength $failures]} {
        lappend lines "| bench | seed | reason |" "|---|---|---|"
        foreach item $failures {
            lappend lines "| [join $item { | }] |"
        }
    } else {
        lappend lines "Every sample of both benches printed the expected ratios."
    }
    # what the samples ran on, which CI compares with its own netlists
    set netlists [lsort [glob -nocomplain -directory [file join $out netlists] *.spice]]
    if {![llength $netlists]} {
        error "signoff sim left no netlists in $out/netlists"
    }
    lappend lines "" "## Netlists" "" "| netlist | sha256 |" "|---|---|"
    foreach path $netlists {
        lappend lines "| [file rootname [file tail $path]] | [::sha2::sha256 -hex -file $path] |"
    }

    set fd [open $report w]
    puts $fd [join $lines \n]
    close $fd
    puts "mc: wrote [file tail $report], [llength $failures] failed samples"
    return [expr {[llength $failures] + [llength $unstated]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action [expr {[llength $argv] ? [lindex $argv 0] : "run"}]
    if {$action ni {run write}} {
        puts stderr "mc: usage: tclsh tools/mc.tcl ?run|write?"
        exit 1
    }
    if {[catch {mc::$action} result]} {
        puts stderr "mc: $result"
        exit 1
    }
    exit [expr {$result > 0}]
}
