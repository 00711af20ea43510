# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

source [file join $root tests report.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gaspix_test_measure_[pid]]
file mkdir $scratch

# Write a wrdata-style table
proc write_table {path names rows} {
    set handle [open $path w]
    puts $handle " [join $names {   }]"
    foreach row $rows {
        puts $handle " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $handle
}

# Build a first-order settling record
proc exponential {t_start tau final initial stop step} {
    set rows {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        if {$t < $t_start} {
            set value $initial
        } else {
            set value [expr {$final + ($initial - $final) * exp(-($t - $t_start) / $tau)}]
        }
        lappend rows [list $t $value]
    }
    return $rows
}

proc column {rows index} {
    lmap row $rows {lindex $row $index}
}

puts "settle_time"
set rising [exponential 0 10e-6 1.0 0.0 200e-6 0.05e-6]
near "rising exponential settles at tau ln 50" \
    [measure::settle_time [column $rising 0] [column $rising 1] 0.02] [expr {10e-6 * log(50)}] 0.01
set falling [exponential 0 10e-6 1.0 2.0 200e-6 0.05e-6]
near "falling exponential settles at tau ln 50" \
    [measure::settle_time [column $falling 0] [column $falling 1] 0.02] [expr {10e-6 * log(50)}] 0.01
set negative [exponential 0 10e-6 -1.0 0.0 200e-6 0.05e-6]
near "negative current settles alike" \
    [measure::settle_time [column $negative 0] [column $negative 1] 0.02] [expr {10e-6 * log(50)}] 0.01
near "flat record is settled at its start" \
    [measure::settle_time {0 1e-6 2e-6} {1.0 1.0 1.0} 0.02] 1e-9 1.0
fails "final value of zero" {measure::settle_time {0 1 2} {1 0.5 0} 0.02} "*no tolerance band*"
fails "single point" {measure::settle_time {0} {1} 0.02} "*two or more*"

set offset [exponential 0 10e-6 0.95 0.0 200e-6 0.05e-6]
near "explicit final within the band" \
    [measure::settle_time [column $offset 0] [column $offset 1] 0.1 1.0] [expr {10e-6 * log(0.95 / 0.05)}] 0.01
fails "waveform ending outside the band of an explicit final" \
    {measure::settle_time [column $offset 0] [column $offset 1] 0.02 1.0} "*ends at*"

puts "settle_all"
set fast [exponential 0 5e-6 1.0 0.0 200e-6 0.1e-6]
set slow [exponential 0 20e-6 2.0 0.0 200e-6 0.1e-6]
set expected [expr {20e-6 * log(50)}]
foreach order {{fast slow} {slow fast}} {
    set table [dict create time [column $fast 0]]
    foreach name $order {
        dict set table i($name) [column [set $name] 1]
    }
    near "latest column wins, order $order" \
        [measure::settle_all [list time i([lindex $order 0]) i([lindex $order 1])] $table 0.02] $expected 0.01
}

puts "read_table"
set path [file join $scratch good.txt]
write_table $path {time i(a) i(b)} {{0 1 2} {1e-6 3 4}}
lassign [measure::read_table $path] names table
report "header names" [expr {$names eq {time i(a) i(b)}}] "got $names"
report "column values" [expr {[dict get $table i(b)] eq {2.0 4.0}}] "got [dict get $table i(b)]"
fails "missing file" {measure::read_table [file join $scratch none.txt]} "*no data file*"
set path [file join $scratch short.txt]
set handle [open $path w]
puts $handle " time i(a)\n 0 1\n 1e-6 2 3"
close $handle
fails "row with an extra field" {measure::read_table $path} "*fields*"
set path [file join $scratch garbled.txt]
set handle [open $path w]
puts $handle " time i(a)\n 0 1\n 1e-6 nan"
close $handle
fails "non-numeric field" {measure::read_table $path} "*non-numeric*"

puts "settle.tcl"
# Run the post script on records with known answers
proc write_por {folder release stop} {
    set rows {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + 0.5e-6}]} {
        set level [expr {$t < 10e-6 ? 1.8 * $t / 10e-6 : 1.8}]
        set por [expr {$t < $release ? $level : 0.0}]
        lappend rows [list $t $por $level]
    }
    write_table [file join $folder startup_por.txt] {time v(por) v(vdd)} $rows
}
proc run_settle {name rows ramp_us {release 60e-6} {final 20e-9} {live 20e-9}} {
    global root scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    if {$rows ne ""} {
        set scaled [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] * $final}] -1.28e-6 4.8e-6 100e-9}]
        write_table [file join $folder startup_currents.txt] {time i(vdac) i(vpixel) i(vpullup) i(vbuf)} $scaled
        write_por $folder $release [lindex $rows end 0]
    }
    if {$live ne ""} {
        set handle [open [file join $folder startup_live.txt] w]
        puts $handle "i(vpixel) = -1.28e-06\ni(vpullup) = 4.8e-06\ni(vbuf) = 1e-07\ni(vdac) = $live"
        close $handle
        # The supply has reached its final value when por falls, so the deck's
        # second operating point finds the same live state
        set handle [open [file join $folder startup_por_live.txt] w]
        puts $handle "i(vpixel) = -1.28e-06\ni(vpullup) = 4.8e-06\ni(vbuf) = 1e-07\ni(vdac) = $live\nv(vdd) = 1.8"
        close $handle
    }
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_RAMP_US) $ramp_us
    set code [catch {exec tclsh [file join $root benches settle.tcl] 2>@1} output]
    return [list $code $output]
}
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return nan
}
set early [exponential 0 10e-6 1.0 0.0 1100e-6 1e-6]
lassign [run_settle early $early 1000 1040e-6] code output
near "slow ramp settled long before its end: settle_us" [figure $output settle_us] [expr {10 * log(50)}] 0.02
report "slow ramp settled long before its end: after ramp is zero" \
    [expr {$code == 0 && [figure $output settle_after_ramp_us] == 0}] $output
