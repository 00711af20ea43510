# Trip sweep summary tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools seed_summary.tcl]
source [file join $root tests report.tcl]

puts "read_log"
set log "trip: trim search at 27 C and 1.8 V\ntrim_code = 14\ntrip_na = 1.064\ntrip_spread_pct = 0.1\n"
report "code and trip read" [expr {[seeds::read_log $log] eq {14 1.064}}] [seeds::read_log $log]
fails "log without a code" {seeds::read_log "trip_na = 1.064\n"} "*no trim code*"
fails "log without a trip point" {seeds::read_log "trim_code = 14\n"} "*no trip point*"
fails "garbled trip point" {seeds::read_log "trim_code = 14\ntrip_na = nan1\n"} "*no trip point*"
fails "trip point not a number" {seeds::read_log "trim_code = 14\ntrip_na = nan\n"} "*no trip point*"
fails "garbled code" {seeds::read_log "trim_code = 1.5\ntrip_na = 1.0\n"} "*no trim code*"
fails "empty log" {seeds::read_log ""} "*no trim code*"

puts "summarize"
# Four samples with mean 1.0 and sigma sqrt(0.1 / 3)
set samples {{1 10 0.8} {2 12 0.9} {3 14 1.1} {4 16 1.2}}
set summary [seeds::summarize $samples {} {2 29} {0.6 1.6}]
near "mean of four samples" [dict get $summary mean] 1.0 1e-9
near "sigma of four samples" [dict get $summary sigma] [expr {sqrt(0.1 / 3)}] 1e-9
report "code range" [expr {[dict get $summary low_code] == 10 && [dict get $summary high_code] == 16}] $summary
report "no misses inside the limits" [expr {[llength [dict get $summary misses]] == 0}] [dict get $summary misses]

set summary [seeds::summarize {{1 1 1.0} {2 30 1.0} {3 14 1.0}} {} {2 29} {0.6 1.6}]
report "codes below and above the range are both listed" [expr {[llength [dict get $summary misses]] == 2
    && [string match "seed 1 *code 1,*" [lindex [dict get $summary misses] 0]]
    && [string match "seed 2 *code 30,*" [lindex [dict get $summary misses] 1]]}] [dict get $summary misses]
set summary [seeds::summarize {{2 30 1.0} {1 1 1.0}} {} {2 29} {0.6 1.6}]
report "either order gives the same extremes" [expr {[dict get $summary low_code] == 1 && [dict get $summary high_code] == 30}] $summary
set summary [seeds::summarize {{1 14 0.55} {2 14 1.7} {3 14 1.0}} {7} {2 29} {0.6 1.6}]
report "trip points outside and a failed run are listed" [expr {[llength [dict get $summary misses]] == 3
    && [dict get $summary failed] == 1
    && [string match "seed 7 gave no trip point" [lindex [dict get $summary misses] 0]]}] [dict get $summary misses]
report "edge codes 2 and 29 pass" [expr {[llength [dict get [seeds::summarize {{1 2 1.0} {2 29 1.0}} {} {2 29} {0.6 1.6}] misses]] == 0}] ""
fails "one sample is too few" {seeds::summarize {{1 14 1.0}} {} {2 29} {0.6 1.6}} "*too few*"

finish
