#!/usr/bin/env tclsh
# corners report and its digests

package require sha256
source [file join [file dirname [file normalize [info script]]] .. char setup.tcl]

namespace eval corners {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable report [file join $root doc corners.md]
    variable corners {ff sf fs}
    variable benches {divider chain swing fmax energy}

    # Liberty libraries of each corner, and what the characterisation
    # reads besides the netlists and char/
    variable libraries {ep_weave ep_weave_gdi}
    variable inputs {signoff/ep_weave.limits.toml signoff/ep_weave_corners.toml doc/dynamic_hold.md}
}

# digest of one file
proc corners::digest {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    return [::sha2::sha256 -hex -file $path]
}

# read the row states that signoff sim printed
proc corners::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "row *" $line]} continue
        if {![regexp {^row ([a-z0-9_]+), ([a-z ]+): (.*)$} $line -> name state detail]} {
            error "cannot read the row line '$line'"
        }
        dict set rows $name [list $state $detail]
    }
    if {![dict size $rows]} {
        error "signoff sim printed no row"
    }
    return $rows
}

# read each row's value at each corner from signoff's values file
proc corners::values {text} {
    set values {}
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "the values file does not start with its header"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "cannot read the values line '$line'"
        }
        lassign $fields row where value
        dict set values $row $where $value
    }
    return $values
}

# read the digests of a report under one heading
proc corners::table {text heading} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {$line eq "## $heading"} {
            set inside 1
            continue
        }
        if {$inside && [string match "## *" $line]} break
        if {!$inside || ![string match "|*" $line]} continue
        if {[regexp {^\| [a-z]+ \| sha256 \|$|^\|---} $line]} continue
        if {![regexp {^\| ([A-Za-z0-9_./-]+) \| ([0-9a-f]{64}) \|$} $line -> name digest]} {
            error "cannot read the digest line '$line'"
        }
        dict set found $name $digest
    }
    if {![dict size $found]} {
        error "the report has no digests under '## $heading'"
    }
    return $found
}

# read the netlist digests of a report
proc corners::digests {text} {
    return [table $text Netlists]
}

# compare a report's digests with freshly extracted netlists
proc corners::check {text folder {report "the corners report"} {remedy "make corners"}} {
    set differ {}
    dict for {name digest} [digests $text] {
        set path [file join $folder $name.spice]
        if {[digest $path] ne $digest} {lappend differ $name}
    }
    if {[llength $differ]} {
        error "[join $differ {, }] differ from the netlists that $report ran on; run $remedy again"
    }
    return [dict size [digests $text]]
}

# compare the digests under a heading with files under a root, every
# one of the wanted files among them
proc corners::check_files {text heading root wanted {report "the corners report"} {remedy "make corners"}} {
    set listed [table $text $heading]
    foreach name $wanted {
        if {![dict exists $listed $name]} {
            error "$name is not under '## $heading' of $report; run $remedy again"
        }
    }
    set differ {}
    dict for {name digest} $listed {
        if {[digest [file join $root $name]] ne $digest} {lappend differ $name}
    }
    if {[llength $differ]} {
        error "[join $differ {, }] differ from the files under '## $heading' of $report; run $remedy again"
    }
    return [dict size $listed]
}

# the characteriser's sources and inputs, relative to the root
proc corners::sources {root} {
    variable inputs
    set found [lmap path [lsort [glob -nocomplain -directory [file join $root char] *.tcl]] {
        string range $path [string length $root/] end
    }]
    if {![llength $found]} {
        error "no characteriser sources in [file join $root char]"
    }
    return [concat $found $inputs]
}

# the corner Liberty files, relative to the root
proc corners::liberty_files {} {
    variable corners
    variable libraries
    set files {}
    foreach corner $corners {
        foreach library $libraries {
            lappend files lib/corners/${library}__$corner.lib
        }
    }
    return $files
}

