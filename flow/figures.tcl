# Flow report readers

namespace eval figures {
    variable number {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}

    proc read_report {path} {
        if {![file isfile $path]} { error "missing report $path" }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # Take a slack as a plain number of ns; INF and sentinels mean no path was timed
    proc slack_value {text} {
        variable number
        if {![regexp $number $text] || abs($text) >= 1e6} {
            error "slack '$text' is not a timed number"
        }
        return $text
    }

    # Worst setup (max) or hold (min) slack in one corner's timing log
    proc worst_slack {text corner check} {
        if {![regexp -line "^timing corner $corner\$" $text]} {
            error "timing log is not for the $corner corner"
        }
        if {![regexp -line {^timing report complete$} $text]} {
            error "timing log for $corner is incomplete"
        }
        set worst ""
        foreach line [split $text \n] {
            if {![string match "worst slack*" $line]} continue
            if {![regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> kind value]} {
                error "garbled slack line '$line'"
            }
            if {$kind ne $check} continue
            set value [slack_value $value]
            if {$worst eq "" || $value < $worst} { set worst $value }
        }
        if {$worst eq ""} { error "no $check slack in the $corner timing log" }
        return $worst
    }

    # Violations left after detailed routing, from its log and its DRC report, which must agree
    proc route_violations {log drc} {
        if {![regexp -line {DRT-0198\] Complete detail routing} $log]} {
            error "detailed routing did not complete"
        }
        set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\S+)\.$} $log]
        if {![llength $counts]} { error "no violation count in the routing log" }
        set count [lindex $counts end]
        if {![string is digit -strict $count]} { error "garbled violation count '$count'" }
        set listed [regexp -all -line {^\s*violation type:} $drc]
        if {$listed != $count} {
            error "routing log gives $count violations, its DRC report lists $listed"
        }
        return [expr {$count}]
    }
}