near "por released at 1040 us" [figure $output por_fall_us] 1040 0.01
near "por margin from the settled time" [figure $output por_margin_us] [expr {1040 - 10 * log(50)}] 0.01
set late [exponential [expr {1005e-6 - 10e-6 * log(50)}] 10e-6 1.0 0.0 1100e-6 0.2e-6]
lassign [run_settle late $late 1000 1040e-6] code output
near "settled 5 us after the ramp end" [figure $output settle_after_ramp_us] 5.0 0.02
set fast [exponential 0 4e-6 1.0 0.0 120e-6 0.1e-6]
lassign [run_settle stuck $fast 10 60e-6 24e-6] code output
report "bias at a wrong operating point reads as never settled" \
    [expr {$code == 0 && [figure $output settle_us] == 120 && [string match "*never reached*" $output]}] $output
lassign [run_settle high_por $fast 10 200e-6] code output
report "por that never falls prints no por figures" \
    [expr {$code == 0 && [figure $output por_margin_us] eq "nan" && [string match "*never falls*" $output]
           && [figure $output settle_us] < 20}] $output
set stopped [lmap row [exponential 0 4e-6 1.0 0.0 30e-6 0.1e-6] {list [lindex $row 0] 1000.0}]
lassign [run_settle stopped $stopped 10 200e-6] code output
report "bias far off in a record stopped at 30 us gives the record end" \
    [expr {$code == 0 && abs([figure $output settle_us] - 30) < 0.01 && abs([figure $output settle_after_ramp_us] - 20) < 0.01
           && [string match "*record ends at 30 us*" $output] && [figure $output por_margin_us] eq "nan"}] $output
lassign [run_settle off_live $fast 10 60e-6 11e-9] code output
report "bias ending 10% off its live state reads as never settled" \
    [expr {$code == 0 && [figure $output settle_us] == 120 && [string match "*never reached its live state*" $output]}] $output
