# Macro model against transistors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches model_fit.tcl]
source [file join $root benches decks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)
set temperature $env(SIGNOFF_TEMP)
set leaf_cells {pixel pixel_array line_receiver trim_dac threshold_buffer bias_generator}

# trim code and spot of the whole-macro benches
set trim_code 14
set spot 5

# lights of the comparison, the frame bench's own first
set lights {10e-9 5e-9 4e-9}

# light of the anode capacitance fit, which no comparison uses
set fit_light 7e-9

# anode ramps of the comparator fit, in V/s, bracketing the anode's slope
# through vth at 4 to 10 nA
set slopes {0.1e6 0.02e6}
set ramp_lead 0.06

# Stop the bench with a message
proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Read a whole file
proc slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Inline a bench file, failing the bench if it is missing
proc inline {path} {
    global root leaf_cells
    if {[catch {decks::inline $path $root $leaf_cells} text]} {
        fail $text
    }
    return $text
}

# Write a deck: header, cells, the bench text and a control block
proc write_deck {name body control} {
    global env folder
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "GASPIX model bench: $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    if {$control ne ""} {
        puts $handle ".control\nset num_threads=1\n$control\n.endc"
    }
    puts $handle ".end"
    close $handle
    return $deck
}

# Run ngspice, stop the bench on any error, and return the path of its log
proc simulate {deck} {
    if {[catch {decks::simulate $deck model} log]} {
        fail $log
    }
    return $log
}

# Read a wrdata table, failing with its name
proc read_points {name} {
    global folder
    if {[catch {measure::read_table [file join $folder $name]} result]} {
        fail $result
    }
    return $result
}

# Return a column of a table read by read_points
proc column {table name} {
    if {![dict exists $table $name]} {
        fail "no column $name in the table"
    }
    return [dict get $table $name]
}

# Run a transient from the operating point and return its table
proc run_transient {name body probes stop} {
    set control "save $probes\noptran 1 1 1 1u 100u 0\ntran 20n $stop\nset wr_singlescale\nset wr_vecnames\nwrdata ${name}_points.txt $probes"
    simulate [write_deck $name $body $control]
    return [read_points ${name}_points.txt]
}

# Run a measurement and fail with its message
proc measured {script} {
    if {[catch {uplevel 1 $script} result]} {
        fail $result
    }
    return $result
}


set law [measured {model::photodiode_law [slurp [file join $root benches photodiode.sp]]}]
set netlist [slurp $env(SIGNOFF_NETLIST)]
set top [inline [file join $root build xschem gaspix.spice]]
set photodiode [inline [file join $root benches photodiode.sp]]
set bias_fixture [inline [file join $root benches model_line.sp]]
set half [expr {$supply / 2.0}]

# Name a pixel's comparator output as the array netlist does. The extracted
# array flattens each pixel's out into one net, the schematic keeps it inside
# the pixel instance.
if {[regexp {\mx_r0_c0_out\M} $netlist]} {
    set separator _
} elseif {[regexp -line -nocase {^\s*x_r0_c0\s} $netlist]} {
    set separator .
} else {
    fail "the netlist has neither the extracted nor the schematic pixel x_r0_c0"
}
proc pixel_out {row col} {
    return "xarray.x_r${row}_c${col}${::separator}out"
}

# Read the DAC's current into the replica and the buffer's vth at the trim
# code, late in a 2 us run from the operating point, and check that both
# have settled
puts "model: reference chain at trim code $trim_code, $env(SIGNOFF_CORNER), $supply V, $temperature C"
set probes "v(pd_ref) v(vth) @d.xpdref.dpd\[id\]"
set body "$photodiode.param trim_code = $trim_code trim_test_level = 0\n$bias_fixture"
lassign [run_transient reference $body $probes 2u] names table
set times [column $table time]
set reference {}
foreach name [lrange $names 1 end] label {pd_ref vth dac_current} {
    set values [column $table $name]
    set early [measured {measure::value_at $times $values 1e-6}]
    set late [measured {measure::value_at $times $values 2e-6}]
    if {abs($late - $early) > 1e-3 * abs($late)} {
        fail [format "%s moves from %.6g to %.6g between 1 and 2 us" $label $early $late]
    }
    dict set reference $label $late
}
set vth [dict get $reference vth]
set i_unit [expr {[dict get $reference dac_current] / (32 + $trim_code)}]
set buffer_offset [expr {$vth - [dict get $reference pd_ref]}]
puts [format "model: pd_ref %.4f V, vth %.4f V, DAC %.4g nA" \
    [dict get $reference pd_ref] $vth [expr {[dict get $reference dac_current] * 1e9}]]

