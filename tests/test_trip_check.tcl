# Trip check record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trip_check.tcl]
source [file join $root tests report.tcl]
set scratch [scratch_folder]
set cases [file join $root tests cases]

# Write a run folder with a header and one of the case logs
proc run_folder {name corner temperature supply log} {
    global scratch cases
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle "* $corner temp=$temperature vdd=$supply\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp $temperature\n.param vdd=$supply"
    close $handle
    file copy -force [file join $cases $log] [file join $folder command.log]
    return $folder
}

# Make a run as read_run returns it
proc run {corner temperature supply trip {code 14} {iref 1.0}} {
    return [dict create corner $corner temperature $temperature supply $supply code $code iref $iref trip $trip]
}

puts "read_run"
set got [trip_check::read_run [run_folder fixture ff_hot 70 1.98 trip_fixture.log]]
report "fixture run" [expr {[dict get $got corner] eq "ff_hot" && [dict get $got temperature] == 70 && [dict get $got supply] == 1.98
    && [dict get $got code] == 11 && [dict get $got iref] == 0.9934 && [dict get $got trip] == 1.2}] $got
set got [trip_check::read_run [run_folder array ss_cold 0 1.62 trip_array.log]]
report "array run reads its own figures" [expr {[dict get $got corner] eq "ss_cold" && [dict get $got temperature] == 0
    && [dict get $got iref] == 0.9931 && [dict get $got trip] == 1.197}] $got
set got [trip_check::read_run [run_folder given ff_hot 70 1.98 trip_array_given.log]]
report "run with a given code has no iref_test" [expr {[dict get $got code] == 11 && [dict get $got iref] eq ""}] $got
fails "garbled iref_test" {trip_check::read_run [run_folder garbled tt 27 1.8 trip_garbled.log]} "*no trim search result*"
fails "run that never printed its trip point" {trip_check::read_run [run_folder unfinished tt 27 1.8 trip_unfinished.log]} "*no trim code*"
fails "missing run folder" {trip_check::read_run [file join $scratch nothing]} "*cannot read*header.spice"
set folder [run_folder no_corner tt 27 1.8 trip_fixture.log]
set handle [open [file join $folder header.spice] w]
puts $handle ".temp 27\n.param vdd=1.8"
close $handle
fails "header without a corner" {trip_check::read_run $folder} "*no corner*"

puts "mode"
set init [scratch init "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"]
report "mode read from the init" [expr {[trip_check::mode $init] eq "hsa"}] [trip_check::mode $init]
set init [scratch plain_init "set num_threads=1\n"]
report "init without a mode" [expr {[trip_check::mode $init] eq "none"}] [trip_check::mode $init]
fails "missing init" {trip_check::mode [file join $scratch nothing]} "*cannot read*"

puts "compare"
set outcome [trip_check::compare [run tt 0 1.62 1.004] [run tt 0 1.62 1.0] 0.5]
near "difference in percent of the array" [dict get $outcome difference] 0.4 1e-6
report "0.4% passes" [dict get $outcome pass] $outcome
set outcome [trip_check::compare [run tt 0 1.62 0.994] [run tt 0 1.62 1.0] 0.5]
near "negative difference" [dict get $outcome difference] -0.6 1e-6
report "-0.6% misses" [expr {![dict get $outcome pass] && [string match "trip -0.60%" [lindex [dict get $outcome reasons] 0]]}] $outcome
set outcome [trip_check::compare [run tt 0 1.62 1.0] [run tt 0 1.62 0.994] 0.5]
report "+0.6% misses in the other order" [expr {![dict get $outcome pass] && [string match "trip +0.60%" [lindex [dict get $outcome reasons] 0]]}] $outcome
set outcome [trip_check::compare [run ff_hot 27 1.8 1.2 11] [run ff_hot 27 1.8 1.2 10] 0.5]
report "different codes miss" [expr {![dict get $outcome pass] && [string match "codes 11 and 10" [lindex [dict get $outcome reasons] 0]]}] $outcome
set outcome [trip_check::compare [run tt 27 1.8 1.0 14 1.01] [run tt 27 1.8 1.0 14 1.0] 0.5]
report "iref_test 1% apart misses" [expr {![dict get $outcome pass] && [string match "iref_test +1.00%" [lindex [dict get $outcome reasons] 0]]}] $outcome

puts "table"
set fixture_runs {}
set array_runs {}
foreach point [trip_check::points] {
    lassign $point corner temperature supply
    lappend fixture_runs [run $corner $temperature $supply 1.001]
    lappend array_runs [run $corner $temperature $supply 1.0]
}
report "15 points" [expr {[llength [trip_check::points]] == 15}] [trip_check::points]
lassign [trip_check::table $fixture_runs $array_runs 0.5] rows misses
report "a header and 15 rows, no misses" [expr {[llength $rows] == 16 && [llength $misses] == 0}] $misses
report "first row is tt at 0 C and 1.62 V" [string match "tt, 0 C, 1.62 V" [lindex $rows 1 0]] [lindex $rows 1]
report "last row is ff_hot's trim point" [string match "ff_hot, 27 C, 1.8 V (trim)" [lindex $rows end 0]] [lindex $rows end]
set shuffled [lreverse $fixture_runs]
lset shuffled 3 [run [dict get [lindex $shuffled 3] corner] [dict get [lindex $shuffled 3] temperature] [dict get [lindex $shuffled 3] supply] 1.02]
lassign [trip_check::table $shuffled $array_runs 0.5] rows misses
report "a 2% point among 15 shows as one miss" [expr {[llength $misses] == 1 && [string match "*trip +2.00%*" [lindex $misses 0]]}] $misses
report "its row says miss" [expr {[llength [lsearch -all -glob [lmap row $rows {lindex $row end}] miss*]] == 1}] $rows
set miss_rows $rows
set miss_list $misses
fails "missing array point" {trip_check::table $fixture_runs [lrange $array_runs 1 end] 0.5} "*0 runs at tt, 0 C and 1.62 V*"
fails "point run twice" {trip_check::table [linsert $fixture_runs 0 [run tt 0 1.62 1.0]] $array_runs 0.5} "*2 runs at tt, 0 C*"

set given [lmap run $array_runs {expr {[dict get $run temperature] == 27 ? $run : [dict replace $run iref ""]}}]
lassign [trip_check::table $fixture_runs $given 0.5] rows misses
report "a given code takes its trim point's iref_test" [expr {[llength $misses] == 0 && [lindex $rows 1 2] eq "1, 1"}] [lindex $rows 1]
set wrong [lreplace $given 0 0 [dict replace [lindex $given 0] iref "" code 13]]
fails "a code other than the trim point's" {trip_check::table $fixture_runs $wrong 0.5} "*given code 13, not its trim point's*"

puts "page"
set page [file join $scratch trip_check.rst]
trip_check::page $page "abc1234" hsa $miss_rows $miss_list 0.5 {300 3000}
set text [record::read_file $page test]
report "page names the commit and the mode" [expr {[string match "*commit abc1234*" $text] && [string match "*ngbehavior=hsa*" $text]}] ""
report "page lists the miss" [string match "*These points miss:*trip +2.00%*" $text] ""

finish