set near_live [exponential 0 10e-6 1.0 0.0 120e-6 0.1e-6]
lassign [run_settle near_live $near_live 10 60e-6 20.2e-9] code output
near "bias ending 1% high settles on its live value" [figure $output settle_us] [expr {10 * log(10.1 / 0.3)}] 0.02
lassign [run_settle live_off_nominal $fast 10 60e-6 60e-9 60e-9] code output
report "live state off its design value fails" [expr {$code != 0 && [string match "*missed the live state*" $output]}] $output
lassign [run_settle no_live $fast 10 60e-6 20e-9 ""] code output
report "missing live state fails" [expr {$code != 0 && [string match "*no file*" $output]}] $output
set handle [open [file join $scratch no_live startup_live.txt] w]
puts $handle "i(vdac) = lots"
close $handle
set env(SIGNOFF_DIR) [file join $scratch no_live]
report "garbled live state fails" [expr {[catch {exec tclsh [file join $root benches settle.tcl] 2>@1} output] == 1
    && [string match "*not a name = number*" $output]}] $output
lassign [run_settle missing "" 10] code output
report "missing record fails" [expr {$code != 0 && [string match "*no data file*" $output]}] $output
lassign [run_settle badramp $early abc] code output
report "garbled ramp fails" [expr {$code != 0}] $output
lassign [run_settle fast_live $fast 10 60e-6] code output
near "fast ramp: bias at por's fall against the live state at the final supply" \
    [figure $output bias_live_error_pct] [expr {100 * exp(-60.25 / 4)}] 0.01
lassign [run_settle high_por $fast 10 200e-6] code output
report "por that never falls prints no live error" [expr {$code == 0 && [figure $output bias_live_error_pct] eq "nan"}] $output

# A slow ramp: the supply rises to 1.8 V over 5 ms, the DAC current follows it
# by 20% a volt and por falls at 3.65 ms, at 1.314 V
proc slow_dac {supply} {
    expr {20e-9 * (1 + 0.2 * ($supply - 1.8))}
}
proc run_slow {name release por_live} {
    global root scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    set currents {}
    set por_rows {}
    for {set t 0.0} {$t <= 5120e-6 + 1e-15} {set t [expr {$t + 2e-6}]} {
        set supply [expr {$t < 5e-3 ? 1.8 * $t / 5e-3 : 1.8}]
        set dac [expr {$supply < 0.8 ? 0.0 : [slow_dac $supply]}]
        lappend currents [list $t $dac -1.28e-6 4.8e-6 100e-9]
        lappend por_rows [list $t [expr {$t < $release ? $supply : 0.0}] $supply]
    }
    write_table [file join $folder startup_currents.txt] {time i(vdac) i(vpixel) i(vpullup) i(vbuf)} $currents
    write_table [file join $folder startup_por.txt] {time v(por) v(vdd)} $por_rows
    set handle [open [file join $folder startup_live.txt] w]
    puts $handle "i(vpixel) = -1.28e-06\ni(vpullup) = 4.8e-06\ni(vbuf) = 1e-07\ni(vdac) = 2e-08"
    close $handle
    if {$por_live ne ""} {
        set handle [open [file join $folder startup_por_live.txt] w]
        puts $handle $por_live
        close $handle
    }
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_RAMP_US) 5000
    set code [catch {exec tclsh [file join $root benches settle.tcl] 2>@1} output]
    return [list $code $output]
}
proc por_live {supply dac} {
    return "i(vpixel) = -1.28e-06\ni(vpullup) = 4.8e-06\ni(vbuf) = 1e-07\ni(vdac) = $dac\nv(vdd) = $supply"
}
set slow_supply [expr {1.8 * 3650e-6 / 5e-3}]
lassign [run_slow slow_live 3650e-6 [por_live $slow_supply [expr {[slow_dac $slow_supply] * 1.01}]]] code output
near "slow ramp: bias 1% under its live state at por's supply" [figure $output bias_live_error_pct] [expr {100 * 0.01 / 1.01}] 0.01
near "slow ramp: por falls before the bias settles on its final state" [figure $output por_margin_us] [expr {3650 - 5000 * 1.7 / 1.8}] 0.01
report "slow ramp: existing figures still printed" [expr {$code == 0 && [figure $output settle_us] < 5000 && [figure $output por_fall_us] > 3649}] $output
lassign [run_slow slow_final 3650e-6 [por_live $slow_supply 2e-8]] code output
near "slow ramp: the final supply's state is 9.7% off at por's supply" [figure $output bias_live_error_pct] \
    [expr {100 * (2e-8 - [slow_dac $slow_supply]) / 2e-8}] 0.01
