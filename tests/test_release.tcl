# Release bench script tests
#
# The records in tests/cases/release_*.txt are written by
# tests/cases/release_cases.tcl, which describes their timing.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches release.tcl]
source [file join $root tests report.tcl]

# Run the script on a case record, or on none, and return its exit code and output
proc run_script {case} {
    global root env
    set folder [file join [scratch_folder] $case]
    file mkdir $folder
    if {$case ne "missing"} {
        file copy -force [file join $root tests cases release_$case.txt] [file join $folder release_record.txt]
    }
    set saved [array get env]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $root benches release.tcl] 2>@1} output]
    array unset env SIGNOFF_DIR
    array set env $saved
    return [list $code $output]
}

# Return the printed figures as a dict
proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Expect every named figure at its value
proc expect_figures {case output expected} {
    set figures [printed $output]
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            report "$case prints $name" 0 $output
        } else {
            near "$case $name" [dict get $figures $name] $value 1e-6
        }
    }
}

puts "crossing_after"
set times {0 1 2 3 4 5}
set wave {1.8 1.8 0 0 1.8 0}
near "first fall" [release::crossing_after $times $wave 0.9 0 fall] 1.5 1e-9
near "fall after a start" [release::crossing_after $times $wave 0.9 2 fall] 4.5 1e-9
near "first rise" [release::crossing_after $times $wave 0.9 0 rise] 3.5 1e-9
report "no fall after the last" [expr {[release::crossing_after $times $wave 0.9 4.6 fall] eq ""}] \
    [release::crossing_after $times $wave 0.9 4.6 fall]
report "no rise after the last" [expr {[release::crossing_after $times $wave 0.9 3.6 rise] eq ""}] \
    [release::crossing_after $times $wave 0.9 3.6 rise]

puts "crossing_before"
near "last rise before the end" [release::crossing_before $times $wave 0.9 5 rise] 3.5 1e-9
near "last fall before a rise" [release::crossing_before $times $wave 0.9 4 fall] 1.5 1e-9
near "last fall before the end" [release::crossing_before $times $wave 0.9 5 fall] 4.5 1e-9
report "no rise before the first" [expr {[release::crossing_before $times $wave 0.9 3.5 rise] eq ""}] \
    [release::crossing_before $times $wave 0.9 3.5 rise]

puts "index_before"
report "point at the time" [expr {[release::index_before $times 3] == 3}] [release::index_before $times 3]
report "point before the time" [expr {[release::index_before $times 3.5] == 3}] [release::index_before $times 3.5]
report "last point" [expr {[release::index_before $times 5] == 5}] [release::index_before $times 5]
fails "time after the record" {release::index_before $times 5.5} "*outside the record*"
near "value between points" [release::value_from $times $wave 3 3.25] 0.45 1e-9

puts "pulses"
set pulses [release::pulses {0 1 2 3 4 5 6 7 8} {1.8 0 0 1.8 1.8 0 0 1.8 1.8} 0.9]
report "pulse high at the start and at the end left out" [expr {[llength $pulses] == 1}] $pulses
near "pulse rises at 2.5" [lindex $pulses 0 0] 2.5 1e-9
near "pulse falls at 4.5" [lindex $pulses 0 1] 4.5 1e-9

puts "figures"
lassign [measure::read_table [file join $root tests cases release_clean.txt]] names table
set figures [release::figures $names $table]
report "clean record judges seven captures" [expr {[dict get $figures captures_read] == 7}] $figures
set short [lsearch -all -inline -not -exact $names v(ready)]
fails "record without ready" {release::figures $short [dict remove $table v(ready)]} "*holds no v(ready)*"
set low [dict replace $table v(vdd) [lmap value [dict get $table v(vdd)] {expr {$value / 2.0}}]]
fails "supply that ends low" {release::figures $names $low} "*supply ends at 0.9 V*"

puts "bench script"
lassign [run_script clean] code output
report "clean record prints" [expr {$code == 0}] $output
expect_figures clean $output {wrong_valid 0 no_sun 0 not_exact 0 held_flags 0 por_wait_us 1 test_wait_us 1
    first_exact_after_por_us 1.1 first_exact_after_test_us 1.1 captures_read 7 por_fall_us 1 test_fall_us 5}

# no_sun before the first release while the logic was live, and no_sun and a dark
# capture after each release before the exact ones
lassign [run_script known] code output
report "known record prints" [expr {$code == 0}] $output
expect_figures known $output {wrong_valid 0 no_sun 2 not_exact 3 held_flags 1 por_wait_us 1 test_wait_us 1
    first_exact_after_por_us 2.1 first_exact_after_test_us 1.6 captures_read 7}

lassign [run_script wrong_code] code output
report "wrong code record prints" [expr {$code == 0}] $output
expect_figures wrong_code $output {wrong_valid 1 no_sun 0 not_exact 1 held_flags 0
    first_exact_after_test_us 1.1 captures_read 7}

# ready rises at por's fall: the captures read while the threshold settles count
lassign [run_script early] code output
report "early record prints" [expr {$code == 0}] $output
expect_figures early $output {wrong_valid 1 no_sun 1 not_exact 2 held_flags 0 test_wait_us 1
    first_exact_after_por_us 1.1 first_exact_after_test_us 1.1 captures_read 9 por_fall_us 1
    test_after_por_us 3 end_after_test_us 2.5}
set wait [dict get [printed $output] por_wait_us]
report "early record waits 0 us" [expr {abs($wait) < 1e-6}] $wait

# ready rises while por is still high
lassign [run_script before_por] code output
report "before_por record prints" [expr {$code == 0}] $output
expect_figures before_por $output {wrong_valid 1 no_sun 2 not_exact 3 held_flags 0 por_wait_us -0.45
    first_exact_after_por_us 1.1 captures_read 10}

foreach {case pattern} {
    test_first "*trim_test rises at 1.5 us, before ready's first rise*"
    ready_inside_test "*ready has not risen again*"
    no_ready "*ready never rises*"
    no_second_ready "*ready has not risen again*"
    ready_glitch "*ready falls at 3 us, before trim_test rises*"
    ready_stays "*ready stays high after trim_test rises*"
    missing "*no data file*"
    garbled "*non-numeric field*"
} {
    lassign [run_script $case] code output
    report "$case fails with no figure" \
        [expr {$code != 0 && [dict size [printed $output]] == 0 && [string match $pattern $output]}] $output
}

finish
