# Bias recovery and por cover after a charge hit, from the upset bench

source [file join [file dirname [info script]] measure.tcl]

# Judge the bias from this long after the hit, which is how long por may take to rise
set detection_delay 0.5e-6
set tolerance 0.02
set currents {i(vpixel) i(vpullup) i(vbuf) i(vdac)}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "upset: SIGNOFF_DIR must be set"
    exit 1
}

if {[catch {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) upset_record.txt]] names table
    foreach name [list time {*}$currents v(por) v(vdd) hit] {
        if {$name ni $names} {
            error "upset_record.txt holds no $name"
        }
    }
    set times [dict get $table time]
    set columns [lmap name $currents {dict get $table $name}]
    set por [dict get $table v(por)]
    set level [expr {[lindex [dict get $table v(vdd)] end] / 2.0}]

    # Find the hit and its charge
    set hit [dict get $table hit]
    set start [measure::pulse_start $times $hit 0.01]
    set charge [expr {abs([measure::integral $times $hit])}]

    # Check that the bias was released and at its operating point before the hit
    if {[measure::value_before $times $por $start] >= $level} {
        error [format "por is still high at the hit, %.4g us" [expr {$start * 1e6}]]
    }
    set nominal [measure::read_pairs [file join [file dirname [info script]] startup_nominal.txt]]
    set references {}
    foreach name $currents values $columns {
        set reference [measure::value_before $times $values $start]
        set expected [dict get $nominal $name]
        if {abs($reference) < $expected / 2.0 || abs($reference) > $expected * 2.0} {
            error [format "%s is %.4g before the hit, not within a factor of 2 of %.4g" $name $reference $expected]
        }
        lappend references $reference
    }
} message]} {
    puts stderr "upset: $message"
    exit 1
}

puts [format "hit_pc = %.4g" [expr {$charge * 1e12}]]

# Count a bias that ends off its value before the hit as never recovered
if {[catch {measure::recovery $times $columns $references $start $tolerance} recovered]} {
    puts stderr "upset: the bias never recovered: $recovered"
    set recovered [expr {[lindex $times end] - $start}]
}
puts [format "recover_us = %.4g" [expr {$recovered * 1e6}]]

set unguarded [measure::time_off_while_low $times $columns $references $tolerance $por $level \
    [expr {$start + $detection_delay}]]
puts [format "unguarded_us = %.4g" [expr {$unguarded * 1e6}]]

set rise [measure::first_rise_after $times $por $level $start]
if {$rise eq ""} {
    puts stderr "upset: por did not rise after the hit"
} else {
    puts [format "por_rise_us = %.4g" [expr {($rise - $start) * 1e6}]]
}