# Light one pixel of the array from reset release and ramp the anodes of
# two others through vth. vth comes from a source at the buffer's level, and
# every other pixel sits in the dark.
set lit_pixel [list 1 1]
set ramps [list [list 5 6 [lindex $slopes 0]] [list 3 4 [lindex $slopes 1]]]
set release 0.5e-6
set ramp_start [expr {$release + 0.5e-6}]
set ramp_top [expr {$vth + 0.2}]
puts [format "model: array with pixel %s lit at %.3g nA and anode ramps of %s V/us" \
    [join $lit_pixel ,] [expr {$fit_light * 1e9}] [join [lmap slope $slopes {format %.3g [expr {$slope * 1e-6}]}] { and }]]
set sources ""
for {set pixel 0} {$pixel < 64} {incr pixel} {
    set current [expr {[list [expr {$pixel / 8}] [expr {$pixel % 8}]] eq $lit_pixel ? $fit_light : 100e-12}]
    append sources "xpd$pixel pd$pixel vss photodiode iph0=$current iph1=$current tstep=1\n"
}
foreach ramp $ramps {
    lassign $ramp row col slope
    set pixel [expr {8 * $row + $col}]
    set low [expr {$vth - $ramp_lead}]
    set end [expr {$ramp_start + ($ramp_top - $low) / $slope}]
    append sources [format "vramp%d ramp_source%d 0 pwl(0 0 %.6g 0 %.6g %.6f %.6g %.6f)\n" \
        $pixel $pixel $release $ramp_start $low $end $ramp_top]
    append sources "rramp$pixel ramp_source$pixel pd$pixel 10k\n"
}
foreach kind {row col} {
    for {set index 0} {$index < 8} {incr index} {
        lassign [model::net_capacitance $top ${kind}_n$index] wire_cap wire_count
        if {$wire_count == 0} {
            fail "the top netlist has no wire capacitance on ${kind}_n$index"
        }
        append sources "cwire_${kind}_n$index ${kind}_n$index vss [format %.5g $wire_cap]\n"
    }
}
set stop [expr {$ramp_start + $ramp_lead / [lindex $slopes 1] + 6e-6}]
lassign $lit_pixel lit_row lit_col
set probes "v(pix_rst) v(vth) v(pd[expr {8 * $lit_row + $lit_col}])"
foreach ramp $ramps {
    lassign $ramp row col
    append probes " v(pd[expr {8 * $row + $col}]) v([pixel_out $row $col])"
}
set body "$photodiode.param vth_level = [format %.6f $vth] reset_high = $supply t_release = $release\n[inline [file join $root benches model_array.sp]]\n$sources"
lassign [run_transient array $body $probes [format %.4gu [expr {$stop * 1e6}]]] names table
set times [column $table time]

# Fit the anode capacitance from the lit pixel's charge to vth
set t_reset [measured {model::crossing $times [column $table v(pix_rst)] $half fall 0}]
set level [measured {measure::value_at $times [column $table v(vth)] $t_reset}]
set elapsed [expr {[measured {model::crossing $times [column $table v(pd[expr {8 * $lit_row + $lit_col}])] $level rise $t_reset}] - $t_reset}]
set c_pixel [expr {[measured {model::anode_capacitance $law $temperature $fit_light $level $elapsed}] - [dict get $law c]}]
puts [format "model: the lit anode reaches vth after %.4g us, %.4g fF beyond the diode" [expr {$elapsed * 1e6}] [expr {$c_pixel * 1e15}]]
if {$c_pixel <= 0} {
    fail [format "the anode charges faster than the diode's own %.4g F alone" [dict get $law c]]
}

