# Latency sweep record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools latency_sweep.tcl]
source [file join $root tests report.tcl]

puts "read_points"
set text [string cat [join {
    "VCD info: dumpfile"
    "latency temperature 27.0 current 1.0000e-08 latency_us 5.4200 row_code 6 col_code 8 valid 1"
    "latency temperature 27.0 current 1.0000e-09 latency_us none row_code 0 col_code 0 valid 0"
    "latency temperature 27.0 current 2.5119e-09 latency_us 16.1000 row_code 14 col_code 14 valid 1"
    "latency temperature 27.0 current 1.0000e-07 latency_us 1.3000 row_code 6 col_code 8 valid 1"
    "benches/sun_sweep_tb.sv:82: $finish called at 59000000 (1ps)"
} \n] \n]
set points [latency_sweep::read_points [scratch forward $text] 27 4]
report "ordered by current" [expr {[lmap point $points {lindex $point 0}] eq {1.0000e-09 2.5119e-09 1.0000e-08 1.0000e-07}}] $points
report "no line reads as an empty latency" [expr {[lindex $points 0 1] eq "" && ![lindex $points 0 2]}] [lindex $points 0]
report "wrong codes with valid high are not exact" [expr {[lindex $points 1 1] == 16.1 && ![lindex $points 1 2]}] [lindex $points 1]
report "right codes with valid high are exact" [expr {[lindex $points 2 1] == 5.42 && [lindex $points 2 2]}] [lindex $points 2]
set swapped [string map {"row_code 6 col_code 8" "row_code 8 col_code 6"} $text]
report "swapped row and column codes are not exact" [expr {![lindex [latency_sweep::read_points [scratch swapped $swapped] 27 4] 2 2]}] ""
set reversed [join [lreverse [split [string trim $text] \n]] \n]
report "either order gives the same points" [expr {[latency_sweep::read_points [scratch reversed $reversed] 27 4] eq $points}] ""
set cold [string map {"temperature 27.0" "temperature 0.0"} $text]
report "0 C reads" [expr {[llength [latency_sweep::read_points [scratch cold $cold] 0 4]] == 4}] ""
fails "missing file" {latency_sweep::read_points /nonexistent/latency.log 27 4} "*cannot read*"
fails "garbled line" {latency_sweep::read_points [scratch garbled "${text}latency temperature 27.0 current 2.0000e-08 latency_us 5.4x row_code 6 col_code 8 valid 1\n"] 27 5} "*unparsed*"
fails "same current twice" {latency_sweep::read_points [scratch twice "${text}latency temperature 27.0 current 1.0000e-08 latency_us 5.4300 row_code 6 col_code 8 valid 1\n"] 27 5} "*twice*"
fails "lines high at release" {latency_sweep::read_points [scratch high "${text}latency: lines 00011100 00111000 high at reset release\n"] 27 5} "*unparsed*"
fails "wrong temperature" {latency_sweep::read_points [scratch forward $text] 70 4} "*holds 27.0 C, expected 70 C*"
fails "frame missing" {latency_sweep::read_points [scratch forward $text] 27 5} "*holds 4 frames, expected 5*"

puts "latency_at"
near "10 nA" [latency_sweep::latency_at $points 10e-9] 5.42 1e-9
near "100 nA" [latency_sweep::latency_at $points 100e-9] 1.3 1e-9
fails "no line at 1 nA" {latency_sweep::latency_at $points 1e-9} "*no line rose*"
fails "no frame at 20 nA" {latency_sweep::latency_at $points 20e-9} "*no frame at*"

puts "least_passing"
set sweep {{1e-9 {} 0} {2e-9 20.0 0} {5e-9 12.0 1} {1e-8 5.0 1} {2e-8 3.0 1}}
report "within 15 us from 5 nA" [expr {[latency_sweep::least_passing $sweep {latency_sweep::within 15.0}] == 5e-9}] ""
report "within 4 us from 20 nA" [expr {[latency_sweep::least_passing $sweep {latency_sweep::within 4.0}] == 2e-8}] ""
report "exact from 5 nA" [expr {[latency_sweep::least_passing $sweep latency_sweep::exact] == 5e-9}] ""
set dip {{1e-9 {} 0} {2e-9 12.0 1} {5e-9 16.0 0} {1e-8 5.0 1} {2e-8 3.0 1}}
report "a slow frame above a fast one sets the edge" [expr {[latency_sweep::least_passing $dip {latency_sweep::within 15.0}] == 1e-8}] ""
report "an inexact frame above an exact one sets the edge" [expr {[latency_sweep::least_passing $dip latency_sweep::exact] == 1e-8}] ""
fails "brightest frame too slow" {latency_sweep::least_passing $sweep {latency_sweep::within 2.0}} "*brightest frame fails*"
fails "dimmest frame within the limit" {latency_sweep::least_passing [lrange $sweep 1 end] {latency_sweep::within 25.0}} "*does not reach the edge*"

puts "worst"
set cold [dict create temperature 0 at_10na 6.1]
set hot [dict create temperature 70 at_10na 4.2]
report "slowest first" [expr {[dict get [latency_sweep::worst [list $cold $hot] at_10na] temperature] == 0}] ""
report "slowest last" [expr {[dict get [latency_sweep::worst [list $hot $cold] at_10na] temperature] == 0}] ""

finish