lassign [run_slow slow_wrong_supply 3650e-6 [por_live 1.8 [slow_dac $slow_supply]]] code output
report "operating point away from por's supply fails" [expr {$code != 0 && [string match "*not at the 1.314 V*" $output]}] $output
lassign [run_slow slow_dead 3650e-6 [por_live $slow_supply 1e-12]] code output
report "operating point at a dead bias fails" [expr {$code != 0 && [string match "*missed the live state*" $output]}] $output
lassign [run_slow slow_no_op 3650e-6 ""] code output
report "missing operating point at por's supply fails" [expr {$code != 0 && [string match "*no file*startup_por_live*" $output]}] $output
lassign [run_slow slow_short_op 3650e-6 "i(vdac) = [slow_dac $slow_supply]\nv(vdd) = $slow_supply"] code output
report "operating point without every current fails" [expr {$code != 0 && [string match "*holds no i(v*" $output]}] $output

puts "dac_settle.tcl"
# Run the DAC post script on a record with a known answer
proc run_dac_settle {name release start final static} {
    global root scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    set rows {}
    for {set t 0.0} {$t <= 130e-6} {set t [expr {$t + 0.1e-6}]} {
        set level [expr {$t < 10e-6 ? 1.8 * $t / 10e-6 : 1.8}]
        set por [expr {$t < $release ? $level : 0.0}]
        set current [expr {$t < $start ? 0.0 : $final * (1 - exp(-($t - $start) / 1e-6))}]
        lappend rows [list $t $current $por $level]
    }
    write_table [file join $folder dac_powerup.txt] {time i(vpd_meter) v(por) v(vdd)} $rows
    if {$static ne ""} {
        set handle [open [file join $folder dac_static.txt] w]
        puts $handle "i_code31 $static"
        close $handle
    }
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches dac_settle.tcl] 2>@1} output]
    return [list $code $output]
}
lassign [run_dac_settle dac_good 75e-6 75e-6 1.4e-9 1.4e-9] code output
near "DAC settles 3.9 us after por" [figure $output dac_settle_after_por_us] [expr {log(50)}] 0.02
near "por released at 75 us" [figure $output por_fall_us] 75 0.01
lassign [run_dac_settle dac_early 75e-6 20e-6 1.4e-9 1.4e-9] code output
report "DAC settled before por reads zero" [expr {$code == 0 && [figure $output dac_settle_after_por_us] == 0}] $output
lassign [run_dac_settle dac_wrong 75e-6 75e-6 1.2e-9 1.4e-9] code output
report "DAC ending away from its static current fails" [expr {$code != 0 && [string match "*ends at*" $output]}] $output
lassign [run_dac_settle dac_por_high 200e-6 75e-6 1.4e-9 1.4e-9] code output
report "por that never falls fails" [expr {$code != 0 && [string match "*never falls*" $output]}] $output
lassign [run_dac_settle dac_no_static 75e-6 75e-6 1.4e-9 ""] code output
report "missing static current fails" [expr {$code != 0 && [string match "*no file*" $output]}] $output

puts "off_nominal"
set table [dict create time {0 1} i(a) {0 1e-9} i(b) {0 -2e-6}]
set problems [measure::off_nominal {time i(a) i(b)} $table {i(a) 1.5e-9 i(b) 1.5e-6} 2.0]
report "finals within a factor of 2 give no problem" [expr {[llength $problems] == 0}] $problems
set problems [measure::off_nominal {time i(a) i(b)} $table {i(a) 0.45e-9 i(b) 1.5e-6} 2.0]
report "final twice too high is listed" [expr {[llength $problems] == 1 && [string match "i(a) ends*" [lindex $problems 0]]}] $problems
set problems [measure::off_nominal {time i(b) i(a)} $table {i(a) 1e-9 i(b) 4.5e-6} 2.0]
report "final twice too low is listed, either order" [expr {[llength $problems] == 1 && [string match "i(b) ends*" [lindex $problems 0]]}] $problems
fails "column without a nominal" {measure::off_nominal {time i(a) i(c)} [dict set table i(c) {0 1}] {i(a) 1e-9} 2.0} "*no nominal*"

