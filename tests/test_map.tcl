# Pixel map measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches map.tcl]
source [file join $root tests report.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gaspix_test_map_[pid]]
file mkdir $scratch
set names [list v-sweep]
foreach prefix {row_hit col_hit} {
    for {set line 0} {$line < 8} {incr line} { lappend names $prefix$line }
}

# Build a map table from a command that gives a line's level at a point
proc map_table {names level_of {points 64}} {
    set table [dict create]
    foreach name $names { dict set table $name {} }
    for {set point 0} {$point < $points} {incr point} {
        dict lappend table v-sweep [expr {double($point)}]
        foreach name [lrange $names 1 end] {
            regexp {^(row_hit|col_hit)(\d)$} $name -> prefix line
            dict lappend table $name [{*}$level_of $point $prefix $line]
        }
    }
    return $table
}

# Receiver outputs of a working array at 1.8 V
proc good {point prefix line} {
    set lit [expr {$prefix eq "row_hit" ? $point / 8 : $point % 8}]
    expr {$line == $lit ? 1.8 : 1e-8}
}
proc missing_via {point prefix line} {
    if {$point == 28 && $prefix eq "row_hit"} { return 1e-8 }
    good $point $prefix $line
}
proc stuck_row {point prefix line} {
    if {$prefix eq "row_hit" && $line == 0} { return 1.8 }
    good $point $prefix $line
}
proc swapped {point prefix line} {
    good $point [expr {$prefix eq "row_hit" ? "col_hit" : "row_hit"}] $line
}
proc near_half {point prefix line} {
    set lit [expr {$prefix eq "row_hit" ? $point / 8 : $point % 8}]
    expr {$line == $lit ? 1.0 : 0.8}
}

# Expect a count of wrong lines
proc expect {name table level wrong} {
    global names
    lassign [measure::wrong_lines $names $table $level 8 8] got places
    report $name [expr {$got == $wrong}] "got $got wrong lines, expected $wrong"
}

puts "test_map: known maps"
expect "working array" [map_table $names good] 0.9 0
expect "one missing row pull-down" [map_table $names missing_via] 0.9 1
lassign [measure::wrong_lines $names [map_table $names missing_via] 0.9 8 8] count places
report "missing pull-down named" [expr {$places eq {{pixel 28 row_hit3}}}] "named $places"
expect "row line stuck low" [map_table $names stuck_row] 0.9 56
expect "rows and columns swapped" [map_table $names swapped] 0.9 224

puts "test_map: threshold"
expect "lines near half supply" [map_table $names near_half] 0.9 0
expect "level twice too high" [map_table $names good] 1.8 128
expect "level twice too low" [map_table $names near_half] 0.4 896

puts "test_map: broken input"
fails "missing column" {measure::wrong_lines [lrange $names 0 end-1] [map_table $names good] 0.9 8 8} "*no col_hit7*"
fails "short sweep" {measure::wrong_lines $names [map_table $names good 63] 0.9 8 8} "*63 points*"
set shifted [map_table $names good]
dict set shifted v-sweep [lmap value [dict get $shifted v-sweep] {expr {$value + 1}}]
fails "sweep off by one" {measure::wrong_lines $names $shifted 0.9 8 8} "*point 0 lights pixel 1*"
fails "no level" {measure::wrong_lines $names [map_table $names good] "" 8 8} "*positive level*"
fails "negative level" {measure::wrong_lines $names [map_table $names good] -0.9 8 8} "*positive level*"

puts "test_map: bench readout"
set folder [file join $scratch run]
file mkdir $folder
set handle [open [file join $folder map_lines.txt] w]
puts $handle " [join $names {  }]"
set table [map_table $names missing_via]
for {set point 0} {$point < 64} {incr point} {
    puts $handle " [join [lmap name $names {format %.6e [lindex [dict get $table $name] $point]}] {  }]"
}
close $handle
set script [file join $root benches map.tcl]
set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $script 2>@1} output]
report "script prints the count" [expr {$code == 0 && [regexp -line {^wrong_lines = 1$} $output]}] "printed '$output'"
set handle [open [file join $folder map_lines.txt] a]
puts $handle " 64.0 1.8 garbled"
close $handle
set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $script 2>@1} output]
report "script fails on a garbled line" [expr {$code != 0 && ![regexp {wrong_lines =} $output]}] "printed '$output'"
file delete [file join $folder map_lines.txt]
set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $script 2>@1} output]
report "script fails with no data" [expr {$code != 0 && ![regexp {wrong_lines =} $output]}] "printed '$output'"
set code [catch {exec env SIGNOFF_DIR=$folder tclsh $script 2>@1} output]
report "script fails with no supply" [expr {$code != 0}] "printed '$output'"

