# Bias settle time from the startup bench

source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_RAMP_US)]} {
    puts stderr "settle: SIGNOFF_DIR and SIGNOFF_RAMP_US must be set"
    exit 1
}
set ramp_us $env(SIGNOFF_RAMP_US)
if {![string is double -strict $ramp_us] || $ramp_us <= 0} {
    puts stderr "settle: ramp_us '$ramp_us' is not a positive number"
    exit 1
}

# Find the latest bias output to settle within 2 percent
if {[catch {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) startup_currents.txt]] names table
    set settled [measure::settle_all $names $table 0.02]
} message]} {
    puts stderr "settle: $message"
    exit 1
}

set settle_us [expr {$settled * 1e6}]
puts [format "settle_us = %.4g" $settle_us]
puts [format "settle_after_ramp_us = %.4g" [expr {max(0.0, $settle_us - $ramp_us)}]]