puts "last_fall"
near "last of two falls" [measure::last_fall {0 1 2 3 4 5} {0 1 0 1 1 0} 0.5] 4.5 0.001
fails "signal high at the end" {measure::last_fall {0 1 2} {0 1 1} 0.5} "*never falls*"
fails "signal never high" {measure::last_fall {0 1 2} {0 0.1 0} 0.5} "*never rises*"

puts "deviation_pct_at"
near "largest deviation of two waveforms at a time between points" \
    [measure::deviation_pct_at {0 1 2} [list {1 1 1} {0 2 4}] {1.0 2.5} 1.5] 20.0 1e-6
near "negative currents against their references" \
    [measure::deviation_pct_at {0 1} [list {-1 -1.1}] {-1.0} 1.0] 10.0 1e-6
fails "reference of zero" {measure::deviation_pct_at {0 1} [list {1 1}] {0.0} 0.5} "*reference of*"
fails "one reference short" {measure::deviation_pct_at {0 1} [list {1 1} {1 1}] {1.0} 0.5} "*one reference a waveform*"
fails "time outside the record" {measure::deviation_pct_at {0 1} [list {1 1}] {1.0} 2.0} "*outside the record*"

puts "read_pairs"
set path [file join $scratch pairs.txt]
set handle [open $path w]
puts $handle "# comment\ni(a) 1e-9  # tail\ni(b) 2e-6"
close $handle
report "pairs with comments" [expr {[measure::read_pairs $path] eq {i(a) 1e-9 i(b) 2e-6}}] [measure::read_pairs $path]
set handle [open $path w]
puts $handle "i(a) lots"
close $handle
fails "garbled pair" {measure::read_pairs $path} "*not a name and a number*"
fails "missing pairs file" {measure::read_pairs [file join $scratch none.txt]} "*no file*"

puts "read_printed"
set path [file join $scratch printed.txt]
set handle [open $path w]
puts $handle "i(a) = 1.5e-09\ni(b) = -2.0e-06"
close $handle
report "printed values" [expr {[measure::read_printed $path] eq {i(a) 1.5e-09 i(b) -2.0e-06}}] [measure::read_printed $path]
set handle [open $path w]
puts $handle "i(a) = 1.5e-09\nError: no such vector"
close $handle
fails "printed error line" {measure::read_printed $path} "*line 2*"
set handle [open $path w]
close $handle
fails "empty printed file" {measure::read_printed $path} "*no values*"
fails "missing printed file" {measure::read_printed [file join $scratch none.txt]} "*no file*"

puts "log_crossing"
set xs {}
set ys {}
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {1e-10 * pow(10, $k / 20.0)}]
    lappend xs $x
    lappend ys [expr {1.8 / (1 + pow(1.3e-9 / $x, 8))}]
}
near "rising crossing at 1.3 nA" [measure::log_crossing $xs $ys 0.9 rise] 1.3e-9 0.02
set inverted [lmap y $ys {expr {1.8 - $y}}]
near "falling crossing at 1.3 nA" [measure::log_crossing $xs $inverted 0.9 fall] 1.3e-9 0.02
fails "rising edge asked of a falling signal" {measure::log_crossing $xs $inverted 0.9 rise} "*no rise crossing*"
fails "unknown direction" {measure::log_crossing $xs $ys 0.9 up} "*rise or fall*"
fails "empty sweep" {measure::log_crossing {} {} 0.9 rise} "*two or more*"
fails "zero current in sweep" {measure::log_crossing {0 1e-9} {0 1.8} 0.9 rise} "*positive*"