# names of the cells of a Liberty file
proc corners::liberty_cells {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set cells [lmap {-> name} [regexp -all -line -inline {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {set name}]
    if {![llength $cells]} {
        error "$path holds no cell"
    }
    return $cells
}

# check the whole corners report against the tree and the netlists
proc corners::check_report {text root folder} {
    set count [check $text $folder]
    set sources [check_files $text Sources $root [sources $root]]
    set libraries [check_files $text Liberty $root [liberty_files]]
    return [list $count $sources $libraries]
}

# names of the spec rows that signoff/pending holds open
proc corners::pending {path} {
    set names {}
    foreach line [split [char::slurp $path] \n] {
        if {[regexp {^[A-Za-z0-9_-]+:spec:([a-z0-9_]+)\s} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# cells of one row in the report, and 1 if the row counts as missed
# A row that is not measured because its cell is not built yet shows as
# such where signoff/pending holds it open; anywhere else it is missed.
proc corners::cells {name state values corners waiting} {
    if {$state eq "not measured"} {
        return [list [lrepeat [llength $corners] "not measured"] [expr {$name ni $waiting}]]
    }
    set cells {}
    foreach corner $corners {
        if {![dict exists $values $name $corner]} {
            error "the values file has no $name at $corner"
        }
        lappend cells [format %.6g [dict get $values $name $corner]]
    }
    return [list $cells [expr {$state eq "missed"}]]
}

# run the rows at the extra corners and write the report
#
# The Liberty of these corners must be written first (make corners does
# so), because the report records it with the netlists it came from.
proc corners::run {} {
    variable root
    variable report
    variable corners
    variable benches

    # the corner Liberty and the netlists of its cells
    set libraries [liberty_files]
    set characterised {}
    foreach file $libraries {
        set path [file join $root $file]
        if {![file readable $path]} {
            error "there is no $file; characterise the corners first (make corners)"
        }
        foreach cell [liberty_cells $path] {
            dict set characterised $cell [file join $root build extracted $cell.spice]
        }
    }

    # the rows
    set out [file join $root build corners]
    set config [file join $root signoff ep_weave_corners.toml]
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] --samples 0 -j 3 --out $out]
    puts stderr "corners: [join $command]"

    # a missed row also ends signoff sim with a non-zero status
    catch {exec {*}$command 2>@1} text
    if {![regexp -line {^Not a sign-off\.} $text]} {
        error "signoff sim did not finish: $text"
    }
    set rows [rows $text]

    # what the benches and the characterisation ran on
    set netlists $characterised
    foreach path [glob -nocomplain -directory [file join $out netlists] *.spice] {
        dict set netlists [file rootname [file tail $path]] $path
    }
    if {[dict size $netlists] == [dict size $characterised]} {
        error "signoff sim left no netlists in $out/netlists"
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    set dirty [expr {[exec git -C $root status --porcelain -- cells mag synth rules benches char signoff doc/dynamic_hold.md] ne "" ? ", with uncommitted changes to the cells, benches, synthesiser or characteriser" : ""}]

    set fd [open [file join $out spec values.csv]]
    set values [values [read $fd]]
    close $fd

    set shown [string map [list $root/ ""] [join $command { }]]
    set lines [list "# Corners report" "" \
        "Generated by tools/corners.tcl (make corners), do not edit. Rows: `$shown` at commit $commit$dirty. Liberty: `make corners-liberty` (char/characterise.tcl and char/liberty.tcl on the netlists below) in the same run." \
        "" "## Rows" "" "| row | state | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
    set missed 0
    set waiting [pending [file join $root signoff pending]]
    dict for {name item} $rows {
        lassign $item state detail
        lassign [cells $name $state $values $corners $waiting] cells late
        lappend lines "| $name | $state | [join $cells { | }] |"
        incr missed $late
    }
    lappend lines "" "## Liberty" "" "| file | sha256 |" "|---|---|"
    foreach file $libraries {
        lappend lines "| $file | [digest [file join $root $file]] |"
    }
    lappend lines "" "## Netlists" "" "| netlist | sha256 |" "|---|---|"
    foreach name [lsort [dict keys $netlists]] {
        lappend lines "| $name | [digest [dict get $netlists $name]] |"
    }
    lappend lines "" "## Sources" "" "| file | sha256 |" "|---|---|"
    foreach file [sources $root] {
        lappend lines "| $file | [digest [file join $root $file]] |"
    }
    set fd [open $report w]
    puts $fd [join $lines \n]
    close $fd
    puts "corners: wrote [file tail $report], [dict size $rows] rows, [llength $libraries] Liberty files, $missed rows missed or not measured without a pending row"
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action [lindex $argv 0]
    if {[catch {
        switch -- $action {
            run {set status [expr {[corners::run] > 0}]}
            check {
                lassign [lrange $argv 1 end] path remedy
                set folder [file join $corners::root build extracted]
                if {$path eq ""} {
                    set fd [open $corners::report]
                    set text [read $fd]
                    close $fd
                    lassign [corners::check_report $text $corners::root $folder] count sources libraries
                    puts "corners: $count netlists, $sources sources and $libraries Liberty files match corners.md"
                } elseif {$remedy eq ""} {
                    error "usage: tclsh tools/corners.tcl check ?REPORT REMEDY?"
                } else {
                    set fd [open $path]
                    set text [read $fd]
                    close $fd
                    set name [file tail $path]
                    set count [corners::check $text $folder $name $remedy]
                    puts "corners: $count netlists match $name"
                }
                set status 0
            }
            default {error "usage: tclsh tools/corners.tcl run|check ?REPORT REMEDY?"}
        }
    } message]} {
        puts stderr "corners: $message"
        exit 1
    }
    exit $status
}
