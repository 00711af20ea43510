# Bench measurements

namespace eval measure {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of vector names"
    }
    set columns [lrepeat [llength $names] {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, expected [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number $field]} {
                error "measure: $path line $row has a non-numeric field '$field'"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return [list $names $table]
}

# Return the time after which a waveform stays within tolerance of its final
# value, which is its last point unless given
proc measure::settle_time {times values tolerance {final ""}} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: settle_time needs equal time and value lists of two or more points"
    }
    if {$final eq ""} {
        set final [lindex $values end]
    }
    set band [expr {abs($final) * $tolerance}]
    if {$band <= 0.0} {
        error "measure: final value $final leaves no tolerance band"
    }
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
    }
    if {$index < 0} {
        return [lindex $times 0]
    }
    if {$index == $count - 1} {
        error [format "measure: the waveform ends at %.4g, outside %g of %.4g" [lindex $values end] $tolerance $final]
    }

    # Interpolate to the band edge between the last point outside and the first inside
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    set edge [expr {$v0 > $final ? $final + $band : $final - $band}]
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Return the latest settle time over every column but the first
proc measure::settle_all {names table tolerance} {
    set times [dict get $table [lindex $names 0]]
    set latest ""
    foreach name [lrange $names 1 end] {
        set settled [settle_time $times [dict get $table $name] $tolerance]
        if {$latest eq "" || $settled > $latest} {
            set latest $settled
        }
    }
    return $latest
}

# Return the x where y first crosses level in the given direction, interpolated in log x
proc measure::log_crossing {xs ys level direction} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "measure: log_crossing needs equal x and y lists of two or more points"
    }
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs [expr {$index - 1}]]
        set x1 [lindex $xs $index]
        set y0 [lindex $ys [expr {$index - 1}]]
        set y1 [lindex $ys $index]
        if {$x0 <= 0 || $x1 <= 0} {
            error "measure: log_crossing needs positive x"
        }
        if {($direction eq "rise" && $y0 < $level && $y1 >= $level) ||
            ($direction eq "fall" && $y0 > $level && $y1 <= $level)} {
            set share [expr {($level - $y0) / ($y1 - $y0)}]
            return [expr {exp(log($x0) + $share * (log($x1) - log($x0)))}]
        }
    }
    error "measure: no $direction crossing of $level"
}

# Return the code whose current lies nearest the target in ratio
proc measure::nearest_code {currents target} {
    if {[llength $currents] == 0} {
        error "measure: no trim currents"
    }
    set best ""
    set code 0
    foreach current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "measure: trim code $code gave current '$current'"
        }
        set distance [expr {abs(log($current / $target))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set chosen $code
        }
        incr code
    }
    return $chosen
}

# Return the x where y rises through the middle of its own swing, which must be at least min_swing
proc measure::swing_crossing {xs ys min_swing} {
    if {[llength $ys] < 2} {
        error "measure: swing_crossing needs two or more points"
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$high - $low < $min_swing} {
        error [format "measure: output swings only %.3g V, less than %.3g V" [expr {$high - $low}] $min_swing]
    }
    return [log_crossing $xs $ys [expr {($low + $high) / 2.0}] rise]
}

# List the columns but the first that end outside a factor of their nominal magnitude
proc measure::off_nominal {names table nominal factor} {
    set problems {}
    foreach name [lrange $names 1 end] {
        if {![dict exists $nominal $name]} {
            error "measure: no nominal value for $name"
        }
        set expected [dict get $nominal $name]
        set final [expr {abs([lindex [dict get $table $name] end])}]
        if {$final < $expected / $factor || $final > $expected * $factor} {
            lappend problems [format "%s ends at %.4g, not within a factor of %g of %.4g" $name $final $factor $expected]
        }
    }
    return $problems
}

# Return the time of the last fall through level; the waveform must end below it
proc measure::last_fall {times values level} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: last_fall needs equal time and value lists of two or more points"
    }
    if {[lindex $values end] >= $level} {
        error "measure: the signal ends above $level and never falls for good"
    }
    for {set index [expr {[llength $values] - 1}]} {$index > 0} {incr index -1} {
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$v0 >= $level && $v1 < $level} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "measure: the signal never rises to $level"
}

# Read name and value pairs, one pair a line, with # comments
proc measure::read_pairs {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set pairs [dict create]
    set row 0
    foreach line $lines {
        incr row
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "measure: $path line $row is not a name and a number"
        }
        dict set pairs {*}$line
    }
    return $pairs
}

