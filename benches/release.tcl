# Captures around the logic's releases, from the release bench
#
# Reads release_record.txt in $SIGNOFF_DIR. Every edge is measured from the
# record through half the supply at the end of the run: por's last fall, the
# first rise of ready after por's rise before it, the rise and fall of
# trim_test, and the next rise of ready. A ready that rises at por's fall, or
# while por is still high, opens the released window there. Each capture is
# read a fixed time after its falling edge and belongs to the window in which
# it rose:
#   held      from the start to ready's first rise, and from trim_test's rise
#             to ready's second rise
#   released  from each rise of ready on, while the capture is read before
#             trim_test rises or before the record ends
# A record in which ready has not risen before trim_test rises, or has not
# risen again before the end, or falls inside a released window, prints no
# figure.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval release {
    # The logic registers codes on the falling edge; read them this long after it,
    # before the next rising edge
    variable read_delay 0.1e-6
    # The graded spot on rows 2 to 4 and columns 3 to 5
    variable row_expected 6
    variable col_expected 8
    variable columns {
        time v(vdd) v(por) v(ready) v(trim_test) v(capture) v(valid) v(no_sun)
        v(row_code3) v(row_code2) v(row_code1) v(row_code0)
        v(col_code3) v(col_code2) v(col_code1) v(col_code0)
    }
}

# Return the first time after start at which a waveform crosses level in the
# given direction, or an empty string. measure::first_rise_after can return a
# crossing just before start when its step straddles start, so edges that follow
# one another are found here.
proc release::crossing_after {times values level start direction} {
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start &&
            (($direction eq "rise" && $previous < $level && $value >= $level) ||
             ($direction eq "fall" && $previous >= $level && $value < $level))} {
            set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$crossing > $start} {
                return $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    return ""
}

# Return the last time before end at which a waveform crosses level in the
# given direction, or an empty string
proc release::crossing_before {times values level end direction} {
    set found ""
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" &&
            (($direction eq "rise" && $previous < $level && $value >= $level) ||
             ($direction eq "fall" && $previous >= $level && $value < $level))} {
            set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$crossing >= $end} {
                break
            }
            set found $crossing
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Return the index of the last point at or before t, for a time list in order
proc release::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error [format "release: time %.6g us lies outside the record" [expr {$t * 1e6}]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $t} {
        return $high
    }
    return $low
}

