# Bias mirror ratios from the bias bench

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval bias {
    variable reference i(vdac)
    variable outputs {i(vpixel) pixel_ratio i(vpullup) pullup_ratio i(vbuf) buffer_ratio}
}

# Return each output's current over its design share of the reference current
# The reference must lie within a factor of two of its design value, because
# ratios taken on the zero-current state say nothing about the mirrors.
proc bias::mirror_ratios {currents nominal reference outputs} {
    foreach name [list $reference {*}$outputs] {
        if {![dict exists $currents $name]} {
            error "bias: no current $name"
        }
        if {![dict exists $nominal $name]} {
            error "bias: no design current for $name"
        }
        set value [dict get $nominal $name]
        if {[catch {expr {$value > 0 && $value < 1.0}} ok] || !$ok} {
            error "bias: design current of $name is not a positive current in A"
        }
        set value [dict get $currents $name]
        if {[catch {expr {abs($value) < 1.0}} ok] || !$ok} {
            error "bias: $name reads $value, not a current in A"
        }
    }

    set measured [dict get $currents $reference]
    set design [dict get $nominal $reference]
    if {!($measured >= $design / 2.0 && $measured <= $design * 2.0)} {
        error [format "bias: %s is %.4g A, not within a factor of 2 of %.4g A, so the operating point missed the live state" \
            $reference $measured $design]
    }

    set ratios [dict create]
    foreach name $outputs {
        set share [expr {[dict get $nominal $name] / $design}]
        dict set ratios $name [expr {[dict get $currents $name] / ($share * $measured)}]
    }
    return $ratios
}

# Print the ratios of one run
proc bias::main {} {
    variable reference
    variable outputs
    global env

    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "bias: SIGNOFF_DIR must be set"
        exit 1
    }
    if {[catch {
        set currents [measure::read_printed [file join $env(SIGNOFF_DIR) bias_op.txt]]
        set nominal [measure::read_pairs [file join [file dirname [file normalize [info script]]] startup_nominal.txt]]
        set ratios [mirror_ratios $currents $nominal $reference [dict keys $outputs]]
    } message]} {
        puts stderr $message
        exit 1
    }

    dict for {name figure} $outputs {
        puts [format "%s = %.4f" $figure [dict get $ratios $name]]
    }
    puts [format "dac_current_na = %.4g" [expr {[dict get $currents $reference] * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bias::main
}