puts "swing_crossing"
set partial [lmap x $xs {expr {0.02 + 0.93 / (1 + pow(1.3e-9 / $x, 8))}}]
near "partial swing crosses its own middle at 1.3 nA" [measure::swing_crossing $xs $partial 0.45] 1.3e-9 0.02
set shifted [lmap x $xs {expr {0.02 + 0.93 / (1 + pow(0.65e-9 / $x, 8))}}]
near "half the current halves the trip" [measure::swing_crossing $xs $shifted 0.45] 0.65e-9 0.02
fails "falling output is no trip" {measure::swing_crossing $xs [lreverse $partial] 0.45} "*no rise crossing*"
fails "output that never switches" {measure::swing_crossing $xs [lmap y $partial {expr {$y * 0.1}}] 0.45} "*swings only*"
fails "single point" {measure::swing_crossing {1e-9} {0.5} 0.45} "*two or more*"

puts "nearest_code"
set ascending {}
for {set code 0} {$code < 32} {incr code} {
    lappend ascending [expr {22.3e-12 * (32 + $code)}]
}
report "ascending DAC reaches 1 nA at code 13" [expr {[measure::nearest_code $ascending 1e-9] == 13}] \
    [measure::nearest_code $ascending 1e-9]
report "descending DAC reaches 1 nA at code 18" [expr {[measure::nearest_code [lreverse $ascending] 1e-9] == 18}] \
    [measure::nearest_code [lreverse $ascending] 1e-9]
report "unit of 31 pA trims to code 0" \
    [expr {[measure::nearest_code [lmap current $ascending {expr {$current * 31.0 / 22.3}}] 1e-9] == 0}] ""
fails "garbled current" {measure::nearest_code {1e-9 abc} 1e-9} "*code 1*"
fails "no currents" {measure::nearest_code {} 1e-9} "*no trim currents*"
fails "negative current" {measure::nearest_code {1e-9 -1e-9} 1e-9} "*code 1*"

puts "value_at and value_before"
near "interpolated between samples" [measure::value_at {0 1 2} {0 10 30} 1.5] 20.0 1e-9
near "last sample at or before" [measure::value_before {0 1 2} {0 10 30} 1.5] 10.0 1e-9
near "sample exactly at the time" [measure::value_before {0 1 2} {0 10 30} 1.0] 10.0 1e-9
fails "time after the record" {measure::value_at {0 1 2} {0 10 30} 3} "*outside the record*"
fails "time before the record" {measure::value_before {0 1 2} {0 10 30} -1} "*before the record*"

puts "pulse_start and integral"
# Build a trapezoid hit with 10 ns edges and 100 ns at half height
proc trapezoid {start amplitude} {
    set times {0 1e-6}
    set values {0 0}
    foreach offset {0 10e-9 100e-9 110e-9} level {0 1 1 0} {
        lappend times [expr {$start + $offset}]
        lappend values [expr {$level * $amplitude}]
    }
    lappend times [expr {$start + 1e-6}]
    lappend values 0
    return [list $times $values]
}
lassign [trapezoid 2e-6 10e-6] times values
near "hit starts at 2 us" [measure::pulse_start $times $values 0.5] 2.005e-6 1e-6
near "10 uA for 100 ns is 1 pC" [measure::integral $times $values] 1e-12 1e-6
lassign [trapezoid 3e-6 -3e-6] times values
near "negative hit starts at 3 us" [measure::pulse_start $times $values 0.5] 3.005e-6 1e-6
near "3 uA drawn for 100 ns is -0.3 pC" [measure::integral $times $values] -0.3e-12 1e-6
fails "record without a hit" {measure::pulse_start {0 1 2} {0 0 0} 0.5} "*no pulse*"
fails "integral of one point" {measure::integral {0} {1}} "*two or more*"

