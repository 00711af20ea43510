#!/usr/bin/env tclsh
# Centroid logic through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]

proc fail {message} {
    puts stderr "flow: FAIL $message"
    exit 1
}

# Check the tools and the kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name is not set to a folder" }
}
if {[auto_execok make] eq ""} { fail "make is not installed" }

# Start from an empty work folder
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set ::env(TMPDIR) /tmp
if {![info exists ::env(NUM_CORES)]} { set ::env(NUM_CORES) 2 }
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
set logs [file join $work logs sky130hd centroid base]
set reports [file join $work reports sky130hd centroid base]

# Run make, keep its output in a log and print each stage as it starts
proc run_logged {label command log} {
    set output [open $log w]
    set input [open |[concat $command [list 2>@1]] r]
    while {[gets $input line] >= 0} {
        puts $output $line
        if {[regexp {scripts/(?:flow|synth)\.sh (\S+)} $line -> stage]} {
            puts "flow: stage [file rootname [file tail $stage]]"
        }
    }
    close $output
    if {[catch {close $input} message]} {
        fail "$label stopped, see $log: [lindex [split $message \n] end]"
    }
}

# Synthesise, place and route
set start [clock seconds]
puts "flow: OpenROAD-flow-scripts on sky130hd in $work"
run_logged "the flow" [concat $make finish] [file join $work flow.log]
puts "flow: routed in [expr {[clock seconds] - $start}] s"

# Time the routed design at each corner in its own session
foreach corner {slow fast} {
    puts "flow: timing at the $corner corner"
    set ::env(REPORT_CORNER) $corner
    run_logged "timing at $corner" [concat $make run RUN_SCRIPT=[file join $root flow report.tcl] RUN_LOG_NAME_STEM=7_timing_$corner] \
        [file join $work timing_$corner.log]
}

# Read the figures
if {[catch {
    set route_log [figures::read_report [file join $logs 5_2_route.log]]
    set drc_report [figures::read_report [file join $reports 5_route_drc.rpt]]
    set figures [list route_violations [figures::route_violations $route_log $drc_report]]
    foreach corner {slow fast} {
        set timing [figures::read_report [file join $work timing_$corner.log]]
        lappend figures setup_slack_${corner}_ns [figures::worst_slack $timing $corner max]
        lappend figures hold_slack_${corner}_ns [figures::worst_slack $timing $corner min]
    }
} message]} {
    fail $message
}

# Note the size and the electrical checks
foreach corner {slow fast} {
    set timing [figures::read_report [file join $work timing_$corner.log]]
    if {![regexp -line {^design (.*)$} $timing -> size] || ![regexp -line {^electrical (.*)$} $timing -> electrical]} {
        fail "the $corner timing log has no size or electrical line"
    }
    puts "flow: $corner corner: $size, $electrical"
}
puts "flow: finished in [expr {[clock seconds] - $start}] s"

# Print the figures
foreach name {route_violations setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns} {
    puts "$name = [dict get $figures $name]"
}
