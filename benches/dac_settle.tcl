# DAC settling after por from the dac bench

source [file join [file dirname [info script]] measure.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "dac_settle: SIGNOFF_DIR must be set"
    exit 1
}

if {[catch {
    # Read the static code 31 current and the power-up record at code 31
    set static [measure::read_pairs [file join $env(SIGNOFF_DIR) dac_static.txt]]
    if {![dict exists $static i_code31]} {
        error "dac_static.txt has no i_code31"
    }
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) dac_powerup.txt]] names table
    if {$names ne {time i(vpd_meter) v(por) v(vdd)}} {
        error "dac_powerup.txt holds $names, not time i(vpd_meter) v(por) v(vdd)"
    }
    set times [dict get $table time]

    # Find the last release of por and the time the current stays within 2% of its static value
    set half [expr {[lindex [dict get $table v(vdd)] end] / 2.0}]
    set released [measure::last_fall $times [dict get $table v(por)] $half]
    set settled [measure::settle_time $times [dict get $table i(vpd_meter)] 0.02 [dict get $static i_code31]]
} message]} {
    puts stderr "dac_settle: $message"
    exit 1
}

puts [format "por_fall_us = %.4g" [expr {$released * 1e6}]]
puts [format "dac_settle_after_por_us = %.4g" [expr {max(0.0, ($settled - $released) * 1e6)}]]
