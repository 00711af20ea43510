# Edge measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches edges.tcl]
source [file join $root tests report.tcl]

# Build a record from corner points, sampled every step
proc record {corners stop step} {
    set times {}
    set values {}
    for {set index 0} {1} {incr index} {
        set time [expr {$index * $step}]
        if {$time > $stop * (1 + 1e-12)} {
            break
        }
        lappend times $time
        lappend values [pwl $corners $time]
    }
    return [list $times $values]
}

proc pwl {corners time} {
    set previous_time ""
    foreach {corner value} $corners {
        if {$time <= $corner} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($corner - $previous_time)}]
        }
        set previous_time $corner
        set previous_value $value
    }
    return $previous_value
}

proc flat {times level} {
    lmap time $times {expr {$level}}
}

puts "number"
near "micro suffix" [edges::number 820000u] 0.82 1e-9
near "femto suffix" [edges::number 0.03807f] 3.807e-17 1e-9
near "mega suffix" [edges::number 2meg] 2e6 1e-9
fails "garbled number" {edges::number 1.2.3u} "*not a number*"

puts "same_devices"
set kit "X0 a b c d sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX1 a b c d sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
set layout "X0 c b a d sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=1.7 as=0.26 ps=2.5 w=1 l=0.15\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.2 ps=1.3 w=0.42 l=0.15\nC0 a b 0.1f"
report "layout holds the kit's two devices" [expr {[edges::same_devices $kit $layout] == 2}] ""
fails "wider device" {edges::same_devices $kit [string map {w=0.42 w=0.84} $layout]} "*do not match*"
fails "device of another type" {edges::same_devices $kit [string map {nfet_01v8 special_nfet_01v8} $layout]} "*do not match*"
fails "missing device" {edges::same_devices $kit [lindex [split $layout \n] 0]} "*do not match*"
fails "empty reference" {edges::same_devices "" $layout} "*no devices*"
fails "device without a length" {edges::same_devices $kit [string map {l=0.15 {}} $layout]} "*without w and l*"
set kept [edges::drop_empty_capacitors "C0 a b 0\nC1 a c 0.1f\nX0 a b c d model w=1 l=1"]
report "zero capacitor dropped, others kept" [expr {$kept eq "C1 a c 0.1f\nX0 a b c d model w=1 l=1"}] $kept

puts "transition"
# A fall from 1.8 V to 0 over 10 ns from 20 ns: 10-90% takes 8 ns, from 21 to 29 ns
lassign [record {20e-9 1.8 30e-9 0.0} 60e-9 0.05e-9] times falling
set supply [flat $times 1.8]
lassign [edges::transition $times $falling $supply 25e-9 fall] width begin end
near "clean fall takes 8 ns" $width 8e-9 1e-3
near "fall starts at 21 ns" $begin 21e-9 1e-3
near "fall ends at 29 ns" $end 29e-9 1e-3
lassign [record {20e-9 0.0 25e-9 1.8} 60e-9 0.05e-9] times rising
near "clean rise takes 4 ns" [lindex [edges::transition $times $rising $supply 22.5e-9 rise] 0] 4e-9 1e-3
fails "fall read as a rise" {edges::transition $times $falling $supply 25e-9 rise} "*no whole rise*"
fails "rise read as a fall" {edges::transition $times $rising $supply 22.5e-9 fall} "*no whole fall*"
fails "unknown direction" {edges::transition $times $rising $supply 22.5e-9 up} "*direction*"

# A rise that follows a supply ramping from 1 V to 2 V over 100 ns, 10-90% of the local supply
lassign [record {0 1.0 100e-9 2.0} 100e-9 0.1e-9] times ramp
lassign [record {40e-9 0.0 50e-9 1.5} 100e-9 0.1e-9] - following
# The 10% and 90% points fall where 0.15 V/ns meets 1.4 V plus 0.01 V/ns, at 0.9396 and 8.9362 ns after 40 ns
near "rise judged against the local supply" [lindex [edges::transition $times $following $ramp 45e-9 rise] 0] 7.9966e-9 1e-3

puts "states"
# Power-up: the signal follows half the supply, drops low, rises with por, then falls at the release
lassign [record {0 0.0 10e-6 1.8} 120e-6 0.01e-6] times ramp
set powerup [lmap time $times level $ramp {
    expr {$time < 3e-6 ? 0.5 * $level : ($time < 5e-6 ? 0.0 : ($time < 90e-6 ? $level : 0.0))}
}]
set states [edges::states $times $powerup $ramp 0.3 0.7 0.5]
report "released, asserted, released" [expr {[lmap {time state} $states {set state}] eq {low high low}}] $states
near "asserted at 5 us" [lindex $states 2] 5e-6 1e-3
near "released at 90 us" [lindex $states 4] 90e-6 1e-3
report "clean power-up has no extra transitions" [expr {[edges::extra_transitions $states high] == 0}] ""
report "one change from 4 to 80 us" [expr {[edges::changes $states 4e-6 80e-6] == 1}] ""
report "one change from 80 us" [expr {[edges::changes $states 80e-6 120e-6] == 1}] ""
report "power-up edges at 5 and 90 us" [expr {[lmap time [edges::last_edges $states] {format %.3g $time}] eq {5e-06 9e-05}}] \
    [edges::last_edges $states]
fails "polarity swapped" {edges::extra_transitions $states low} "*ends asserted low*"

# A signal that starts asserted and is released once
lassign [record {10e-9 1.8 20e-9 0.0} 40e-9 0.1e-9] times clean
set constant [flat $times 1.8]
set states [edges::states $times $clean $constant 0.3 0.7 0.5]
report "asserted from the start, released once" [expr {[edges::extra_transitions $states high] == 0}] $states
report "first state is not a change" [expr {[edges::changes $states 0 40e-9] == 1}] ""
report "no assertion edge when asserted from the start" [expr {[lindex [edges::last_edges $states] 0] eq ""}] [edges::last_edges $states]
fails "one state holds no release" {edges::last_edges {0 high}} "*no release*"