# Return the value of a waveform at time t, interpolated
proc measure::value_at {times values t} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: value_at needs equal time and value lists of two or more points"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "measure: time $t lies outside the record"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $t} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Return the first time a pulse reaches a fraction of its peak magnitude
proc measure::pulse_start {times values fraction} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: pulse_start needs equal time and value lists of two or more points"
    }
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    if {$peak == 0.0} {
        error "measure: the record holds no pulse"
    }
    set level [expr {$fraction * $peak}]
    set previous_time [lindex $times 0]
    set previous [expr {abs([lindex $values 0])}]
    foreach time $times value $values {
        set value [expr {abs($value)}]
        if {$value >= $level} {
            if {$value == $previous} {
                return $time
            }
            return [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
}

# Return the value at the last point at or before time t
proc measure::value_before {times values t} {
    if {[llength $times] < 1 || [llength $times] != [llength $values]} {
        error "measure: value_before needs equal time and value lists"
    }
    if {$t < [lindex $times 0]} {
        error "measure: time $t lies before the record"
    }
    set found ""
    foreach time $times value $values {
        if {$time > $t} {
            break
        }
        set found $value
    }
    return $found
}

# Return the area under a waveform by the trapezoid rule
proc measure::integral {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: integral needs equal time and value lists of two or more points"
    }
    set sum 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set dt [expr {[lindex $times $index] - [lindex $times [expr {$index - 1}]]}]
        set sum [expr {$sum + $dt * ([lindex $values $index] + [lindex $values [expr {$index - 1}]]) / 2.0}]
    }
    return $sum
}

# Return the part of a record from time start on, starting with an interpolated point
proc measure::record_from {times values start} {
    set kept_times [list $start]
    set kept_values [list [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start} {
            lappend kept_times $time
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

# Return how long after start the slowest waveform takes to stay within
# tolerance of its reference
proc measure::recovery {times columns references start tolerance} {
    if {[llength $columns] != [llength $references]} {
        error "measure: recovery needs one reference a waveform"
    }
    set latest 0.0
    foreach values $columns reference $references {
        lassign [record_from $times $values $start] tail_times tail_values
        set recovered [settle_time $tail_times $tail_values $tolerance $reference]
        set latest [expr {max($latest, $recovered - $start)}]
    }
    return $latest
}

# Return the time after start during which any waveform lies outside tolerance
# of its reference while the gate signal is below level. Each step of the
# record is judged at the middle of ten equal parts.
proc measure::time_off_while_low {times columns references tolerance gate level start} {
    set count [llength $times]
    if {$count < 2 || [llength $gate] != $count} {
        error "measure: time_off_while_low needs a gate of the record's length"
    }
    if {[llength $columns] != [llength $references]} {
        error "measure: time_off_while_low needs one reference a waveform"
    }
    foreach values $columns reference $references {
        if {[llength $values] != $count} {
            error "measure: time_off_while_low needs waveforms of the record's length"
        }
        if {$reference == 0.0} {
            error "measure: a reference of zero leaves no tolerance band"
        }
    }
    set total 0.0
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        set step [expr {($t1 - $t0) / 10.0}]
        for {set part 0} {$part < 10} {incr part} {
            set low [expr {max($start, $t0 + $part * $step)}]
            set high [expr {$t0 + ($part + 1) * $step}]
            if {$high <= $low} {
                continue
            }
            set share [expr {(($low + $high) / 2.0 - $t0) / ($t1 - $t0)}]
            set g0 [lindex $gate [expr {$index - 1}]]
            if {$g0 + $share * ([lindex $gate $index] - $g0) >= $level} {
                continue
            }
            foreach values $columns reference $references {
                set v0 [lindex $values [expr {$index - 1}]]
                set value [expr {$v0 + $share * ([lindex $values $index] - $v0)}]
                if {abs($value - $reference) > $tolerance * abs($reference)} {
                    set total [expr {$total + $high - $low}]
                    break
                }
            }
        }
    }
    return $total
}

# Return the time of the first rise through level after start, or an empty string
proc measure::first_rise_after {times values level start} {
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous < $level && $value >= $level} {
            return [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return ""
}

# Read the "name = value" lines that ngspice's print writes
proc measure::read_printed {path} {
    if {![file readable $path]} {
        error "measure: no file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set values [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "measure: $path line $row is not a name = number line"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "measure: $path holds no values"
    }
    return $values
}

# Return the largest deviation, in percent of its reference, of any waveform
# from its reference at time t
proc measure::deviation_pct_at {times columns references t} {
    if {[llength $columns] == 0 || [llength $columns] != [llength $references]} {
        error "measure: deviation_pct_at needs one reference a waveform"
    }
    set largest 0.0
    foreach values $columns reference $references {
        if {![string is double -strict $reference] || $reference == 0.0} {
            error "measure: a reference of '$reference' leaves no deviation in percent"
        }
        set value [value_at $times $values $t]
        set largest [expr {max($largest, 100.0 * abs($value - $reference) / abs($reference))}]
    }
    return $largest
}
