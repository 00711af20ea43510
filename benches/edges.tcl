# Edge measurements

namespace eval edges {
    # Record kept after the release and after the supply ramp, so that a
    # glitch on a released net within 20 us is still counted
    variable margin 20e-6
}

# Return a SPICE number with its scale suffix as a plain number
proc edges::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "edges: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# List each MOSFET of a subcircuit as its model, width and length, sorted
proc edges::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> model parameters]} {
            continue
        }
        if {![regexp -nocase {(?:^|\s)w=(\S+)} $parameters -> width] || ![regexp -nocase {(?:^|\s)l=(\S+)} $parameters -> length]} {
            error "edges: device line without w and l: $line"
        }
        lappend devices [format "%s %.3f %.3f" $model [number $width] [number $length]]
    }
    return [lsort $devices]
}

# Check that two netlists of one cell hold the same devices
proc edges::same_devices {reference candidate} {
    set expected [devices $reference]
    set found [devices $candidate]
    if {[llength $expected] == 0} {
        error "the reference holds no devices"
    }
    if {$expected ne $found} {
        error "[llength $found] devices do not match the [llength $expected] of the reference"
    }
    return [llength $found]
}

# Drop capacitors of zero value, which Magic writes below its threshold
proc edges::drop_empty_capacitors {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)\s*$} $line -> value] && [number $value] == 0.0} {
            continue
        }
        lappend kept $line
    }
    return [join $kept \n]
}

# Return the time where value crosses fraction of the supply between points index-1 and index
proc edges::crossing {times values supply index fraction} {
    set previous [expr {$index - 1}]
    set t0 [lindex $times $previous]
    set t1 [lindex $times $index]
    set d0 [expr {[lindex $values $previous] - $fraction * [lindex $supply $previous]}]
    set d1 [expr {[lindex $values $index] - $fraction * [lindex $supply $index]}]
    if {$d1 == $d0} {
        return $t1
    }
    return [expr {$t0 + ($t1 - $t0) * $d0 / ($d0 - $d1)}]
}

# Check a record of equal time, value and supply lists
proc edges::check_record {times values supply} {
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count || [llength $supply] != $count} {
        error "edges: the record needs equal time, value and supply lists of two or more points"
    }
    set pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set previous ""
    foreach time $times value $values level $supply {
        foreach number [list $time $value $level] {
            if {![regexp $pattern $number]} {
                error "edges: '$number' in the record is not a number"
            }
        }
        if {$previous ne "" && $time <= $previous} {
            error "edges: time $time does not follow $previous"
        }
        set previous $time
    }
}

# List the logic states of a signal as time and state pairs, judged against
# fractions of the supply at each point with hysteresis between low and high.
# The first entry is the first state the signal takes once the supply reaches
# the floor, and each later entry is a change.
proc edges::states {times values supply low high floor} {
    check_record $times $values $supply
    if {!(0 < $low && $low < $high && $high < 1)} {
        error "edges: thresholds $low and $high must lie in order between 0 and 1"
    }
    set states {}
    set state ""
    set index 0
    set judged 0
    foreach time $times value $values level $supply {
        if {$level >= $floor} {
            foreach {name fraction} [list low $low high $high] {
                set beyond [expr {$name eq "low" ? $value <= $fraction * $level : $value >= $fraction * $level}]
                if {$state ne $name && $beyond} {
                    set state $name
                    lappend states [expr {$judged ? [crossing $times $values $supply $index $fraction] : $time}] $name
                }
            }
            set judged 1
        } else {
            set judged 0
        }
        incr index
    }
    return $states
}

# Count the changes of state from start to stop
proc edges::changes {states start stop} {
    set count 0
    set first 1
    foreach {time state} $states {
        if {!$first && $time >= $start && $time < $stop} {
            incr count
        }
        set first 0
    }
    return $count
}

# Return the transitions beyond the expected sequence: the released state,
# then the asserted one, then the released one for good. A signal that is
# never asserted or ends asserted has no such sequence.
proc edges::extra_transitions {states asserted} {
    if {$asserted ni {low high}} {
        error "edges: the asserted state must be low or high, not $asserted"
    }
    set sequence {}
    foreach {time state} $states {
        lappend sequence $state
    }
    if {$asserted ni $sequence} {
        error "edges: the signal is never asserted $asserted"
    }
    if {[lindex $sequence end] eq $asserted} {
        error "edges: the signal ends asserted $asserted"
    }
    set expected [expr {[lindex $sequence 0] eq $asserted ? 2 : 3}]
    return [expr {[llength $sequence] - $expected}]
}

