# Corner table tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools corner_table.tcl]
source [file join $root tests report.tcl]

puts "worst"
report "greatest under a maximum" [expr {[corners::worst {3.1 6.2 4.0} "" 15] == 6.2}] "got [corners::worst {3.1 6.2 4.0} {} 15]"
report "greatest under a maximum, other order" [expr {[corners::worst {6.2 3.1} "" 15] == 6.2}] "got [corners::worst {6.2 3.1} {} 15]"
report "least over a minimum" [expr {[corners::worst {66.2 72.8} 55 ""] == 66.2}] "got [corners::worst {66.2 72.8} 55 {}]"
report "least over a minimum, other order" [expr {[corners::worst {72.8 66.2} 55 ""] == 66.2}] "got [corners::worst {72.8 66.2} 55 {}]"
report "nearer the maximum under both" [expr {[corners::worst {0.95 1.5} 0.6 1.6] == 1.5}] "got [corners::worst {0.95 1.5} 0.6 1.6]"
report "nearer the minimum under both" [expr {[corners::worst {1.3 0.7} 0.6 1.6] == 0.7}] "got [corners::worst {1.3 0.7} 0.6 1.6]"
report "a miss is worst" [expr {[corners::worst {-0.2 1.4} 0 ""] == -0.2}] "got [corners::worst {-0.2 1.4} 0 {}]"
fails "no values" {corners::worst {} "" 1} "*no values*"
fails "no limit" {corners::worst {1 2} "" ""} "*no limit*"

puts "read_values"
set text "row,where,value,unit,netlist\noffset,\"ss_cold, sigma of 30 samples\",3.678,mV,schematic\n"
report "a quoted comma" [expr {[corners::read_values $text] eq {{offset ss_cold 3.678}}}] "got [corners::read_values $text]"
fails "an unclosed quote" {corners::read_values "row,where,value,unit,netlist\noffset,\"ss_cold, sigma,3.6,mV,schematic\n"} "*cannot read*"
set text "row,where,value,unit,netlist\nlatency,ss_cold spot=5,6.1708,us,schematic\nlatency,tt spot=5,5.244,us,schematic\ntrim_code,ff_hot,10.0,code,schematic\n"
set values [corners::read_values $text]
report "three values" [expr {[llength $values] == 3}] "got $values"
report "corner before the conditions" [expr {[lindex $values 0] eq {latency ss_cold 6.1708}}] "got [lindex $values 0]"
report "corner alone" [expr {[lindex $values 2] eq {trim_code ff_hot 10.0}}] "got [lindex $values 2]"
fails "no header" {corners::read_values "latency,tt,5.2,us,schematic\n"} "*header*"
fails "garbled value" {corners::read_values "row,where,value,unit,netlist\nlatency,tt,5.2.4,us,schematic\n"} "*value '5.2.4'*"
fails "short line" {corners::read_values "row,where,value,unit,netlist\nlatency,tt,5.2\n"} "*cannot read the line*"

puts "rows"
set config {
[[spec]]
name = "latency"
figure = "frame.latency_us"
max = 15
unit = "us"
about = "reset release to valid lines"

[[bench]]
name = "frame"
command = "tclsh benches/frame.tcl"
cell = ["pixel", "pixel_array"]

[[spec]]
name = "trip"
figure = "trip.trip_na"
min = 0.6
max = 1.6
unit = "nA"
stretch = true
}
set specs [corners::blocks $config spec]
report "two rows" [expr {[llength $specs] == 2}] "got $specs"
set benches [corners::blocks $config bench]
report "one bench" [expr {[llength $benches] == 1 && [dict get [lindex $benches 0] name] eq "frame"}] "got $benches"
set values {{latency tt 5.244} {latency ss_cold 6.1708} {latency ss_cold 5.9} {trip tt 0.95} {trip tt 1.55}}
set rows [corners::rows $specs {frame {schematic, extracted array}} $values]
set first [lindex $rows 0]
report "latency worst at each corner" [expr {[lrange $first 2 4] eq {5.244 6.171 {not run}}}] "got $first"
report "latency source" [expr {[lindex $first end] eq "schematic, extracted array"}] "got $first"
report "latency named before its text" [expr {[lindex $first 0] eq "``latency``: reset release to valid lines"}] "got $first"
set second [lindex $rows 1]
report "trip nearer a limit, and marked stretch" [expr {[lindex $second 2] == 1.55 && [lindex $second 0] eq "``trip`` (stretch)"}] "got $second"
report "trip limits" [expr {[lindex $second 1] eq "at least 0.6, at most 1.6"}] "got $second"
fails "missing configuration" {corners::read_config /nonexistent/none.toml $root} "*cannot read*"
fails "garbled line" {corners::blocks "\[\[spec\]\]\nname: latency\n" spec} "*cannot read the line*"

finish