# Return a column's value at t, interpolated from the point at index on
proc release::value_from {times values index t} {
    set t0 [lindex $times $index]
    set v0 [lindex $values $index]
    if {$index + 1 >= [llength $times]} {
        return $v0
    }
    set t1 [lindex $times [expr {$index + 1}]]
    if {$t1 == $t0} {
        return [lindex $values [expr {$index + 1}]]
    }
    return [expr {$v0 + ([lindex $values [expr {$index + 1}]] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Return the rising and falling times of every whole capture pulse, in order
# A pulse that is high at the start of the record, or still high at its end, is left out.
proc release::pulses {times values level} {
    set pulses {}
    set rise ""
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$previous < $level && $value >= $level} {
                set rise [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            } elseif {$previous >= $level && $value < $level && $rise ne ""} {
                lappend pulses [list $rise [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]]
                set rise ""
            }
        }
        set previous_time $time
        set previous $value
    }
    return $pulses
}

# Return the edges of the sequence as a dict of times
proc release::events {table half} {
    set times [dict get $table time]
    set por [dict get $table v(por)]
    set ready [dict get $table v(ready)]
    set test [dict get $table v(trim_test)]

    # Look for ready's release from por's rise on, so that a release at or before por's fall is judged
    set por_fall [measure::last_fall $times $por $half]
    set por_rise [crossing_before $times $por $half $por_fall rise]
    if {$por_rise eq ""} {
        set por_rise [lindex $times 0]
    }
    set ready_rise [crossing_after $times $ready $half $por_rise rise]
    if {$ready_rise eq ""} {
        error [format "release: ready never rises after por rises, and por falls at %.4g us" [expr {$por_fall * 1e6}]]
    }
    set test_rise [crossing_after $times $test $half [lindex $times 0] rise]
    if {$test_rise eq ""} {
        error "release: trim_test never rises"
    }
    if {$test_rise <= $ready_rise} {
        error [format "release: trim_test rises at %.4g us, before ready's first rise at %.4g us" \
            [expr {$test_rise * 1e6}] [expr {$ready_rise * 1e6}]]
    }
    set early_fall [crossing_after $times $ready $half $ready_rise fall]
    if {$early_fall ne "" && $early_fall < $test_rise} {
        error [format "release: ready falls at %.4g us, before trim_test rises at %.4g us" \
            [expr {$early_fall * 1e6}] [expr {$test_rise * 1e6}]]
    }
    set test_fall [crossing_after $times $test $half $test_rise fall]
    if {$test_fall eq ""} {
        error [format "release: trim_test rises at %.4g us and never falls" [expr {$test_rise * 1e6}]]
    }
    if {$early_fall eq ""} {
        error [format "release: ready stays high after trim_test rises at %.4g us" [expr {$test_rise * 1e6}]]
    }
    set second_rise [crossing_after $times $ready $half [expr {max($test_fall, $early_fall)}] rise]
    if {$second_rise eq ""} {
        error [format "release: ready has not risen again by the end, %.4g us, after trim_test falls at %.4g us" \
            [expr {[lindex $times end] * 1e6}] [expr {$test_fall * 1e6}]]
    }
    set late_fall [crossing_after $times $ready $half $second_rise fall]
    if {$late_fall ne ""} {
        error [format "release: ready falls again at %.4g us, after its second rise at %.4g us" \
            [expr {$late_fall * 1e6}] [expr {$second_rise * 1e6}]]
    }
    if {[crossing_after $times $test $half $test_fall rise] ne ""} {
        error "release: trim_test rises more than once"
    }
    dict create por_fall $por_fall ready_rise $ready_rise test_rise $test_rise ready_fall $early_fall \
        test_fall $test_fall second_rise $second_rise
}

# Return what the logic reports at time t: valid, no_sun, row and column codes
proc release::report_at {table half t} {
    set times [dict get $table time]
    set index [index_before $times $t]
    set levels {}
    foreach name {v(valid) v(no_sun)} {
        lappend levels [expr {[value_from $times [dict get $table $name] $index $t] > $half}]
    }
    foreach prefix {v(row_code v(col_code} {
        set code 0
        foreach bit {3 2 1 0} {
            set code [expr {2 * $code + ([value_from $times [dict get $table $prefix$bit)] $index $t] > $half)}]
        }
        lappend levels $code
    }
    return $levels
}

# Return the figures of one record as a list of names and values
proc release::figures {names table} {
    variable read_delay
    variable row_expected
    variable col_expected
    variable columns

    foreach name $columns {
        if {$name ni $names} {
            error "release: the record holds no $name"
        }
    }
    set times [dict get $table time]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < [lindex $times [expr {$index - 1}]]} {
            error "release: the record's time goes back at row [expr {$index + 1}]"
        }
    }
    set supply [lindex [dict get $table v(vdd)] end]
    if {$supply < 1.0} {
        error [format "release: the supply ends at %.4g V" $supply]
    }
    set half [expr {$supply / 2.0}]
    set edges [events $table $half]
    dict with edges {}
    set end [lindex $times end]

    # Judge every capture that is read inside the record
    set held_flags 0
    set wrong_valid 0
    set no_sun 0
    set not_exact 0
    set read {released_por 0 released_test 0}
    set first_exact {released_por "" released_test ""}
    foreach pulse [pulses $times [dict get $table v(capture)] $half] {
        lassign $pulse rise fall
        set at [expr {$fall + $read_delay}]
        if {$at > $end} {
            break
        }
        if {$rise < $ready_rise || ($rise >= $test_rise && $rise < $second_rise)} {
            set window held
        } elseif {$rise >= $ready_rise && $at < $test_rise} {
            set window released_por
        } elseif {$rise >= $second_rise} {
            set window released_test
        } else {
            # rose before trim_test and is read after it
            continue
        }
        lassign [report_at $table $half $at] valid sun_flag row_code col_code
        if {$window eq "held"} {
            incr held_flags [expr {$valid || $sun_flag}]
            continue
        }
        set exact [expr {$valid && $row_code == $row_expected && $col_code == $col_expected}]
        dict incr read $window
        incr wrong_valid [expr {$valid && !$exact}]
        incr no_sun $sun_flag
        incr not_exact [expr {!$exact}]
        if {$exact && [dict get $first_exact $window] eq ""} {
            dict set first_exact $window $rise
        }
    }
    if {[dict get $read released_por] == 0} {
        error [format "release: no capture is read between ready's rise at %.4g us and trim_test's rise at %.4g us" \
            [expr {$ready_rise * 1e6}] [expr {$test_rise * 1e6}]]
    }
    if {[dict get $read released_test] == 0} {
        error [format "release: no capture is read between ready's second rise at %.4g us and the end" \
            [expr {$second_rise * 1e6}]]
    }

    set figures [list wrong_valid $wrong_valid no_sun $no_sun not_exact $not_exact held_flags $held_flags \
        por_wait_us [expr {($ready_rise - $por_fall) * 1e6}] \
        test_wait_us [expr {($second_rise - $test_fall) * 1e6}]]
    foreach {window name fall_time} [list released_por first_exact_after_por_us $por_fall \
            released_test first_exact_after_test_us $test_fall] {
        set exact_rise [dict get $first_exact $window]
        if {$exact_rise ne ""} {
            lappend figures $name [expr {($exact_rise - $fall_time) * 1e6}]
        }
    }
    lappend figures captures_read [expr {[dict get $read released_por] + [dict get $read released_test]}] \
        por_fall_us [expr {$por_fall * 1e6}] test_fall_us [expr {$test_fall * 1e6}] \
        test_after_por_us [expr {($test_rise - $por_fall) * 1e6}] end_after_test_us [expr {($end - $test_fall) * 1e6}]
    return $figures
}

# Print the figures of the run in SIGNOFF_DIR
proc release::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "release: SIGNOFF_DIR must be set"
        exit 1
    }
    if {[catch {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) release_record.txt]] names table
        set figures [figures $names $table]
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach name {first_exact_after_por_us first_exact_after_test_us} {
        if {![dict exists $figures $name]} {
            puts stderr "release: no exact capture after the release for $name"
        }
    }
    foreach {name value} $figures {
        if {[string match *_us $name]} {
            puts [format "%s = %.4g" $name $value]
        } else {
            puts "$name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    release::main
}
