# Bench readout tests

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gaspix_test_readout_[pid]]
file mkdir $scratch
source [file join $root tests report.tcl]

# Copy the bench includes, with the project root filled in as signoff does
foreach path [concat [glob [file join $root benches *.sp]] [file join $root tests cases lines_fixture.sp]] {
    set handle [open $path r]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set handle [open [file join $scratch [file tail $path]] w]
    puts -nonewline $handle $text
    close $handle
}
if {![file exists [file join $root build rtl centroid.vvp]]} {
    report setup 0 "build/rtl/centroid.vvp is missing, run make first"
    finish
}

# Run one deck and collect its figures
proc run_deck {name parameters} {
    global scratch
    set all {}
    foreach prefix {row_at col_at} {
        for {set line 0} {$line < 8} {incr line} {
            dict set all $prefix$line 0
        }
    }
    foreach item $parameters {
        lassign [split $item =] key value
        dict set all $key $value
    }
    set deck [file join $scratch case.sp]
    set handle [open $deck w]
    puts $handle "readout case: $name"
    dict for {key value} $all {
        puts $handle ".param $key = $value"
    }
    puts $handle ".include lines_fixture.sp"
    close $handle

    # Fail a run that hangs or that runs without the logic
    # ngspice lowercases the d_cosim path, so under a project path with
    # capitals Icarus finds no file, the logic has no ports and the run may hang.
    catch {exec timeout 60 ngspice -b $deck 2>@1} output
    if {[regexp -line {^.*(Unable to open input file|mismatched XSPICE/co-simulator|Killed|Terminated).*$} $output line]} {
        report "$name: logic" 0 [string trim $line]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $figures $output]
}

# Compare every expected figure
set handle [open [file join $root tests cases readout_cases.txt] r]
set cases [split [read $handle] \n]
close $handle
foreach line $cases {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign [lmap field [split $line |] {string trim $field}] name parameters expectations
    puts "case $name"
    lassign [run_deck $name $parameters] figures output
    foreach expectation $expectations {
        lassign [split $expectation =] key wanted
        lassign [split $wanted /] value percent
        if {$percent eq ""} {
            set percent 0
        }
        if {![dict exists $figures $key]} {
            report "$name: $key" 0 "no figure printed"
            continue
        }
        set got [dict get $figures $key]
        set ok [expr {[string is double -strict $got] && abs($got - $value) <= abs($value) * $percent / 100.0 + 1e-9}]
        report "$name: $key" $ok "got $got, expected $value"
    }
}

# A deck whose hit lines are not saved must print no figures
puts "case missing lines"
lassign [run_deck "missing lines" {spot=5}] figures output
set handle [open [file join $scratch lines_fixture.sp] r]
set fixture [read $handle]
close $handle
set handle [open [file join $scratch lines_fixture.sp] w]
puts $handle [string map {"tran 10n 7u" "save pix_rst\ntran 10n 7u"} $fixture]
close $handle
lassign [run_deck "missing lines" {spot=5}] figures output
foreach key {code_error background_lines latency_us} {
    set value [expr {[dict exists $figures $key] ? [dict get $figures $key] : ""}]
    report "missing lines: no $key" [expr {![string is double -strict $value]}] "printed $key = $value"
}

file delete -force $scratch
finish