puts "test_map: line pulls"
source [file join $root benches pulls.tcl]

# Build a pulls table from a command that gives a line's level at a step
proc pulls_table {names level_of {steps 9}} {
    set table [dict create]
    foreach name $names { dict set table $name {} }
    for {set step 0} {$step < $steps} {incr step} {
        dict lappend table v-sweep [expr {double($step)}]
        foreach name [lrange $names 1 end] {
            regexp {^(row_hit|col_hit)(\d)$} $name -> prefix line
            dict lappend table $name [{*}$level_of $step $prefix $line]
        }
    }
    return $table
}

# Receiver outputs of a working array at 1.8 V, every line asserted at the eight lit steps
proc pulled {step prefix line} {
    expr {$step < 8 ? 1.8 : 1e-8}
}
# Pixel 3,4 lit at step 1 with no row pull-down
proc pull_missing {step prefix line} {
    if {$step == 1 && $prefix eq "row_hit" && $line == 3} { return 1e-8 }
    pulled $step $prefix $line
}
proc column_stuck {step prefix line} {
    if {$prefix eq "col_hit" && $line == 6} { return 1.8 }
    pulled $step $prefix $line
}
proc pulls_near_half {step prefix line} {
    expr {$step < 8 ? 1.0 : 0.8}
}
proc dark_first {step prefix line} {
    pulled [expr {$step == 0 ? 8 : $step - 1}] $prefix $line
}
proc expect_pulls {name table level wrong} {
    global names
    lassign [measure::wrong_pulls $names $table $level 8 8 8 9] got places
    report $name [expr {$got == $wrong}] "got $got wrong lines, expected $wrong"
}
expect_pulls "working array pulls every line" [pulls_table $names pulled] 0.9 0
expect_pulls "one missing row pull-down" [pulls_table $names pull_missing] 0.9 1
lassign [measure::wrong_pulls $names [pulls_table $names pull_missing] 0.9 8 8 8 9] count places
report "missing pull-down named" [expr {$places eq {{step 1 row_hit3 not asserted}}}] "named $places"
expect_pulls "column stuck asserted in the dark" [pulls_table $names column_stuck] 0.9 1
expect_pulls "dark step first" [pulls_table $names dark_first] 0.9 32
expect_pulls "lines near half supply" [pulls_table $names pulls_near_half] 0.9 0
expect_pulls "level twice too high" [pulls_table $names pulled] 1.8 128
expect_pulls "level twice too low" [pulls_table $names pulls_near_half] 0.4 16
fails "pulls missing column" {measure::wrong_pulls [lrange $names 0 end-1] [pulls_table $names pulled] 0.9 8 8 8 9} "*no col_hit7*"
fails "pulls short sweep" {measure::wrong_pulls $names [pulls_table $names pulled 8] 0.9 8 8 8 9} "*8 points*"
set shifted [pulls_table $names pulled]
dict set shifted v-sweep [lmap value [dict get $shifted v-sweep] {expr {$value + 1}}]
fails "pulls sweep off by one" {measure::wrong_pulls $names $shifted 0.9 8 8 8 9} "*point 0 is step 1*"
fails "pulls no level" {measure::wrong_pulls $names [pulls_table $names pulled] "" 8 8 8 9} "*positive level*"

puts "test_map: pulls readout"
set handle [open [file join $folder pulls_lines.txt] w]
puts $handle " [join $names {  }]"
set table [pulls_table $names pull_missing]
for {set step 0} {$step < 9} {incr step} {
    puts $handle " [join [lmap name $names {format %.6e [lindex [dict get $table $name] $step]}] {  }]"
}
close $handle
set script [file join $root benches pulls.tcl]
set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $script 2>@1} output]
report "pulls script prints the count" [expr {$code == 0 && [regexp -line {^wrong_lines = 1$} $output]}] "printed '$output'"
set handle [open [file join $folder pulls_lines.txt] a]
puts $handle " 9.0 1.8 garbled"
close $handle
set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $script 2>@1} output]
report "pulls script fails on a garbled line" [expr {$code != 0 && ![regexp {wrong_lines =} $output]}] "printed '$output'"
file delete [file join $folder pulls_lines.txt]
set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $script 2>@1} output]
report "pulls script fails with no data" [expr {$code != 0 && ![regexp {wrong_lines =} $output]}] "printed '$output'"

file delete -force $scratch
finish
