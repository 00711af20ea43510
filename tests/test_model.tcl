# Model extraction tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_fit.tcl]
source [file join $root tests report.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gaspix_test_model_[pid]]
file mkdir $scratch

# Write a text file into the scratch folder
proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Charge C dV/dt = I - Id(V) from 0 V by small steps and return the time to level
proc charge_time {law temperature current capacitance level} {
    lassign [model::diode_scale $law $temperature] saturation slope
    set voltage 0.0
    set time 0.0
    set step 1e-10
    while {$voltage < $level} {
        set rate [expr {($current - $saturation * (exp($voltage / $slope) - 1.0)) / $capacitance}]
        set middle [expr {$voltage + $rate * $step / 2.0}]
        set rate [expr {($current - $saturation * (exp($middle / $slope) - 1.0)) / $capacitance}]
        if {$voltage + $rate * $step >= $level} {
            return [expr {$time + ($level - $voltage) / $rate}]
        }
        set voltage [expr {$voltage + $rate * $step}]
        set time [expr {$time + $step}]
    }
    return $time
}

# Step the model's comparator state under an anode ramp from vth and return
# the time at which it reaches its switching point
proc ramp_switch {time linear slope} {
    set state 0.0
    set elapsed 0.0
    set step [expr {$time / 20000.0}]
    while {$state < 1.0} {
        set middle [expr {$elapsed + $step / 2.0}]
        set state [expr {$state + $step * tanh($slope * $middle / $linear) / $time}]
        set elapsed [expr {$elapsed + $step}]
    }
    return $elapsed
}

puts "spice_value"
near "femtofarads" [model::spice_value 10f] 10e-15 1e-9
near "mega before milli" [model::spice_value 1.5meg] 1.5e6 1e-9
near "milli" [model::spice_value 2m] 2e-3 1e-9
near "exponent" [model::spice_value 8.52466e-15] 8.52466e-15 1e-9
near "unit letters after the scale" [model::spice_value 100fF] 100e-15 1e-9
fails "garbled number" {model::spice_value x10f} "*not a SPICE number*"

puts "photodiode_law"
set handle [open [file join $root benches photodiode.sp] r]
set photodiode [read $handle]
close $handle
set law [model::photodiode_law $photodiode]
near "saturation current" [dict get $law is] 2e-15 1e-9
near "emission coefficient" [dict get $law n] 1.05 1e-9
near "band gap" [dict get $law eg] 1.12 1e-9
near "saturation exponent" [dict get $law xti] 3 1e-9
near "nominal temperature" [dict get $law tnom] 27 1e-9
near "diode capacitance" [dict get $law c] 100e-15 1e-9
fails "no diode model" {model::photodiode_law [regsub -line {^\.model.*$} $photodiode ""]} "*no pd_junction*"
fails "no capacitor" {model::photodiode_law [regsub -line {^cpd.*$} $photodiode ""]} "*no cpd*"
fails "model without n" {model::photodiode_law [regsub {n=1.05 } $photodiode ""]} "*gives no n*"

puts "open_circuit"
near "1 nA at 27 C" [model::open_circuit $law 27 1e-9] [expr {1.05 * 1.380649e-23 * 300.15 / 1.602176634e-19 * log(1.0 + 1e-9 / 2e-15)}] 1e-6
lassign [model::diode_scale $law 27] saturation -
near "saturation at the nominal temperature" $saturation 2e-15 1e-9
lassign [model::diode_scale $law 70] hot -
report "saturation grows with temperature" [expr {$hot > 100 * $saturation}] "got $hot at 70 C"
report "open circuit falls with temperature" [expr {[model::open_circuit $law 70 1e-9] < [model::open_circuit $law 0 1e-9]}] \
    "got [model::open_circuit $law 70 1e-9] at 70 C"

puts "anode_capacitance"
foreach {temperature capacitance fraction} {27 130e-15 0.95 0 150e-15 0.9 70 115e-15 0.97} {
    set level [expr {$fraction * [model::open_circuit $law $temperature 10e-9]}]
    set elapsed [charge_time $law $temperature 10e-9 $capacitance $level]
    near "$capacitance F to $fraction of Voc at $temperature C" \
        [model::anode_capacitance $law $temperature 10e-9 $level $elapsed] $capacitance 0.01
}
set level [expr {0.9 * [model::open_circuit $law 27 10e-9]}]
set elapsed [charge_time $law 27 10e-9 130e-15 $level]
near "twice the time, twice the capacitance" [model::anode_capacitance $law 27 10e-9 $level [expr {2 * $elapsed}]] 260e-15 0.01
fails "level above the open-circuit voltage" {model::anode_capacitance $law 27 10e-9 0.5 1e-6} "*never charges*"
fails "no elapsed time" {model::anode_capacitance $law 27 10e-9 0.3 0} "*must be positive*"