puts "recovery"
# Build a current that drops at 10 us and returns with a time constant
proc dip {reference depth tau} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= 60e-6 + 1e-15} {set t [expr {$t + 0.05e-6}]} {
        lappend times $t
        if {$t <= 10e-6} {
            lappend values $reference
        } else {
            lappend values [expr {$reference * (1.0 - $depth * exp(-($t - 10e-6) / $tau))}]
        }
    }
    return [list $times $values]
}
lassign [dip 1e-6 0.5 1e-6] times quick
lassign [dip -2e-6 0.5 3e-6] times slow
set expected [expr {3e-6 * log(25)}]
near "slow negative current sets the recovery" \
    [measure::recovery $times [list $quick $slow] {1e-6 -2e-6} 10e-6 0.02] $expected 0.01
near "slow negative current sets the recovery, other order" \
    [measure::recovery $times [list $slow $quick] {-2e-6 1e-6} 10e-6 0.02] $expected 0.01
lassign [dip 1e-6 -0.5 2e-6] times overshoot
near "overshoot recovers alike" [measure::recovery $times [list $overshoot] {1e-6} 10e-6 0.02] [expr {2e-6 * log(25)}] 0.01
lassign [dip 1e-6 0.5 1e3] times stuck
fails "current that never returns" {measure::recovery $times [list $stuck] {1e-6} 10e-6 0.02} "*ends at*"

puts "time_off_while_low"
# Box waveforms on a 0.1 s grid: out of the band from a to b, gate high from c to d
proc box {from to inside outside} {
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        set t [expr {$k * 0.1}]
        lappend values [expr {$t > $from && $t < $to ? $inside : $outside}]
    }
    return $values
}
set grid {}
for {set k 0} {$k <= 100} {incr k} {
    lappend grid [expr {$k * 0.1}]
}
set low [box 0 0 1.8 0]
set first [box 1 4 0.9 1.0]
near "out for 3 s with the gate low" [measure::time_off_while_low $grid [list $first] {1.0} 0.02 $low 0.9 0] 3.0 0.04
near "gate high until 2 s covers the first part" \
    [measure::time_off_while_low $grid [list $first] {1.0} 0.02 [box 0 2 1.8 0] 0.9 0] 2.0 0.06
near "judged only after 3.5 s" [measure::time_off_while_low $grid [list $first] {1.0} 0.02 $low 0.9 3.5] 0.5 0.25
set second [box 6 8 -1.1 -1.0]
near "two windows add up" [measure::time_off_while_low $grid [list $first $second] {1.0 -1.0} 0.02 $low 0.9 0] 5.0 0.04
near "two windows add up, other order" \
    [measure::time_off_while_low $grid [list $second $first] {-1.0 1.0} 0.02 $low 0.9 0] 5.0 0.04
set overlap [box 3 6 1.1 1.0]
near "overlapping windows count once" [measure::time_off_while_low $grid [list $first $overlap] {1.0 1.0} 0.02 $low 0.9 0] 5.0 0.04
near "overlapping windows count once, other order" \
    [measure::time_off_while_low $grid [list $overlap $first] {1.0 1.0} 0.02 $low 0.9 0] 5.0 0.04
near "inside the band counts nothing" \
    [measure::time_off_while_low $grid [list [box 1 4 0.99 1.0]] {1.0} 0.02 $low 0.9 0] 1e-12 1.0
fails "reference of zero" {measure::time_off_while_low $grid [list $first] {0.0} 0.02 $low 0.9 0} "*no tolerance band*"
fails "gate of another length" {measure::time_off_while_low $grid [list $first] {1.0} 0.02 {0 0} 0.9 0} "*record's length*"

