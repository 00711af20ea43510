# Model parameter extraction

namespace eval model {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Read a SPICE number with an optional scale suffix
proc model::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number - - suffix]} {
        error "model: '$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {double($number) * $scale}]
}

# Read the photodiode law from the bench's photodiode subcircuit
proc model::photodiode_law {text} {
    if {![regexp -nocase -line {^\s*\.model\s+pd_junction\s+d\s*\((.*)\)\s*$} $text -> fields]} {
        error "model: no pd_junction diode model in the photodiode subcircuit"
    }
    set law [dict create]
    foreach {name key} {is is n n eg eg xti xti tnom tnom} {
        if {![regexp -nocase "(^|\\s)$name\\s*=\\s*(\\S+)" $fields -> - value]} {
            error "model: the pd_junction model gives no $name"
        }
        dict set law $key [spice_value $value]
    }
    if {![regexp -nocase -line {^\s*cpd\s+anode\s+cathode\s+(\S+)\s*$} $text -> value]} {
        error "model: no cpd capacitor in the photodiode subcircuit"
    }
    dict set law c [spice_value $value]
    foreach key {is n c} {
        if {[dict get $law $key] <= 0} {
            error "model: photodiode $key must be positive"
        }
    }
    return $law
}

# Return the diode's saturation current and N times the thermal voltage
proc model::diode_scale {law temperature} {
    variable boltzmann
    variable charge
    set kelvin [expr {$temperature + 273.15}]
    set nominal [expr {[dict get $law tnom] + 273.15}]
    set emission [dict get $law n]
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    set saturation [expr {[dict get $law is] * pow($kelvin / $nominal, [dict get $law xti] / $emission)
                          * exp([dict get $law eg] / ($emission * $thermal) * ($kelvin / $nominal - 1.0))}]
    return [list $saturation [expr {$emission * $thermal}]]
}

# Return the open-circuit voltage of the photodiode at a photocurrent
proc model::open_circuit {law temperature current} {
    lassign [diode_scale $law $temperature] saturation slope
    return [expr {$slope * log(1.0 + $current / $saturation)}]
}

# Return the anode capacitance that charges from 0 V to level in the
# elapsed time under the photocurrent, less the diode's own current
proc model::anode_capacitance {law temperature current level elapsed} {
    if {$current <= 0 || $level <= 0 || $elapsed <= 0} {
        error "model: current, level and elapsed time must be positive"
    }
    lassign [diode_scale $law $temperature] saturation slope
    if {$level >= [open_circuit $law $temperature $current]} {
        error [format "model: %.4g A never charges the anode to %.4g V" $current $level]
    }

    # Integrate dV / (I - Id(V)) by Simpson's rule
    set steps 400
    set width [expr {$level / $steps}]
    set sum 0.0
    for {set index 0} {$index <= $steps} {incr index} {
        set voltage [expr {$index * $width}]
        set value [expr {1.0 / ($current - $saturation * (exp($voltage / $slope) - 1.0))}]
        if {$index == 0 || $index == $steps} {
            set weight 1
        } elseif {$index % 2} {
            set weight 4
        } else {
            set weight 2
        }
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$elapsed / ($sum * $width / 3.0)}]
}

# Return log(cosh(x)) without overflow
proc model::log_cosh {x} {
    set x [expr {abs($x)}]
    return [expr {$x + log(1.0 + exp(-2.0 * $x)) - log(2.0)}]
}

# Return acosh(exp(y)) without overflow, for y >= 0
proc model::acosh_exp {y} {
    return [expr {$y + log(1.0 + sqrt(1.0 - exp(-2.0 * $y)))}]
}

# Return the delay from vth to the switching point for an anode ramp of the
# given slope under the model's comparator, whose state rises at
# tanh(overdrive / linear) / time from zero
proc model::ramp_delay {time linear slope} {
    return [expr {$linear / $slope * [acosh_exp [expr {$slope * $time / $linear}]]}]
}

# Solve the comparator law from the delays of anode ramps at two slopes, in
# either order
proc model::ramp_law {slope_a delay_a slope_b delay_b} {
    foreach value [list $slope_a $delay_a $slope_b $delay_b] {
        if {![string is double -strict $value] || $value <= 0} {
            error "model: slopes and delays must be positive numbers, not '$value'"
        }
    }
    if {$slope_a == $slope_b} {
        error "model: the two slopes are equal"
    }
    if {$slope_a < $slope_b} {
        lassign [list $slope_b $delay_b $slope_a $delay_a] slope_a delay_a slope_b delay_b
    }

    # The slow ramp's delay lies between the fast one's (a comparator that
    # switches at once) and sqrt(slope ratio) times it (a linear one)
    set ratio [expr {$delay_b / $delay_a}]
    set ceiling [expr {sqrt($slope_a / $slope_b)}]
    if {$ratio <= 1.0 || $ratio >= $ceiling} {
        error [format "model: delay ratio %.4g lies outside the law's range 1 to %.4g" $ratio $ceiling]
    }

    # Bisect on the linear range, taking the time from the fast ramp
    set swing [expr {$slope_a * $delay_a}]
    set low [expr {log($swing * 1e-4)}]
    set high [expr {log($swing * 1e4)}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        set linear [expr {exp($middle)}]
        set time [expr {$linear / $slope_a * [log_cosh [expr {$slope_a * $delay_a / $linear}]]}]
        if {[ramp_delay $time $linear $slope_b] < $delay_b} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set linear [expr {exp(($low + $high) / 2.0)}]
    return [list [expr {$linear / $slope_a * [log_cosh [expr {$slope_a * $delay_a / $linear}]]}] $linear]
}

# Return the first time after start at which a waveform crosses level in the
# given direction, interpolated
proc model::crossing {times values level direction start} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "model: crossing needs equal time and value lists of two or more points"
    }
    if {$direction ni {rise fall}} {
        error "model: direction must be rise or fall, not $direction"
    }
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start} {
            if {($direction eq "rise" && $previous < $level && $value >= $level) ||
                ($direction eq "fall" && $previous > $level && $value <= $level)} {
                return [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            }
        }
        set previous_time $time
        set previous $value
    }
    error [format "model: no %s through %.4g after %.4g s" $direction $level $start]
}

# Sum the capacitors on a net, each counted once with its multiplier
proc model::net_capacitance {text net} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || ![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        lassign $fields - first second value
        if {[string tolower $first] ne [string tolower $net] && [string tolower $second] ne [string tolower $net]} {
            continue
        }
        set multiplier 1.0
        foreach field [lrange $fields 4 end] {
            if {[regexp -nocase {^m=(\S+)$} $field -> count]} {
                set multiplier [spice_value $count]
            }
        }
        set total [expr {$total + [spice_value $value] * $multiplier}]
        incr found
    }
    return [list $total $found]
}

# Read "name = number" lines from a log, requiring every listed name
proc model::read_figures {path names} {
    if {![file readable $path]} {
        error "model: no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $matches] == 0} {
            error "model: [file tail $path] prints no $name"
        }
        set value [lindex $matches end]
        if {![string is double -strict $value]} {
            error "model: [file tail $path] prints $name = '$value', not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}
