# Flow report reader tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]
source [file join $root tests report.tcl]

proc case {name} {
    global root
    return [figures::read_report [file join $root tests cases $name]]
}

puts "worst_slack"
set slow [case flow_timing_slow.log]
report "setup slack at slow" [expr {[figures::worst_slack $slow slow max] == 1.376}] [figures::worst_slack $slow slow max]
report "hold slack at slow" [expr {[figures::worst_slack $slow slow min] == 0.821}] [figures::worst_slack $slow slow min]
set negative [case flow_timing_negative.log]
report "negative setup slack keeps its sign" [expr {[figures::worst_slack $negative fast max] == -0.412}] \
    [figures::worst_slack $negative fast max]
set several [case flow_timing_several.log]
report "worst setup slack given last" [expr {[figures::worst_slack $several slow max] == 1.25}] [figures::worst_slack $several slow max]
report "worst hold slack given first" [expr {[figures::worst_slack $several slow min] == -0.2}] [figures::worst_slack $several slow min]
fails "log of the other corner" {figures::worst_slack $slow fast max} "*not for the fast corner*"
fails "slack with no timed path" {figures::worst_slack [case flow_timing_unpathed.log] slow max} "*not a timed number*"
fails "garbled slack" {figures::worst_slack [case flow_timing_garbled.log] slow min} "*not a timed number*"
fails "report cut short" {figures::worst_slack [case flow_timing_cut.log] slow max} "*incomplete*"
fails "log with no hold slack" {figures::worst_slack "timing corner slow\nworst slack max 1.0\ntiming report complete\n" slow min} \
    "*no min slack*"
fails "slack line with a unit" {figures::worst_slack "timing corner slow\nworst slack max 1.0 ns\ntiming report complete\n" slow max} \
    "*garbled slack line*"

puts "route_violations"
set clean [case flow_route_clean.log]
report "clean route reads the last count" [expr {[figures::route_violations $clean [case flow_route_clean_drc.rpt]] == 0}] \
    [figures::route_violations $clean ""]
report "dirty route reads two" [expr {[figures::route_violations [case flow_route_dirty.log] [case flow_route_dirty_drc.rpt]] == 2}] ""
fails "count and DRC report disagree" {figures::route_violations [case flow_route_dirty.log] [case flow_route_clean_drc.rpt]} \
    "*gives 2 violations*lists 0*"
fails "routing that did not complete" {figures::route_violations [case flow_route_unfinished.log] ""} "*did not complete*"
fails "garbled violation count" {figures::route_violations [case flow_route_garbled.log] ""} "*garbled violation count*"
fails "log with no count" {figures::route_violations "\[INFO DRT-0198\] Complete detail routing.\n" ""} "*no violation count*"

puts "read_report"
fails "missing report" {case flow_timing_none.log} "*missing report*"

finish