# A release that bounces back above 70% once counts two more
lassign [record {10e-9 1.8 20e-9 0.0 22e-9 1.5 24e-9 0.0} 40e-9 0.1e-9] times bouncing
set states [edges::states $times $bouncing [flat $times 1.8] 0.3 0.7 0.5]
report "glitching release counts two extra" [expr {[edges::extra_transitions $states high] == 2}] $states
report "glitching release changes three times" [expr {[edges::changes $states 0 40e-9] == 3}] ""

# A bounce that stays inside the hysteresis band is no transition
lassign [record {10e-9 1.8 20e-9 0.0 22e-9 1.0 24e-9 0.0} 40e-9 0.1e-9] times shallow
set states [edges::states $times $shallow [flat $times 1.8] 0.3 0.7 0.5]
report "bounce to 56% is no transition" [expr {[edges::extra_transitions $states high] == 0}] $states

# A power-up glitch before the release counts two more
set glitching [lmap time $times {expr {$time < 5e-9 || ($time > 8e-9 && $time < 9e-9) ? 0.0 : ($time < 30e-9 ? 1.8 : 0.0)}}]
set states [edges::states $times $glitching [flat $times 1.8] 0.3 0.7 0.5]
report "glitch while asserted counts two extra" [expr {[edges::extra_transitions $states high] == 2}] $states

# Points below the floor are not judged
set states [edges::states {0 1e-6 2e-6} {0.0 0.1 1.6} {0.3 0.5 1.8} 0.3 0.7 0.5]
report "state taken at the floor" [expr {[lrange $states 0 1] eq {1e-6 low} && [lindex $states 3] eq "high"}] $states
near "rise above the floor interpolated" [lindex $states 2] [expr {1e-6 + 1e-6 * 0.25 / 0.59}] 1e-9
fails "never asserted" {edges::extra_transitions [edges::states $times [flat $times 0.9] [flat $times 1.8] 0.3 0.7 0.5] high} \
    "*never asserted*"
fails "never released" {edges::extra_transitions [edges::states $times [flat $times 1.8] [flat $times 1.8] 0.3 0.7 0.5] high} \
    "*ends asserted*"
fails "thresholds in the wrong order" {edges::states $times $clean $constant 0.7 0.3 0.5} "*in order*"
fails "garbled value" {edges::states {0 1 2} {0 nan 1} {1 1 1} 0.3 0.7 0.5} "*not a number*"
fails "short value list" {edges::states {0 1 2} {0 1} {1 1 1} 0.3 0.7 0.5} "*equal*"
fails "time running back" {edges::states {0 2 1} {0 1 1} {1 1 1} 0.3 0.7 0.5} "*does not follow*"
fails "empty record" {edges::states {} {} {} 0.3 0.7 0.5} "*two or more*"

puts "longest_step"
near "steps holding the ends count" [edges::longest_step {0 1 2 5 6 7} 1.5 5.5] 3 1e-9
near "steps beside the interval do not" [edges::longest_step {0 4 5 6 7 10} 4.5 6.5] 1 1e-9
near "interval on record points" [edges::longest_step {0 1 3 4} 1 3] 2 1e-9
fails "interval outside the record" {edges::longest_step {0 1 2} 1 3} "*inside the record*"
fails "interval backwards" {edges::longest_step {0 1 2} 1.5 0.5} "*inside the record*"

puts "window"
# A 10 uA triangle over 10 ns in a 20 ns window: mean 2.5 uA
lassign [record {10e-9 0.0 15e-9 10e-6 20e-9 0.0} 40e-9 0.1e-9] times triangle
lassign [edges::window $times $triangle 10e-9 30e-9] peak mean
near "triangle peak" $peak 10e-6 1e-6
near "triangle mean" $mean 2.5e-6 1e-3
lassign [record {10e-9 0.0 12e-9 8e-6 14e-9 0.0 20e-9 0.0 22e-9 3e-6 24e-9 0.0} 40e-9 0.1e-9] times early
near "larger pulse first" [lindex [edges::window $times $early 5e-9 30e-9] 0] 8e-6 1e-6
lassign [record {10e-9 0.0 12e-9 3e-6 14e-9 0.0 20e-9 0.0 22e-9 8e-6 24e-9 0.0} 40e-9 0.1e-9] times late
near "larger pulse last" [lindex [edges::window $times $late 5e-9 30e-9] 0] 8e-6 1e-6
near "window ends inside a step" [lindex [edges::window {0 1 2} {0 2 2} 0.5 1.5] 1] 1.75 1e-9
fails "window outside the record" {edges::window $times $triangle 30e-9 50e-9} "*inside the record*"
fails "window backwards" {edges::window $times $triangle 20e-9 10e-9} "*inside the record*"

puts "check_margin"
# The margin is 20 us: a record to 30 us covers a release at 9 us, not one at 11 us
near "record 21 us past a release at 9 us" [edges::check_margin {0 10e-6 20e-6 30e-6} 9e-6] 21e-6 1e-9
fails "record 19 us past a release at 11 us" {edges::check_margin {0 10e-6 20e-6 30e-6} 11e-6} "*short of the 20 us margin*"
near "record ending on the margin" [edges::check_margin {0 1e-6 25e-6} 5e-6] 20e-6 1e-9
fails "record ending before the release" {edges::check_margin {0 10e-6} 12e-6} "*short of*"
fails "empty record" {edges::check_margin {} 1e-6} "*fewer than two*"

finish
