# Sun-angle sweep record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools sun_sweep.tcl]
source [file join $root tests report.tcl]

puts "read_sweep"
set text "header\nsweep axis x angle -1.000 row_code 7 col_code 0 valid 0 no_sun 1\n"
append text "sweep axis x angle 0.000 row_code 7 col_code 6 valid 1 no_sun 0\n"
append text "sweep axis x angle 1.000 row_code 7 col_code 6 valid 1 no_sun 0\n"
append text "sweep axis x angle 2.000 row_code 7 col_code 7 valid 1 no_sun 0\n"
append text "sweep axis x angle 3.000 row_code 7 col_code 8 valid 1 no_sun 0\n"
append text "sweep axis x angle 4.000 row_code 7 col_code 8 valid 1 no_sun 0\n"
append text "sweep axis x angle 5.000 row_code 7 col_code 8 valid 1 no_sun 0\n"
append text "sweep axis x angle 6.000 row_code 7 col_code 10 valid 1 no_sun 0\n"
set points [read_sweep [scratch forward $text] x]
report "x axis reads the column code" [expr {[lindex $points 1 1] == 6 && [llength $points] == 8}] $points
set y_text [string map {"axis x" "axis y" "row_code 7 col_code" "col_code 3 row_code"} $text]
set y_text [regsub -all {col_code 3 row_code ([0-9]+)} $y_text {row_code \1 col_code 3}]
set y_points [read_sweep [scratch y $y_text] y]
report "y axis reads the row code" [expr {[lindex $y_points 1 1] == 6}] $y_points
set reversed [join [lreverse [split [string trim $text] \n]] \n]
report "either order gives the same points" [expr {[read_sweep [scratch reversed $reversed] x] eq $points}] ""
fails "missing file" {read_sweep /nonexistent/sweep.log x} "*cannot read*"
fails "garbled line" {read_sweep [scratch garbled "$text\nsweep axis x angle 7 row_code 7 col_code ten valid 1 no_sun 0\n"] x} "*unparsed*"
fails "wrong axis" {read_sweep [scratch axis $text] y} "*holds axis x*"
fails "one line is too few" {read_sweep [scratch short "sweep axis x angle 0.000 row_code 7 col_code 6 valid 1 no_sun 0\n"] x} "*holds 1 sweep*"

puts "transitions"
set found [transitions $points]
report "three changes, invalid samples left out" [expr {[llength $found] == 3}] $found
near "first change halfway" [lindex $found 0 0] 1.5 1e-9
report "first change from 6 to 7" [expr {[lindex $found 0 1] == 6 && [lindex $found 0 2] == 7}] $found
near "last change halfway" [lindex $found 2 0] 5.5 1e-9

puts "field_of_view"
set view [field_of_view $points]
report "valid from 0 to 6 degrees" [expr {[lindex $view 0] == 0.0 && [lindex $view 1] == 6.0}] $view
fails "no valid sample" {field_of_view {{0 0 0 1} {1 0 0 1}}} "*no valid code*"

puts "angular_step"
near "median of 1 and 3 degrees" [angular_step $found] 2.0 1e-9
near "median of three spacings" [angular_step {{0 0 1} {1 1 2} {4 2 3} {6 3 4}}] 2.0 1e-9
fails "one change is too few" {angular_step {{0 0 1}}} "*fewer than two*"

puts "code_angle"
near "code 7 is the centre" [expr {[code_angle 7 20.0 200.0] + 1.0}] 1.0 1e-9
near "code 14 at +19.29 degrees" [code_angle 14 20.0 200.0] [expr {atan(70.0 / 200.0) * 180 / acos(-1)}] 1e-9
near "code 0 at -19.29 degrees" [code_angle 0 20.0 200.0] [expr {-atan(70.0 / 200.0) * 180 / acos(-1)}] 1e-9

finish