# Time each ramp from vth to its comparator's output at half its high level
set out_high [tcl::mathfunc::min {*}[lmap ramp $ramps {
    lassign $ramp row col
    measured {measure::value_at $times [column $table v([pixel_out $row $col])] [lindex $times end]}
}]]
if {$out_high < $half / 2.0} {
    fail [format "a comparator output rises only to %.3f V" $out_high]
}
set ramp_slopes {}
set ramp_delays {}
foreach ramp $ramps {
    lassign $ramp row col
    set anode [column $table v(pd[expr {8 * $row + $col}])]
    set out [column $table v([pixel_out $row $col])]
    if {[measured {measure::value_at $times $out $ramp_start}] > $out_high / 4.0} {
        fail "pixel $row,$col's output is high before its ramp"
    }
    set level [measured {measure::value_at $times [column $table v(vth)] $ramp_start}]
    set crossed [measured {model::crossing $times $anode $level rise $ramp_start}]
    set before [measured {measure::value_at $times $anode [expr {$crossed - 0.2e-6}]}]
    set after [measured {measure::value_at $times $anode [expr {$crossed + 0.2e-6}]}]
    lappend ramp_slopes [expr {($after - $before) / 0.4e-6}]
    lappend ramp_delays [expr {[measured {model::crossing $times $out [expr {$out_high / 2.0}] rise $ramp_start}] - $crossed}]
}
lassign [measured {model::ramp_law {*}[concat {*}[lmap slope $ramp_slopes delay $ramp_delays {list $slope $delay}]]}] \
    comparator_time comparator_linear
puts [format "model: ramps of %s V/us switch %s us after vth, out rises to %.3f V" \
    [join [lmap slope $ramp_slopes {format %.4g [expr {$slope * 1e-6}]}] { and }] \
    [join [lmap delay $ramp_delays {format %.4g [expr {$delay * 1e6}]}] { and }] $out_high]

# Drive one row and one column line through a pull-down like a pixel's, its
# gate stepped to the comparator's high level, each line with its extracted
# and top-level wire capacitance and seven idle pull-downs
puts "model: line and receiver"
set line_row 3
set line_col 4
set gate_rise 0.5e-6
set gate_fall 1.5e-6
set line_stop 2.5e-6
set lines ""
foreach kind {row col} {
    for {set index 0} {$index < 8} {incr index} {
        set net ${kind}_n$index
        lassign [model::net_capacitance $netlist $net] array_cap -
        lassign [model::net_capacitance $top $net] wire_cap -
        set gate [expr {($kind eq "row" && $index == $line_row) || ($kind eq "col" && $index == $line_col) ? "gate" : "vss"}]
        append lines "xreceiver_$net $net ${kind}_hit$index vbp_pullup vdd vss line_receiver\n"
        append lines "cwire_$net $net vss [format %.5g [expr {$array_cap + $wire_cap}]]\n"
        append lines "cload_$net ${kind}_hit$index vss 5f\n"
        for {set pull 0} {$pull < 8} {incr pull} {
            set pull_gate [expr {$pull == 0 ? $gate : "vss"}]
            append lines "xpull_${net}_$pull $net $pull_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
        }
    }
}
set drive "vgate gate_source 0 pwl(0 0 $gate_rise 0 [expr {$gate_rise + 10e-9}] $out_high $gate_fall $out_high [expr {$gate_fall + 10e-9}] 0)\nrgate gate_source gate 10k"
set probes "v(gate) v(row_hit$line_row) v(col_hit$line_col)"
set control "save $probes
tran 5n $line_stop
set wr_singlescale
set wr_vecnames
wrdata line_points.txt $probes"
set body "$photodiode.param trim_code = $trim_code trim_test_level = 0\n$bias_fixture\n$lines$drive"
simulate [write_deck line $body $control]

lassign [read_points line_points.txt] names table
set times [column $table time]
set gate_values [column $table v(gate)]
set gate_half [expr {$out_high / 2.0}]
set asserts {}
set releases {}
set on [measured {model::crossing $times $gate_values $gate_half rise 0}]
set off [measured {model::crossing $times $gate_values $gate_half fall $on}]
foreach line [list row_hit$line_row col_hit$line_col] {
    set values [column $table v($line)]
    lappend asserts [expr {[measured {model::crossing $times $values $half rise 0}] - $on}]
    lappend releases [expr {[measured {model::crossing $times $values $half fall $on}] - $off}]
}
set line_assert [tcl::mathfunc::max {*}$asserts]
set line_release [tcl::mathfunc::max {*}$releases]
if {$line_assert <= 0 || $line_release <= 0} {
    fail "a hit line moved before its pull-down did"
}

