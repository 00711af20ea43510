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
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) startup_currents.txt]] names table
    set live [measure::read_printed [file join $env(SIGNOFF_DIR) startup_live.txt]]
    set nominal [measure::read_pairs [file join [file dirname [info script]] startup_nominal.txt]]
    set times [dict get $table time]

    # Check that the operating point found the live state
    set live_table [dict create]
    foreach name [lrange $names 1 end] {
        if {![dict exists $live $name]} {
            error "startup_live.txt holds no $name"
        }
        dict set live_table $name [list [dict get $live $name]]
    }
    set problems [measure::off_nominal $names $live_table $nominal 2.0]
    if {[llength $problems] > 0} {
        error "the operating point missed the live state: [join $problems {, }]"
    }

    # Settle every current on its live value at the same corner and supply
    # A current that ends outside the band never settled, and its settle time
    # is then the whole record.
    set settled [lindex $times 0]
    foreach name [lrange $names 1 end] {
        if {[catch {measure::settle_time $times [dict get $table $name] 0.02 [dict get $live $name]} time]} {
            puts stderr "settle: $name never reached its live state: $time"
            puts stderr [format "settle: the record ends at %.4g us" [expr {[lindex $times end] * 1e6}]]
            set settled [lindex $times end]
            break
        }
        set settled [expr {max($settled, $time)}]
    }

    lassign [measure::read_table [file join $env(SIGNOFF_DIR) startup_por.txt]] por_names por_table
    if {$por_names ne {time v(por) v(vdd)}} {
        error "startup_por.txt holds $por_names, not time v(por) v(vdd)"
    }
} message]} {
    puts stderr "settle: $message"
    exit 1
}

set settle_us [expr {$settled * 1e6}]
puts [format "settle_us = %.4g" $settle_us]
puts [format "settle_after_ramp_us = %.4g" [expr {max(0.0, $settle_us - $ramp_us)}]]

# Find the last release of por through half the final supply
# A por that never falls leaves its figures unprinted, so their rows fail.
set half [expr {[lindex [dict get $por_table v(vdd)] end] / 2.0}]
if {[catch {measure::last_fall [dict get $por_table time] [dict get $por_table v(por)] $half} released]} {
    puts stderr "settle: por: $released"
    exit 0
}
puts [format "por_fall_us = %.4g" [expr {$released * 1e6}]]
puts [format "por_margin_us = %.4g" [expr {($released - $settled) * 1e6}]]

# Compare the bias at por's fall with its live state at the supply there
# On a slow ramp por falls while the supply still rises, so the bias is judged
# against the operating point that the deck solved at that supply, and must
# be live there, not only near the final supply's state.
if {[catch {
    set por_live [measure::read_printed [file join $env(SIGNOFF_DIR) startup_por_live.txt]]
    set currents [lrange $names 1 end]
    foreach name [concat $currents v(vdd)] {
        if {![dict exists $por_live $name]} {
            error "startup_por_live.txt holds no $name"
        }
    }
    set por_supply [measure::value_at [dict get $por_table time] [dict get $por_table v(vdd)] $released]
    set op_supply [dict get $por_live v(vdd)]
    if {abs($op_supply - $por_supply) > 5e-3} {
        error [format "the operating point ran at %.4g V, not at the %.4g V where por falls" $op_supply $por_supply]
    }
    set live_table [dict create]
    foreach name $currents {
        dict set live_table $name [list [dict get $por_live $name]]
    }
    set problems [measure::off_nominal $names $live_table $nominal 2.0]
    if {[llength $problems] > 0} {
        error [format "the operating point at %.4g V missed the live state: %s" $op_supply [join $problems {, }]]
    }
    set live_error [measure::deviation_pct_at $times [lmap name $currents {dict get $table $name}] \
        [lmap name $currents {dict get $por_live $name}] $released]
} message]} {
    puts stderr "settle: $message"
    exit 1
}
puts [format "bias_live_error_pct = %.4g" $live_error]