puts "first_rise_after"
near "first rise after 1.5" [measure::first_rise_after {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 1.5] 3.5 0.001
report "no rise gives an empty string" [expr {[measure::first_rise_after {0 1 2} {0 0 0} 0.5 0] eq ""}] ""

puts "upset.tcl"
# Write an upset record: nominal currents, a hit at 30 us, one current
# dipping and returning with a time constant, por high from rise to fall
proc run_upset {name depth tau por_rise por_fall {pre_scale 1.0} {charge_pc 1.0}} {
    global root scratch env
    set folder [file join $scratch $name]
    file mkdir $folder
    set times {}
    for {set t 0.0} {$t <= 90e-6 + 1e-15} {set t [expr {$t + 0.1e-6}]} {
        lappend times $t
    }
    lappend times 30.01e-6 30.1e-6 30.11e-6
    set times [lsort -real $times]
    set rows {}
    foreach t $times {
        set hit [expr {$t <= 30e-6 || $t >= 30.11e-6 ? 0.0 :
                       $t <= 30.01e-6 ? ($t - 30e-6) / 10e-9 : $t <= 30.1e-6 ? 1.0 : (30.11e-6 - $t) / 10e-9}]
        set hit [expr {$hit * $charge_pc * 10e-6}]
        set dip [expr {$t <= 30e-6 ? 0.0 : $depth * exp(-($t - 30e-6) / $tau)}]
        set por [expr {($t < 20e-6) || ($t >= $por_rise && $t < $por_fall) ? 1.8 : 0.0}]
        lappend rows [list $t [expr {1.28e-6 * $pre_scale}] [expr {-4.8e-6 * (1.0 - $dip)}] 100e-9 20e-9 $por 1.8 $hit]
    }
    write_table [file join $folder upset_record.txt] {time i(vpixel) i(vpullup) i(vbuf) i(vdac) v(por) v(vdd) hit} $rows
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches upset.tcl] 2>@1} output]
    return [list $code $output]
}
lassign [run_upset covered 0.9 2e-6 30.25e-6 50e-6] code output
near "charge of the hit" [figure $output hit_pc] 1.0 0.01
near "recovery from a 90% dip" [figure $output recover_us] [expr {2 * log(45)}] 0.02
report "por covering the dip leaves nothing unguarded" [expr {$code == 0 && [figure $output unguarded_us] == 0}] $output
near "por rises 0.25 us after the hit" [figure $output por_rise_us] 0.25 0.01
lassign [run_upset early_release 0.9 2e-6 30.2e-6 33e-6 1.0 0.3] code output
near "charge of a 0.3 pC hit" [figure $output hit_pc] 0.3 0.01
near "por falling at 33 us leaves the rest of the dip unguarded" \
    [figure $output unguarded_us] [expr {2 * log(45) - 3}] 0.03
lassign [run_upset no_por 0.9 2e-6 95e-6 95e-6] code output
near "no por at all leaves the dip after 0.5 us unguarded" \
    [figure $output unguarded_us] [expr {2 * log(45) - 0.5}] 0.03
report "no por rise prints no por figure" [expr {[figure $output por_rise_us] eq "nan" && [string match "*did not rise*" $output]}] $output
lassign [run_upset stuck 0.9 1e3 30.2e-6 50e-6] code output
report "bias that never recovers reads as the whole record" \
    [expr {$code == 0 && abs([figure $output recover_us] - 60) < 0.01 && [string match "*never recovered*" $output]}] $output
lassign [run_upset por_high 0.9 2e-6 10e-6 50e-6] code output
report "por high at the hit fails" [expr {$code != 0 && [string match "*still high*" $output]}] $output
lassign [run_upset off_nominal 0.9 2e-6 30.2e-6 50e-6 2.5] code output
report "bias off its operating point before the hit fails" [expr {$code != 0 && [string match "*factor of 2*" $output]}] $output
set folder [file join $scratch upset_missing]
file mkdir $folder
set env(SIGNOFF_DIR) $folder
report "missing upset record fails" [expr {[catch {exec tclsh [file join $root benches upset.tcl] 2>@1} output] == 1
    && [string match "*no data file*" $output]}] $output
set handle [open [file join $folder upset_record.txt] w]
puts $handle " time i(vpixel) i(vpullup) i(vbuf) i(vdac) v(por) v(vdd)\n 0 1 1 1 1 0 1.8\n 1e-6 1 1 1 1 0 1.8"
close $handle
report "record without the hit column fails" [expr {[catch {exec tclsh [file join $root benches upset.tcl] 2>@1} output] == 1
    && [string match "*no hit*" $output]}] $output

file delete -force $scratch
finish
