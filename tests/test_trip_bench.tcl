# Trip bench step tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches decks.tcl]
source [file join $root benches trip_common.tcl]
source [file join $root tests report.tcl]
set cut_case [decks::slurp [file join $root tests cases trip_array_cut.spice]]

puts "array_form"
report "extracted array" [expr {[trip::array_form $cut_case] eq "extracted"}] ""
report "schematic array" [expr {[trip::array_form ".subckt pixel_array a b\nx_r0_c0 pd0 rst vth pixel\n.ends\n"] eq "schematic"}] ""
fails "no pixel x_r0_c0" {trip::array_form ".subckt pixel_array a b\nx_r1_c0 pd8 rst pixel\n.ends\n"} "*neither*"

puts "drawn_pixel"
set cut [trip::drawn_pixel $cut_case]
set text [dict get $cut text]
report "five devices of pixel x_r0_c0" [expr {[dict get $cut devices] == 5}] $text
report "ports as the schematic pixel" [string match ".subckt drawn_pixel pd rst vth vbp_pixel row_n col_n vdd vss\n*" $text] $text
report "pd0, row_n0 and col_n0 renamed" [expr {[string match "*\nX2 x_r0_c0_mirror pd x_r0_c0_tail x_r0_c0_tail *" $text]
    && [string match "*\nX3 vss x_r0_c0_out row_n vss *" $text] && [string match "*\nX4 vss x_r0_c0_out col_n vss *" $text]
    && [string match "*\nCw0 col_n pd 1.5e-17*" $text]}] $text
report "sizes and junctions kept" [string match "*X5 vss rst pd vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1\n*" $text] $text
report "other pixels and dummies left out" [expr {![string match "*X1 *" $text] && ![string match "*X6 *" $text]
    && ![string match "*X7 *" $text] && ![string match "*Cw5 *" $text] && ![string match "*inverter*" $text]}] $text
report "coupling to another pixel goes to vss" [string match "*\nCw1 x_r0_c0_out vss 2e-18\n*" $text] $text
near "vth load is the rest of the array's" [dict get $cut vth_load] 3.0e-15 1e-9
fails "no pixel_array" {trip::drawn_pixel ".subckt other a\n.ends\n"} "*no subcircuit pixel_array*"
fails "pixel_array without .ends" {trip::drawn_pixel ".subckt pixel_array pd0 rst vth vbp_pixel row_n0 col_n0 vdd vss\nX0 a b c d nfet w=1\n"} "*no .ends*"
fails "missing port" {trip::drawn_pixel [string map {" col_n0 col_n1" " col_n1"} $cut_case]} "*no port col_n0*"
fails "garbled capacitor" {trip::drawn_pixel [string map {"Cw2 vth x_r0_c0_tail 1.6e-15" "Cw2 vth x_r0_c0_tail"} $cut_case]} "*Cw2 is not*"
fails "garbled capacitance" {trip::drawn_pixel [string map {"Cw3 vth x_r0_c1_tail 2.5f" "Cw3 vth x_r0_c1_tail 2.5x"} $cut_case]} "*'2.5x' is not a number*"
fails "three-terminal device" {trip::drawn_pixel [string map {"X3 vss x_r0_c0_out row_n0 vss" "X3 x_r0_c0_out row_n0 vss"} $cut_case]} "*X3 has 3 terminals*"
fails "no device of the pixel" {trip::drawn_pixel [string map {x_r0_c0 x_r0_c9 pd0 pd9} $cut_case]} "*no port pd0*"

puts "spice_value"
near "femto" [trip::spice_value 2.5f] 2.5e-15 1e-12
near "exponent" [trip::spice_value 1.6e-15] 1.6e-15 1e-12
near "mega" [trip::spice_value 1.5meg] 1.5e6 1e-12

puts "staircase"
set stairs [trip::staircase {1e-9 2e-9 3e-9} 80e-6 2e-6 vss pd]
report "held levels with edges" [expr {$stairs eq "istairs vss pd pwl(0 1e-09 8e-05 1e-09 8.2e-05 2e-09 0.00016 2e-09 0.000162 3e-09)"}] $stairs
set levels [trip::light_levels]
report "81 levels from 0.4 to 2.4 nA" [expr {[llength $levels] == 81 && abs([lindex $levels 0] - 0.4e-9) < 1e-15
    && abs([lindex $levels end] - 2.4e-9) < 1e-15}] [lrange $levels 0 2]

puts "stair_trips"
# An output that settles on each stair to a tanh of the light around
# 1.05 nA, rising or falling, with a wrong value early in each stair
set hold 80e-6
set times {}
set falling {}
set rising {}
set step 0
foreach level $levels {
    set final [expr {0.9 - 0.8 * tanh(($level - 1.05e-9) / 0.1e-9)}]
    foreach fraction {0.05 0.5 0.995} {
        lappend times [expr {($step + $fraction) * $hold}]
        set value [expr {$fraction < 0.9 ? 1.8 : $final}]
        lappend falling $value
        lappend rising [expr {1.8 - $value}]
    }
    incr step
}
set table [dict create time $times a $falling b $rising]
set trips [trip::stair_trips $table {time b} $levels $hold 0.45]
near "rising output trips at 1.05 nA" [lindex $trips 0] 1.05e-9 2e-3
set later {}
foreach time $times {
    set level [lindex $levels [expr {int($time / $hold)}]]
    lappend later [expr {0.9 + 0.8 * tanh(($level - 1.5e-9) / 0.1e-9)}]
}
set trips [trip::stair_trips [dict create time $times a $later b $rising] {time a b} $levels $hold 0.45]
near "first of two outputs trips at 1.5 nA" [lindex $trips 0] 1.5e-9 2e-3
near "second of two outputs trips at 1.05 nA" [lindex $trips 1] 1.05e-9 2e-3
fails "falling output" {trip::stair_trips [dict create time $times a $falling] {time a} $levels $hold 0.45} "*no rise crossing*"
fails "output sampled off its stairs" {trip::stair_trips [dict create time [lrange $times 0 2] a [lrange $rising 0 2]] {time a} $levels $hold 0.45} "*"
fails "output that never swings" {trip::stair_trips [dict create time $times a [lmap value $rising {expr {0.9}}]] {time a} $levels $hold 0.45} "*swings only*"

finish
