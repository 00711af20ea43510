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

# trim code and light of the whole-macro benches
set trim_code 14
set spot 5
set lit 10e-9

# overdrives of the comparator steps, the larger first
set overdrives {0.1 0.02}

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

# Run ngspice, fail on any error, and return the path of its log
proc simulate {deck} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].notes
    set here [pwd]
    cd [file dirname $deck]
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $deck > $log 2> $notes} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on [file tail $deck]: $message"
    }
    set text "[slurp $log][slurp $notes]"
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        fail "[file tail $deck]: $line"
    }
    puts [format "model: %s ran in %.0f s" [file tail $deck] [expr {([clock milliseconds] - $start) / 1000.0}]]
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

# Run a transient of up to 12 us from a stepped operating point, stopping at
# each condition in turn, and return its table
proc run_transient {name body probes conditions} {
    set control "save $probes\noptran 1 1 1 1u 100u 0\nstop when [lindex $conditions 0]\ntran 20n 12u"
    foreach condition [lrange $conditions 1 end] {
        append control "\ndelete all\nstop when $condition\nresume"
    }
    append control "\nset wr_singlescale\nset wr_vecnames\nwrdata ${name}_points.txt $probes"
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
set top_netlist [file join $root build xschem gaspix.spice]
set top [inline $top_netlist]
set photodiode [inline [file join $root benches photodiode.sp]]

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

# Place spot 5 as the bench's spot geometry does: rows 2 to 4, columns 3 to 5
set spot_pixels {}
for {set row 2} {$row <= 4} {incr row} {
    for {set col 3} {$col <= 5} {incr col} {
        lappend spot_pixels [expr {8 * $row + $col}]
    }
}
set step_row 3
set step_col 4
set step_pixel [expr {8 * $step_row + $step_col}]
set half [expr {$supply / 2.0}]

# Charge the spot's anodes from reset release with the DAC at trim code 14.
# Stop once the centre anode passes the open-circuit voltage of 3 nA, which
# lies above vth for the trimmed 1 nA, because a second operating point to
# read vth first would cost as much as the run.
puts "model: charging run, $env(SIGNOFF_CORNER), $supply V, $temperature C"
set release 0.5e-6
set stop_level [format %.5f [model::open_circuit $law $temperature 3e-9]]
set probes "v(pix_rst) v(pd_ref) v(xtop.vth) @d.xpdref.dpd\[id\]"
foreach pixel $spot_pixels {
    append probes " v(pd$pixel)"
}
set body "$top$photodiode.param lit = $lit dark = 100p reset_high = $supply t_release = $release\n[inline [file join $root benches model_blocks.sp]]"
lassign [run_transient charge $body $probes [list "v(pd$step_pixel) > $stop_level"]] names table
set times [column $table time]
set t_reset [measured {model::crossing $times [column $table v(pix_rst)] $half fall 0}]
set before [expr {$t_reset - 20e-9}]
set pd_ref [measured {measure::value_at $times [column $table v(pd_ref)] $before}]
set vth [measured {measure::value_at $times [column $table v(xtop.vth)] $before}]
set dac_current [measured {measure::value_at $times [column $table [lindex $names 4]] $before}]
set i_unit [expr {$dac_current / (32 + $trim_code)}]
set buffer_offset [expr {$vth - $pd_ref}]
set capacitances {}
set crossings {}
foreach pixel $spot_pixels {
    set elapsed [expr {[measured {model::crossing $times [column $table v(pd$pixel)] $vth rise $t_reset}] - $t_reset}]
    lappend crossings $elapsed
    lappend capacitances [measured {model::anode_capacitance $law $temperature $lit $vth $elapsed}]
}
set c_pixel [expr {[tcl::mathop::+ {*}$capacitances] / [llength $capacitances] - [dict get $law c]}]
puts [format "model: pd_ref %.4f V, vth %.4f V, DAC %.4g nA, anodes reach vth after %.4g to %.4g us, %.4g to %.4g fF" \
    $pd_ref $vth [expr {$dac_current * 1e9}] \
    [expr {[tcl::mathfunc::min {*}$crossings] * 1e6}] [expr {[tcl::mathfunc::max {*}$crossings] * 1e6}] \
    [expr {[tcl::mathfunc::min {*}$capacitances] * 1e15}] [expr {[tcl::mathfunc::max {*}$capacitances] * 1e15}]]
if {$c_pixel <= 0} {
    fail [format "the anodes charge faster than the diode's own %.4g F alone" [dict get $law c]]
}

# Step one dark anode over vth through 10 kohm by the larger overdrive, then
# another, on other lines, by the smaller. The array is dark at 0 A and out
# of reset from the start, so the operating point holds every other anode at
# 0 V as in a frame and nothing kicks vth before the steps.
puts "model: comparator steps of [join [lmap value $overdrives {format %.3g $value}] { and }] V"
set steps [list [list 5 6 [lindex $overdrives 0] 0.1e-6] [list $step_row $step_col [lindex $overdrives 1] 2.6e-6]]
set low [expr {$vth - 0.1}]
set sources ""
set probes "v(xtop.vth)"
foreach step $steps {
    lassign $step row col overdrive start
    set pixel [expr {8 * $row + $col}]
    append sources "vstep$pixel step_source$pixel 0 pwl(0 $low $start $low [expr {$start + 20e-9}] [expr {$vth + $overdrive}])\n"
    append sources "rstep$pixel step_source$pixel pd$pixel 10k\n"
    append probes " v(pd$pixel) v(row_hit$row) v(col_hit$col) v(xtop.xarray.x_r${row}_c${col}${separator}out)"
}
set body "$top$photodiode.param lit = 0 dark = 0 reset_high = 0 t_release = 0.1u\n[inline [file join $root benches model_blocks.sp]]\n$sources"
lassign [run_transient step $body $probes [list "v(row_hit$step_row) > $half" "v(col_hit$step_col) > $half"]] names table
set times [column $table time]
set step_delays {}
set step_overdrives {}
set next_starts [concat [lrange [lmap step $steps {lindex $step 3}] 1 end] [lindex $times end]]
foreach step $steps next $next_starts {
    lassign $step row col overdrive start
    set pixel [expr {8 * $row + $col}]
    set anode [column $table v(pd$pixel)]
    set level [measured {measure::value_at $times [column $table v(xtop.vth)] $start}]
    set crossed [measured {model::crossing $times $anode $level rise $start}]
    set ends {}
    foreach line [list row_hit$row col_hit$col] {
        set values [column $table v($line)]
        if {[measured {measure::value_at $times $values $start}] > $half} {
            fail "$line is high before its step at $start s"
        }
        set end [measured {model::crossing $times $values $half rise $start}]
        if {$end > $next} {
            fail [format "%s rises at %.4g s, after the next step at %.4g s" $line $end $next]
        }
        lappend ends $end
    }
    lappend step_delays [expr {[tcl::mathfunc::max {*}$ends] - $crossed}]
    lappend step_overdrives [expr {[measured {measure::value_at $times $anode [tcl::mathfunc::max {*}$ends]}] - $level}]
    if {$overdrive == [lindex $overdrives 0]} {
        set out_high [measured {measure::value_at $times [column $table v(xtop.xarray.x_r${row}_c${col}${separator}out)] [expr {$next - 20e-9}]}]
    }
}
puts [format "model: overdrives %.4g and %.4g mV take %.4g and %.4g ns to the hit lines, out rises to %.3f V" \
    [expr {[lindex $step_overdrives 0] * 1e3}] [expr {[lindex $step_overdrives 1] * 1e3}] \
    [expr {[lindex $step_delays 0] * 1e9}] [expr {[lindex $step_delays 1] * 1e9}] $out_high]
if {$out_high < $half / 4.0} {
    fail [format "the comparator output rises only to %.3f V" $out_high]
}

# Drive one row and one column line through a pull-down like a pixel's, its
# gate stepped to the comparator's high level, each line with its extracted
# and top-level wire capacitance and seven idle pull-downs
puts "model: line and receiver"
set gate_rise 0.5e-6
set gate_fall 1.5e-6
set line_stop 2.5e-6
set lines ""
foreach kind {row col} {
    for {set index 0} {$index < 8} {incr index} {
        set net ${kind}_n$index
        lassign [model::net_capacitance $netlist $net] array_cap -
        lassign [model::net_capacitance $top $net] wire_cap wire_count
        if {$wire_count == 0} {
            fail "the top netlist has no wire capacitance on $net"
        }
        set gate [expr {($kind eq "row" && $index == $step_row) || ($kind eq "col" && $index == $step_col) ? "gate" : "vss"}]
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
set probes "v(gate) v(row_hit$step_row) v(col_hit$step_col)"
set control "save $probes
tran 5n $line_stop
set wr_singlescale
set wr_vecnames
wrdata line_points.txt $probes"
set body "$photodiode.param trim_code = $trim_code trim_test_level = 0\n[inline [file join $root benches model_line.sp]]\n$lines$drive"
simulate [write_deck line $body $control]

lassign [read_points line_points.txt] names table
set times [column $table time]
set gate_values [column $table v(gate)]
set gate_half [expr {$out_high / 2.0}]
set asserts {}
set releases {}
set on [measured {model::crossing $times $gate_values $gate_half rise 0}]
set off [measured {model::crossing $times $gate_values $gate_half fall $on}]
foreach line [list row_hit$step_row col_hit$step_col] {
    set values [column $table v($line)]
    lappend asserts [expr {[measured {model::crossing $times $values $half rise 0}] - $on}]
    lappend releases [expr {[measured {model::crossing $times $values $half fall $on}] - $off}]
}
set line_assert [tcl::mathfunc::max {*}$asserts]
set line_release [tcl::mathfunc::max {*}$releases]
if {$line_assert <= 0 || $line_release <= 0} {
    fail "a hit line moved before its pull-down did"
}

# Fit the comparator's step law to the steps less the line's own delay
set comparator_delays [lmap delay $step_delays {expr {$delay - $line_assert}}]
lassign [measured {model::comparator_law {*}[concat {*}[lmap overdrive $step_overdrives delay $comparator_delays {list $overdrive $delay}]]}] \
    comparator_time comparator_linear

# Run the model at the corner's temperature
puts "model: Icarus frame at spot $spot, trim $trim_code, $temperature C"
set parameters [dict create SPOT $spot TRIM $trim_code TEMPERATURE $temperature I_UNIT $i_unit BUFFER_OFFSET $buffer_offset \
    C_PIXEL $c_pixel COMPARATOR_TIME $comparator_time COMPARATOR_LINEAR $comparator_linear \
    LINE_ASSERT $line_assert LINE_RELEASE $line_release]
set options {}
dict for {name value} $parameters {
    lappend options [format "-Pmodel_frame.%s=%s" $name [expr {[string is integer -strict $value] ? $value : [format %.8e $value]}]]
}
set program [file join $folder model_frame.vvp]
set model_log [file join $folder model_frame.log]
if {[catch {exec iverilog -g2012 {*}$options -o $program [file join $root benches model_frame.sv] \
        [file join $root model gaspix_model.sv] [file join $root rtl centroid.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $program > $model_log 2>@1} message]} {
    fail "vvp failed: $message"
}
set model [measured {model::read_figures $model_log {row_code col_code row_expected col_expected valid model_latency_us}}]
set model_code_error [expr {abs([dict get $model row_code] - [dict get $model row_expected])
                            + abs([dict get $model col_code] - [dict get $model col_expected])
                            + 28 * (1 - [dict get $model valid])}]

# Run the transistor frame at the same corner
puts "model: transistor frame at spot $spot"
set frame_text [inline [file join $root benches frame.sp]]
set frame_body [join [lrange [split $frame_text \n] 1 end] \n]
regsub -line -nocase {^\s*\.end\s*$} $frame_body "" frame_body
set frame_log [simulate [write_deck frame $frame_body ""]]
set frame [measured {model::read_figures $frame_log {latency_us code_error}}]

# Print the parameters, both latencies and their difference
set model_latency [dict get $model model_latency_us]
set frame_latency [dict get $frame latency_us]
if {$frame_latency <= 0} {
    fail "the frame's latency is $frame_latency us"
}
puts [format "i_unit_pa = %.5g" [expr {$i_unit * 1e12}]]
puts [format "buffer_offset_mv = %.4g" [expr {$buffer_offset * 1e3}]]
puts [format "c_pixel_ff = %.4g" [expr {$c_pixel * 1e15}]]
puts [format "comparator_time_ns = %.4g" [expr {$comparator_time * 1e9}]]
puts [format "comparator_linear_mv = %.4g" [expr {$comparator_linear * 1e3}]]
puts [format "line_assert_ns = %.4g" [expr {$line_assert * 1e9}]]
puts [format "line_release_ns = %.4g" [expr {$line_release * 1e9}]]
puts [format "model_latency_us = %.5g" $model_latency]
puts [format "frame_latency_us = %.5g" $frame_latency]
puts [format "model_code_error = %g" $model_code_error]
puts [format "frame_code_error = %g" [dict get $frame code_error]]
puts [format "latency_error_pct = %.4g" [expr {100.0 * abs($model_latency - $frame_latency) / $frame_latency}]]
if {$model_code_error != 0} {
    fail "the model read row [dict get $model row_code] and column [dict get $model col_code], not the spot's codes"
}
