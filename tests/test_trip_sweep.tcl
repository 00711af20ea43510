# Trip sweep record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trip_sweep.tcl]
source [file join $root tests report.tcl]
set scratch [scratch_folder]

# Write a run folder with a header and a trip log
proc run_folder {name temperature supply code trip {iref 1.001} {search_code ""}} {
    global scratch
    if {$search_code eq ""} {
        set search_code $code
    }
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle "* tt temp=$temperature vdd=$supply\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp $temperature\n.param vdd=$supply"
    close $handle
    set handle [open [file join $folder command.log] w]
    puts $handle "trip: trim search at 27 C and 1.8 V\ntrip: code $search_code gives $iref nA on iref_test\ntrip: sweep at $supply V and $temperature C"
    puts $handle "trim_code = $code\ntrip_na = $trip\ntrip_spread_pct = 2e-07"
    close $handle
    return $folder
}

# Make a run as read_run returns it
proc run {temperature supply trip {code 14}} {
    return [dict create temperature $temperature supply $supply code $code iref 1.0 trip $trip]
}

puts "read_run"
set got [trip_sweep::read_run [run_folder cold 0.0 1.62 14 0.9613]]
report "temperature and supply from the header" [expr {[dict get $got temperature] == 0 && [dict get $got supply] == 1.62}] $got
report "code, iref_test and trip from the log" [expr {[dict get $got code] == 14 && [dict get $got iref] == 1.001
    && [dict get $got trip] == 0.9613}] $got
set got [trip_sweep::read_run [run_folder hot 70 1.98 11 1.196 0.98]]
report "a second run reads its own figures" [expr {[dict get $got temperature] == 70 && [dict get $got supply] == 1.98
    && [dict get $got code] == 11 && [dict get $got trip] == 1.196 && [dict get $got iref] == 0.98}] $got
fails "missing folder" {trip_sweep::read_run [file join $scratch nothing]} "*cannot read*header.spice"
set folder [run_folder no_log 27 1.8 14 1.06]
file delete [file join $folder command.log]
fails "missing log" {trip_sweep::read_run $folder} "*cannot read*command.log"
set folder [run_folder no_temperature 27 1.8 14 1.06]
set handle [open [file join $folder header.spice] w]
puts $handle ".param vdd=1.8"
close $handle
fails "header without a temperature" {trip_sweep::read_run $folder} "*no temperature*"
fails "garbled trip point" {trip_sweep::read_run [run_folder garbled 27 1.8 14 1.0x6]} "*no trip point*"
fails "trim search disagrees with the code" {trip_sweep::read_run [run_folder disagree 27 1.8 14 1.06 1.001 13]} "*no trim search*"

puts "collect"
set grid [list [run 70 1.98 1.2] [run 0 1.62 0.96] [run 70 1.62 1.15] [run 0 1.98 1.01]]
set ordered [trip_sweep::collect $grid {0 70} {1.62 1.98}]
report "ordered by supply, then temperature" [expr {[lmap entry $ordered {dict get $entry trip}] eq {0.96 1.15 1.01 1.2}}] $ordered
report "0.0 C in a header matches 0 in the grid" [expr {[llength [trip_sweep::collect [list [run 0.0 1.62 1.0] [run 70.0 1.62 1.1]] {0 70} {1.62}]] == 2}] ""
fails "missing point" {trip_sweep::collect [lrange $grid 0 2] {0 70} {1.62 1.98}} "*no run at 0 C and 1.98 V*"
fails "point twice" {trip_sweep::collect [linsert $grid 0 [run 0 1.62 0.97]] {0 70} {1.62 1.98}} "*two runs at 0 C*"
fails "point outside the grid" {trip_sweep::collect [linsert $grid 0 [run 27 1.8 1.06]] {0 70} {1.62 1.98}} "*outside the sweep*"
fails "two trim codes" {trip_sweep::collect [lreplace $grid 0 0 [run 70 1.98 1.2 13]] {0 70} {1.62 1.98}} "*codes 13, 14*"

puts "extremes"
lassign [trip_sweep::extremes $grid] least greatest
report "least at 0 C and 1.62 V" [expr {[dict get $least trip] == 0.96 && [dict get $least supply] == 1.62}] $least
report "greatest at 70 C and 1.98 V" [expr {[dict get $greatest trip] == 1.2 && [dict get $greatest temperature] == 70}] $greatest
lassign [trip_sweep::extremes [lreverse $grid]] least greatest
report "either order gives the same extremes" [expr {[dict get $least trip] == 0.96 && [dict get $greatest trip] == 1.2}] ""
fails "no runs" {trip_sweep::extremes {}} "*no runs*"

puts "misses"
set found [trip_sweep::misses [list [run 0 1.62 0.55] [run 27 1.8 1.0] [run 70 1.98 1.65]] {0.6 1.6}]
report "low and high points listed" [expr {[llength $found] == 2 && [string match "0.55 nA at 0 C*" [lindex $found 0]]
    && [string match "1.65 nA at 70 C*" [lindex $found 1]]}] $found
report "limits themselves pass" [expr {[llength [trip_sweep::misses [list [run 0 1.62 0.6] [run 70 1.98 1.6]] {0.6 1.6}]] == 0}] ""

finish