puts "ramp_law"
foreach {time linear} {920e-9 0.05 300e-9 0.02 2e-6 0.2} {
    set fast [ramp_switch $time $linear 0.1e6]
    set slow [ramp_switch $time $linear 0.02e6]
    near "ramp delay from the law at $time s and $linear V" [model::ramp_delay $time $linear 0.1e6] $fast 0.01
    lassign [model::ramp_law 0.1e6 $fast 0.02e6 $slow] got_time got_linear
    near "time from $time s and $linear V" $got_time $time 0.02
    near "linear from $time s and $linear V" $got_linear $linear 0.02
    lassign [model::ramp_law 0.02e6 $slow 0.1e6 $fast] got_time got_linear
    near "time with the ramps swapped" $got_time $time 0.02
    near "linear with the ramps swapped" $got_linear $linear 0.02
}
set fast [ramp_switch 920e-9 0.05 0.1e6]
set slow [ramp_switch 920e-9 0.05 0.02e6]
report "slower ramp switches later" [expr {$slow > $fast}] "got $slow and $fast"
fails "delays swapped between the slopes" {model::ramp_law 0.1e6 $slow 0.02e6 $fast} "*outside the law's range*"
fails "delays wider apart than a linear comparator's" {model::ramp_law 0.1e6 $fast 0.02e6 [expr {3 * $fast}]} "*outside the law's range*"
fails "equal slopes" {model::ramp_law 0.1e6 $fast 0.1e6 $slow} "*equal*"
fails "negative delay" {model::ramp_law 0.1e6 -1e-7 0.02e6 $slow} "*positive*"
fails "missing delay" {model::ramp_law 0.1e6 {} 0.02e6 $slow} "*positive*"

puts "crossing"
set times {0 1 2 3 4 5 6}
set values {0 1 2 1 0 1 2}
near "first rise through 1.5" [model::crossing $times $values 1.5 rise 0] 1.5 1e-9
near "fall through 0.5" [model::crossing $times $values 0.5 fall 0] 3.5 1e-9
near "rise after a start" [model::crossing $times $values 1.5 rise 2] 5.5 1e-9
fails "no crossing" {model::crossing $times $values 3 rise 0} "*no rise*"
fails "unknown direction" {model::crossing $times $values 1 up 0} "*rise or fall*"
fails "unequal lists" {model::crossing {0 1} {0} 1 rise 0} "*equal*"

puts "net_capacitance"
set text "Cw1 row_n3 vss 8.5e-15\nCw2 col_n0 row_n3 0.39f\nCw3 row_n30 vss 1f\nCw292 ROW_N3 vss 10f m=2\nX1 row_n3 out vss vss nfet\nR1 row_n3 a 1k\n"
lassign [model::net_capacitance $text row_n3] total count
near "sum on row_n3 with a multiplier" $total [expr {8.5e-15 + 0.39e-15 + 20e-15}] 1e-9
report "three capacitors on row_n3" [expr {$count == 3}] "got $count"
lassign [model::net_capacitance $text col_n7] total count
report "none on an absent net" [expr {$total == 0.0 && $count == 0}] "got $total from $count"
fails "garbled value" {model::net_capacitance "C1 row_n3 vss tenf" row_n3} "*not a SPICE number*"

puts "read_figures"
set path [write_file good.log "model: steps\nlatency_us = 5.244\ncode_error = 0\n"]
set figures [model::read_figures $path {latency_us code_error}]
near "latency read" [dict get $figures latency_us] 5.244 1e-9
report "code error read" [expr {[dict get $figures code_error] == 0}] "got [dict get $figures code_error]"
fails "missing figure" {model::read_figures $path {latency_us power_uw}} "*prints no power_uw*"
set path [write_file garbled.log "latency_us = 5.2.4\n"]
fails "garbled figure" {model::read_figures $path latency_us} "*not a number*"
set path [write_file prefixed.log "t_latency_us = 5.2\n"]
fails "figure under a longer name" {model::read_figures $path latency_us} "*prints no latency_us*"
fails "missing log" {model::read_figures [file join $scratch none.log] latency_us} "*no log*"

file delete -force $scratch
finish
