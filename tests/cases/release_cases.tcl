# Writes the synthetic records of tests/test_release.tcl. Run from the project root:
#   tclsh tests/cases/release_cases.tcl
#
# Each record is a short run at 1.8 V in the layout of the release bench's
# release_record.txt. The supply ramps to 1.8 V in 0.5 us, por falls at 1 us,
# ready rises at 2 us, trim_test is high from 4 to 5 us, ready falls at 4.05 us
# and rises again at 6 us, and the record ends at 7.5 us. Captures rise every
# 0.5 us from 0.1 us and fall 0.25 us later, 15 in all: captures 0 to 3 are held
# before the first release, 4 to 7 are read after it, 8 to 11 are held while
# trim_test is high or the threshold settles, and 12 to 14 are read after the
# second release. Every edge takes 2 ns and is centred on its time.

set edge 1e-9
set half_period 0.25e-6
set top 1.8

# Piecewise-linear level at time t from a flat list of corner times and values
proc pwl {corners t} {
    set previous_time ""
    foreach {corner value} $corners {
        if {$t <= $corner} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($t - $previous_time) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return $previous_value
}

# Corners of a signal that starts at low and steps to each level at each time
proc steps {low changes} {
    global edge
    set corners [list 0.0 $low]
    set level $low
    foreach {time next} $changes {
        lappend corners [expr {$time - $edge}] $level [expr {$time + $edge}] $next
        set level $next
    }
    return $corners
}

# Corners of a signal that starts low and toggles at each time
proc toggles {times top} {
    set level 0.0
    set changes {}
    foreach time $times {
        set level [expr {$level > 0 ? 0.0 : $top}]
        lappend changes $time $level
    }
    return [steps 0.0 $changes]
}

# Write one record. reports maps a capture number to what the logic shows after
# its falling edge: {valid no_sun row_code col_code}; the outputs clear where
# ready falls. Options replace the edge times of por, ready and trim_test.
proc write_case {name reports args} {
    global edge half_period top
    set options [dict merge {
        por {1.0e-6}
        ready {2.0e-6 4.05e-6 6.0e-6}
        test {4.0e-6 5.0e-6}
        stop 7.5e-6
    } $args]
    set stop [dict get $options stop]

    set supply [list 0.0 0.0 0.5e-6 $top]
    set por [list 0.0 0.0 0.5e-6 $top]
    foreach time [dict get $options por] {
        lappend por [expr {$time - $edge}] $top [expr {$time + $edge}] 0.0
    }
    set ready [toggles [dict get $options ready] $top]
    set test [toggles [dict get $options test] $top]

    # Captures, and the output state after each fall and at each fall of ready
    set capture_changes {}
    set events {}
    for {set number 0} {1} {incr number} {
        set rise [expr {0.1e-6 + $number * 0.5e-6}]
        set fall [expr {$rise + $half_period}]
        if {$fall + $edge > $stop} {
            break
        }
        lappend capture_changes $rise $top $fall 0.0
        if {[dict exists $reports $number]} {
            lappend events [expr {$fall + $edge}] [dict get $reports $number]
        }
    }
    set rising 1
    foreach time [dict get $options ready] {
        if {!$rising} {
            lappend events [expr {$time + $edge}] {0 0 0 0}
        }
        set rising [expr {!$rising}]
    }
    set events [lsort -real -stride 2 -index 0 $events]
    set capture [steps 0.0 $capture_changes]

    # Every corner time of every signal
    set times [list 0.0 $stop]
    foreach corners [list $supply $por $ready $test $capture] {
        foreach {time -} $corners {
            if {$time >= 0 && $time <= $stop} {
                lappend times $time
            }
        }
    }
    foreach {time -} $events {
        lappend times [expr {$time - $edge}]
    }
    set times [lsort -real -unique $times]

    set handle [open [file join tests cases release_$name.txt] w]
    puts -nonewline $handle [format " %-16s" time]
    foreach column {v(vdd) v(por) v(ready) v(trim_test) v(capture) v(valid) v(no_sun)
            v(row_code3) v(row_code2) v(row_code1) v(row_code0) v(col_code3) v(col_code2) v(col_code1) v(col_code0)} {
        puts -nonewline $handle [format "%-16s" $column]
    }
    puts $handle ""
    foreach time $times {
        set state {0 0 0 0}
        foreach {change report} $events {
            if {$change <= $time * (1 + 1e-12)} {
                set state $report
            }
        }
        lassign $state valid no_sun row_code col_code
        set levels [list [pwl $supply $time] [pwl $por $time] [pwl $ready $time] [pwl $test $time] [pwl $capture $time] \
            [expr {$valid * $top}] [expr {$no_sun * $top}]]
        foreach code [list $row_code $col_code] {
            foreach bit {3 2 1 0} {
                lappend levels [expr {(($code >> $bit) & 1) * $top}]
            }
        }
        puts -nonewline $handle [format " %.8e " $time]
        foreach level $levels {
            puts -nonewline $handle [format " %.8e " $level]
        }
        puts $handle ""
    }
    close $handle
    puts "wrote tests/cases/release_$name.txt"
}

set exact {1 0 6 8}
set released {4 5 6 7 12 13 14}

# Every capture after a release is exact
set reports {}
foreach number $released {
    dict set reports $number $exact
}
write_case clean $reports

# The threshold still settling: no_sun and a not-valid capture after each release,
# and a no_sun capture before the first release
write_case known [dict create 1 {0 1 0 0} 2 {0 0 0 0} 4 {0 1 0 0} 5 {0 0 0 0} 6 $exact 7 $exact 12 {0 1 0 0} 13 $exact 14 $exact]

# A column code one half pixel short after the second release
write_case wrong_code [dict replace $reports 13 {1 0 6 7}]

# trim_test rises before ready's first rise
write_case test_first $reports test {1.5e-6 5.0e-6}

# ready rises again while trim_test is still high
write_case ready_inside_test $reports ready {2.0e-6 4.05e-6 4.5e-6}

# ready never rises
write_case no_ready {} ready {}

# ready does not rise again after trim_test
write_case no_second_ready [dict remove $reports 12 13 14] ready {2.0e-6 4.05e-6}

# ready drops for 0.2 us inside the first released window
write_case ready_glitch $reports ready {2.0e-6 3.0e-6 3.2e-6 4.05e-6 6.0e-6}

# ready stays high through trim_test
write_case ready_stays $reports ready {2.0e-6}

# ready rises at por's fall, so the captures read while the threshold settles
# count: no_sun, then a column code one half pixel short
set early [dict merge $reports [dict create 2 {0 1 0 0} 3 {1 0 6 7}]]
write_case early $early ready {1.0e-6 4.05e-6 6.0e-6}

# ready rises while por is still high, after the ramp
write_case before_por [dict merge $early [dict create 1 {0 1 0 0}]] ready {0.55e-6 4.05e-6 6.0e-6}

# The clean record with one field garbled, as a cut write would leave it
set handle [open tests/cases/release_clean.txt r]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
set fields [regexp -all -inline {\S+} [lindex $lines 30]]
lset fields 6 1.80000000e+0x
lset lines 30 " [join $fields {  }]"
set handle [open tests/cases/release_garbled.txt w]
puts $handle [join $lines \n]
close $handle
puts "wrote tests/cases/release_garbled.txt"
