# Bias settle time and por release from the startup bench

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

if {[catch {
    # Check that each bias output reached its operating point, not just a steady state
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) startup_currents.txt]] names table
    set nominal [measure::read_pairs [file join [file dirname [info script]] startup_nominal.txt]]
    measure::check_final $names $table $nominal 2.0

    # Find the latest bias output to settle within 2 percent
    set settled [measure::settle_all $names $table 0.02]

    # Find the last release of por through half the final supply
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) startup_por.txt]] por_names por_table
    if {$por_names ne {time v(por) v(vdd)}} {
        error "startup_por.txt holds $por_names, not time v(por) v(vdd)"
    }
    set half [expr {[lindex [dict get $por_table v(vdd)] end] / 2.0}]
    set released [measure::last_fall [dict get $por_table time] [dict get $por_table v(por)] $half]
} message]} {
    puts stderr "settle: $message"
    exit 1
}

set settle_us [expr {$settled * 1e6}]
puts [format "settle_us = %.4g" $settle_us]
puts [format "settle_after_ramp_us = %.4g" [expr {max(0.0, $settle_us - $ramp_us)}]]
puts [format "por_fall_us = %.4g" [expr {$released * 1e6}]]
puts [format "por_margin_us = %.4g" [expr {($released - $settled) * 1e6}]]
