# Trip bench steps

namespace eval trip {
    variable leaf_cells {pixel pixel_array line_receiver trim_dac threshold_buffer bias_generator}
    variable tag trip
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Stop the bench with a message
proc trip::fail {message} {
    variable tag
    puts stderr "$tag: $message"
    exit 1
}

# Check signoff's settings and remember the run folder
proc trip::start {name} {
    global env
    variable tag $name
    variable folder
    foreach setting {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($setting)]} {
            fail "$setting is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
}

# Inline a bench file, failing the bench if it is missing
proc trip::inline {path} {
    variable root
    variable leaf_cells
    if {[catch {decks::inline $path $root $leaf_cells} text]} {
        fail $text
    }
    return $text
}

# Write a deck: header, cells, the bench text and a control block
proc trip::write_deck {name body control} {
    global env
    variable folder
    variable tag
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "GASPIX $tag: $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    puts $handle ".options klu"
    puts $handle ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $handle
    return $deck
}

# Run ngspice, fail on any error, and return its standard output
proc trip::simulate {deck} {
    variable tag
    if {[catch {decks::simulate $deck $tag} log]} {
        fail $log
    }
    return [decks::slurp $log]
}

# Step the code from 0 to 31 at 27 C and 1.8 V with trim_test high, and
# return the code nearest 1 nA on iref_test with that current. The .temp
# and .param lines after the header override its own.
proc trip::trim_search {body} {
    global env
    variable folder
    variable tag
    if {[info exists env(SIGNOFF_TRIM_CODE)]} {
        set given $env(SIGNOFF_TRIM_CODE)
        if {![string is double -strict $given] || $given != round($given) || $given < 0 || $given > 31} {
            fail "trim_code '$given' is not a code from 0 to 31"
        }
        set code [expr {int(round($given))}]
        puts "$tag: code $code given, no trim search"
        return [list $code ""]
    }
    puts "$tag: trim search at 27 C and 1.8 V"
    set control "dc vcode 0 31 1\nset wr_singlescale\nset wr_vecnames\nwrdata trim_points.txt i(vtester)"
    simulate [write_deck trim ".param trim_code = 0 trim_test_level = 1.8 iph = 100p\n.temp 27\n.param vdd = 1.8\n$body" $control]
    if {[catch {
        lassign [measure::read_table [file join $folder trim_points.txt]] names table
        set currents [dict get $table [lindex $names 1]]
        if {[llength $currents] != 32} {
            error "trim search gave [llength $currents] points, not 32"
        }
        set code [measure::nearest_code $currents 1e-9]
    } message]} {
        fail $message
    }
    set current [lindex $currents $code]
    puts [format "%s: code %d gives %.4g nA on iref_test" $tag $code [expr {$current * 1e9}]]
    return [list $code $current]
}

# Return the light levels of a sweep, 0.4 to 2.4 nA in 81 steps, beyond
# the trip row's 0.6 to 1.6 nA so that every output swings fully inside it
proc trip::light_levels {} {
    set levels {}
    for {set step 0} {$step <= 80} {incr step} {
        lappend levels [expr {0.4e-9 + 0.025e-9 * $step}]
    }
    return $levels
}

# Write a staircase of light from node from into node to: each level is
# held for hold seconds and reached over edge seconds
proc trip::staircase {levels hold edge from to} {
    set points [list 0 [format %.6g [lindex $levels 0]]]
    set time 0.0
    foreach previous [lrange $levels 0 end-1] level [lrange $levels 1 end] {
        set time [expr {$time + $hold}]
        lappend points [format %.6g $time] [format %.6g $previous] [format %.6g [expr {$time + $edge}]] [format %.6g $level]
    }
    return "istairs $from $to pwl([join $points])"
}

# Sample each output at the end of each stair and return its trip point at
# the middle of its own swing
proc trip::stair_trips {table names levels hold min_swing} {
    set times [dict get $table [lindex $names 0]]
    set trips {}
    foreach name [lrange $names 1 end] {
        set values [dict get $table $name]
        set samples {}
        for {set stair 1} {$stair <= [llength $levels]} {incr stair} {
            lappend samples [measure::value_at $times $values [expr {$stair * $hold - 0.01 * $hold}]]
        }
        lappend trips [measure::swing_crossing $levels $samples $min_swing]
    }
    return $trips
}

# Step the light through the sweep's levels in a transient from the
# operating point, and return each probe's trip point. In signoff's HSPICE
# mode nearly every point of a DC sweep with the threshold buffer in the
# loop falls back to gmin stepping (189 s against 12 s for this transient
# at tt, 0 C, 1.62 V), while the transient needs none. Each level is held
# for 80 us, several times the comparator output's own time constant, and
# the trip agrees with the DC sweep's to 0.01% at tt and ss_cold, 0 C,
# 1.62 V (drawn pixel, both in the mode).
proc trip::stair_sweep {body probes supply from to} {
    global env
    variable folder
    variable tag
    set hold 80e-6
    set levels [light_levels]
    set stop [expr {[llength $levels] * $hold}]
    puts "$tag: light staircase at $supply V and $env(SIGNOFF_TEMP) C"
    set control "save [join $probes]\ntran 20u [format %.6g $stop]\nset wr_singlescale\nset wr_vecnames\nwrdata stair_points.txt [join $probes]"
    simulate [write_deck stairs "$body[staircase $levels $hold 2e-6 $from $to]\n" $control]
    if {[catch {
        lassign [measure::read_table [file join $folder stair_points.txt]] names table
        if {[llength $names] != [llength $probes] + 1} {
            error "staircase wrote [expr {[llength $names] - 1}] outputs, not [llength $probes]"
        }
        if {[lindex [dict get $table [lindex $names 0]] end] < 0.999 * $stop} {
            error "staircase stopped before [format %.3g $stop] s"
        }
        set trips [stair_trips $table $names $levels $hold [expr {$supply / 4.0}]]
    } message]} {
        fail $message
    }
    return $trips
}

# Tell the extracted array from the schematic one by its pixel x_r0_c0.
# The extracted array flattens each pixel's nets, the schematic keeps them
# inside the pixel instance.
proc trip::array_form {netlist} {
    if {[regexp {\mx_r0_c0_out\M} $netlist]} {
        return extracted
    }
    if {[regexp -line -nocase {^\s*x_r0_c0\s} $netlist]} {
        return schematic
    }
    error "the netlist has neither the extracted nor the schematic pixel x_r0_c0"
}

# Cut pixel x_r0_c0 out of the extracted array as the subcircuit
# drawn_pixel with the schematic pixel's ports. A coupling capacitor to
# another pixel's net goes to vss. Returns the subcircuit, its device count
# and the capacitance on vth that the rest of the array holds.
proc trip::drawn_pixel {netlist} {
    set lines [split $netlist \n]
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+pixel_array\s}]
    if {$first < 0} {
        error "the netlist holds no subcircuit pixel_array"
    }
    set last [lsearch -start $first -regexp -nocase $lines {^\.ends}]
    if {$last < 0} {
        error "the subcircuit pixel_array has no .ends"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    set body [join [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] \n]
    foreach port {pd0 rst vth vbp_pixel row_n0 col_n0 vdd vss} {
        if {$port ni $ports} {
            error "pixel_array has no port $port"
        }
    }
    if {[regexp -line {^\+} $body]} {
        error "pixel_array has continued lines, which the cut does not read"
    }
    set rename {pd0 pd row_n0 row_n col_n0 col_n}
    set kept {pd0 rst vth vbp_pixel row_n0 col_n0 vdd vss}
    set cut {}
    set devices 0
    set vth_load 0.0
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match {\**} [lindex $fields 0]]} {
            continue
        }
        set kind [string tolower [string index [lindex $fields 0] 0]]
        switch -- $kind {
            x {
                set model_index [lsearch -glob [lrange $fields 1 end] *=*]
                if {$model_index < 0} {
                    set model_index [llength $fields]
                } else {
                    incr model_index
                }
                set nodes [lrange $fields 1 [expr {$model_index - 2}]]
                set tail [lrange $fields [expr {$model_index - 1}] end]
                if {[llength $nodes] != 4} {
                    error "device [lindex $fields 0] has [llength $nodes] terminals, not 4"
                }
            }
            c {
                if {[llength $fields] != 4} {
                    error "capacitor [lindex $fields 0] is not NAME NODE NODE VALUE"
                }
                set nodes [lrange $fields 1 2]
                set tail [lrange $fields 3 end]
            }
            default {
                error "pixel_array holds [lindex $fields 0], neither a device nor a capacitor"
            }
        }
        set own [expr {[llength [lsearch -all -inline -regexp $nodes {^(x_r0_c0_\S+|pd0)$}]] > 0}]
        if {!$own} {
            if {$kind eq "c" && "vth" in $nodes} {
                set vth_load [expr {$vth_load + [spice_value [lindex $tail 0]]}]
            }
            continue
        }
        set mapped {}
        foreach node $nodes {
            if {[dict exists $rename $node]} {
                lappend mapped [dict get $rename $node]
            } elseif {$node in $kept || [string match x_r0_c0_* $node]} {
                lappend mapped $node
            } else {
                lappend mapped vss
            }
        }
        if {$kind eq "x"} {
            incr devices
        }
        lappend cut [join [list [lindex $fields 0] {*}$mapped {*}$tail]]
    }
    if {$devices == 0} {
        error "pixel_array holds no device of pixel x_r0_c0"
    }
    set text ".subckt drawn_pixel pd rst vth vbp_pixel row_n col_n vdd vss\n[join $cut \n]\n.ends drawn_pixel\n"
    return [dict create text $text devices $devices vth_load $vth_load]
}

# Read a SPICE number with its scale suffix
proc trip::spice_value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "capacitance '$text' is not a number"
    }
    set scale [dict create {} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# Print the figures the rows read
proc trip::report {code trips} {
    set count [llength $trips]
    set mean [expr {[tcl::mathop::+ {*}$trips] / double($count)}]
    set spread [expr {([tcl::mathfunc::max {*}$trips] - [tcl::mathfunc::min {*}$trips]) / $mean * 100}]
    puts [format "trim_code = %d" $code]
    puts [format "trip_na = %.4g" [expr {$mean * 1e9}]]
    if {$count > 1} {
        puts [format "trip_spread_pct = %.3g" $spread]
    }
}
