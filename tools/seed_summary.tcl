# Trip sweep summary

namespace eval seeds {}

# Read the trim code and the array-mean trip point from one trip bench log
proc seeds::read_log {text} {
    if {![regexp -line {^trim_code = (\S+)$} $text -> code] || ![string is integer -strict $code]} {
        error "seeds: no trim code in the log"
    }
    if {![regexp -line {^trip_na = (\S+)$} $text -> trip] || ![string is double -strict $trip] || !($trip > 0)} {
        error "seeds: no trip point in the log"
    }
    return [list $code $trip]
}

# Summarise one corner's samples, each a list of seed, code and trip point in nA.
# Every sample outside the code or trip limits is listed, with every failed run.
proc seeds::summarize {samples failed code_limits trip_limits} {
    lassign $code_limits code_low code_high
    lassign $trip_limits trip_low trip_high
    set count [llength $samples]
    if {$count < 2} {
        error "seeds: $count samples, too few for a sigma"
    }

    # Mean and sigma of the trip point
    set trips [lmap sample $samples {lindex $sample 2}]
    set codes [lmap sample $samples {lindex $sample 1}]
    set mean [expr {[tcl::mathop::+ {*}$trips] / double($count)}]
    set sum 0.0
    foreach trip $trips {
        set sum [expr {$sum + ($trip - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]

    # List the misses
    set misses {}
    foreach seed $failed {
        lappend misses "seed $seed gave no trip point"
    }
    foreach sample $samples {
        lassign $sample seed code trip
        if {$code < $code_low || $code > $code_high} {
            lappend misses "seed $seed trims to code $code, outside $code_low to $code_high"
        }
        if {$trip < $trip_low || $trip > $trip_high} {
            lappend misses [format "seed %s trips at %.3f nA, outside %g to %g" $seed $trip $trip_low $trip_high]
        }
    }
    return [dict create count $count failed [llength $failed] mean $mean sigma $sigma \
        least [tcl::mathfunc::min {*}$trips] greatest [tcl::mathfunc::max {*}$trips] \
        low_code [tcl::mathfunc::min {*}$codes] high_code [tcl::mathfunc::max {*}$codes] misses $misses]
}