# Return the times of the last change into the asserted state and of the
# release after it. The first is empty when the record starts asserted and
# changes once.
proc edges::last_edges {states} {
    set count [llength $states]
    if {$count < 4 || $count % 2 != 0} {
        error "edges: [expr {$count / 2}] states hold no release"
    }
    set assert_at [expr {$count >= 6 ? [lindex $states end-3] : ""}]
    return [list $assert_at [lindex $states end-1]]
}

# Return the 10-90% time of the edge that passes through time at, in the
# given direction, with levels taken from the supply at each point
proc edges::transition {times values supply at direction} {
    check_record $times $values $supply
    if {$direction ni {rise fall}} {
        error "edges: direction must be rise or fall, not $direction"
    }
    lassign [expr {$direction eq "rise" ? {0.1 0.9} : {0.9 0.1}}] from to
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set count [llength $times]
    set middle -1
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $times $index] >= $at} {
            set middle $index
            break
        }
    }
    if {$middle < 0} {
        error "edges: time $at lies after the record"
    }

    # Search back to the start level and on to the end level
    set begin ""
    for {set index $middle} {$index > 0} {incr index -1} {
        set value [lindex $values [expr {$index - 1}]]
        set level [expr {$from * [lindex $supply [expr {$index - 1}]]}]
        if {$sign * ($value - $level) <= 0} {
            set begin [crossing $times $values $supply $index $from]
            break
        }
    }
    set end ""
    for {set index [expr {max($middle, 1)}]} {$index < $count} {incr index} {
        set value [lindex $values $index]
        set level [expr {$to * [lindex $supply $index]}]
        if {$sign * ($value - $level) >= 0} {
            set end [crossing $times $values $supply $index $to]
            break
        }
    }
    if {$begin eq "" || $end eq ""} {
        error "edges: no whole $direction through [format %.6g $at] s"
    }
    return [list [expr {$end - $begin}] $begin $end]
}

# Return the peak and the mean of a waveform from start to stop, the mean by
# the trapezoid rule over interpolated ends
proc edges::window {times values start stop} {
    if {[llength $times] < 2 || [llength $values] != [llength $times]} {
        error "edges: window needs equal time and value lists of two or more points"
    }
    if {!($start < $stop) || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "edges: window from $start to $stop does not lie inside the record"
    }
    lassign [measure::record_from $times $values $start] kept_times kept_values
    set window_times {}
    set window_values {}
    foreach time $kept_times value $kept_values {
        if {$time >= $stop} {
            break
        }
        lappend window_times $time
        lappend window_values $value
    }
    lappend window_times $stop
    lappend window_values [measure::value_at $times $values $stop]
    set peak [tcl::mathfunc::max {*}$window_values]
    set mean [expr {[measure::integral $window_times $window_values] / ($stop - $start)}]
    return [list $peak $mean [llength $window_times]]
}

# Return the longest step of the record across an interval, counting the
# steps that hold its ends
proc edges::longest_step {times begin end} {
    if {[llength $times] < 2 || !($begin < $end) || $begin < [lindex $times 0] || $end > [lindex $times end]} {
        error "edges: interval from $begin to $end does not lie inside the record"
    }
    set longest 0.0
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time > $begin && $previous < $end} {
            set longest [expr {max($longest, $time - $previous)}]
        }
        set previous $time
    }
    return $longest
}

# Check that the record runs on for the margin after a time, within a
# nanosecond, because the run stops on the step that reaches it
proc edges::check_margin {times after} {
    variable margin
    if {[llength $times] < 2} {
        error "edges: the record holds fewer than two points"
    }
    set end [lindex $times end]
    if {$end < $after + $margin - 1e-9} {
        error [format "edges: the record ends %.4g us after %.7g s, short of the %.4g us margin" \
            [expr {($end - $after) * 1e6}] $after [expr {$margin * 1e6}]]
    }
    return [expr {$end - $after}]
}