# Print the fitted parameters
puts [format "i_unit_pa = %.5g" [expr {$i_unit * 1e12}]]
puts [format "buffer_offset_mv = %.4g" [expr {$buffer_offset * 1e3}]]
puts [format "c_pixel_ff = %.4g" [expr {$c_pixel * 1e15}]]
puts [format "comparator_time_ns = %.4g" [expr {$comparator_time * 1e9}]]
puts [format "comparator_linear_mv = %.4g" [expr {$comparator_linear * 1e3}]]
puts [format "line_assert_ns = %.4g" [expr {$line_assert * 1e9}]]
puts [format "line_release_ns = %.4g" [expr {$line_release * 1e9}]]

# Compile the model frame with the fitted parameters
set parameters [dict create SPOT $spot TRIM $trim_code TEMPERATURE $temperature I_UNIT $i_unit BUFFER_OFFSET $buffer_offset \
    C_PIXEL $c_pixel COMPARATOR_TIME $comparator_time COMPARATOR_LINEAR $comparator_linear \
    LINE_ASSERT $line_assert LINE_RELEASE $line_release]
set options {}
dict for {name value} $parameters {
    lappend options [format "-Pmodel_frame.%s=%s" $name [expr {[string is integer -strict $value] ? $value : [format %.8e $value]}]]
}

# Take the frame bench's deck, less its title and end
set frame_text [inline [file join $root benches frame.sp]]
set frame_body [join [lrange [split $frame_text \n] 1 end] \n]
regsub -line -nocase {^\s*\.end\s*$} $frame_body "" frame_body
if {[regexp -all -line {^\.param lit = \S+$} $frame_body] != 1} {
    fail "the frame bench sets its light in other than one '.param lit' line"
}

# Run the model and the transistor frame at each light
foreach light $lights {
    set tag [expr {$light == [lindex $lights 0] ? "" : [format "_%.0fna" [expr {$light * 1e9}]]}]
    set name [format "%.0fna" [expr {$light * 1e9}]]

    puts "model: Icarus frame at spot $spot, [format %.3g [expr {$light * 1e9}]] nA, trim $trim_code, $temperature C"
    set program [file join $folder model_frame_$name.vvp]
    set model_log [file join $folder model_frame_$name.log]
    if {[catch {exec iverilog -g2012 {*}$options [format "-Pmodel_frame.LIT=%.8e" $light] -o $program \
            [file join $root benches model_frame.sv] [file join $root model gaspix_model.sv] [file join $root rtl centroid.sv] 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $program > $model_log 2>@1} message]} {
        fail "vvp failed: $message"
    }
    set model [measured {model::read_figures $model_log {row_code col_code row_expected col_expected valid model_latency_us}}]
    set model_code_error [expr {abs([dict get $model row_code] - [dict get $model row_expected])
                                + abs([dict get $model col_code] - [dict get $model col_expected])
                                + 28 * (1 - [dict get $model valid])}]
    if {$tag eq ""} {
        set model_code_error_first $model_code_error
    }

    puts "model: transistor frame at spot $spot, [format %.3g [expr {$light * 1e9}]] nA"
    regsub -line {^\.param lit = \S+$} $frame_body [format ".param lit = %.6g" $light] body
    set frame [measured {model::read_figures [simulate [write_deck frame_$name $body ""]] {latency_us code_error}}]

    set model_latency [dict get $model model_latency_us]
    set frame_latency [dict get $frame latency_us]
    if {$frame_latency <= 0} {
        fail "the frame's latency at $name is $frame_latency us"
    }
    puts [format "model_latency%s_us = %.5g" $tag $model_latency]
    puts [format "frame_latency%s_us = %.5g" $tag $frame_latency]
    puts [format "model_code_error%s = %g" $tag $model_code_error]
    puts [format "frame_code_error%s = %g" $tag [dict get $frame code_error]]
    puts [format "latency_error%s_pct = %.4g" $tag [expr {100.0 * abs($model_latency - $frame_latency) / $frame_latency}]]
}
if {$model_code_error_first != 0} {
    fail "the model read spot $spot at [format %.3g [expr {[lindex $lights 0] * 1e9}]] nA with a code error of $model_code_error_first"
}
