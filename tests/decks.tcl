# helpers of the tests' own decks

# columns of an ngspice wrdata file: a dict of name -> list of values
# This reader is the tests' own, apart from the characteriser's, so that
# a second opinion shares no code with the figures that it checks.
proc deck_wave {path} {
    set lines [split [string trim [char::slurp $path "the waveform"]] \n]
    set names [lindex $lines 0]
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set index 0
        foreach value $line {
            lset columns $index end+1 $value
            incr index
        }
    }
    set wave {}
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

# Waveform of Q from pairs of ns and volts. Times are divided rather
# than multiplied, so that 3 ns is the same double as 3e-9.
proc deck_trace {points} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times [expr {$time / 1e9}]
        lappend values $value
    }
    return [dict create time $times v(q) $values]
}
