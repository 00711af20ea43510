# Latency against photocurrent on the model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools record.tcl]

namespace eval latency_sweep {
    variable temperatures {0 27 70}
    variable per_decade 10
    variable step_first -10
    variable step_last 10
    variable timeout_us 200.0
    variable reset_us 5.0
    variable capture_us 13.5
    variable limit_us 15.0

    # spot 5: rows 2 to 4 and columns 3 to 5
    variable codes {6 8}
}

# Read one temperature's frames into a list of {current latency_us exact},
# ordered by current, with an empty latency where no line rose
proc latency_sweep::read_points {path temperature count} {
    variable codes
    set text [record::read_file $path latency_sweep]
    set points {}
    foreach line [split $text \n] {
        if {![string match "latency*" $line]} {
            continue
        }
        if {![regexp {^latency temperature (-?[0-9.]+) current ([0-9.]+e[-+][0-9]+) latency_us ([0-9.]+|none) row_code ([0-9]+) col_code ([0-9]+) valid ([01])$} \
                $line -> line_temperature current latency row_code col_code valid]} {
            error "latency_sweep: unparsed line in $path: $line"
        }
        if {$line_temperature != $temperature} {
            error "latency_sweep: $path holds $line_temperature C, expected $temperature C"
        }
        if {$latency eq "none"} {
            set latency ""
        }
        set exact [expr {$valid && [list $row_code $col_code] eq $codes}]
        lappend points [list $current $latency $exact]
    }
    set currents [lmap point $points {format %.4e [lindex $point 0]}]
    if {[llength [lsort -unique $currents]] != [llength $currents]} {
        error "latency_sweep: $path holds a photocurrent twice"
    }
    if {[llength $points] != $count} {
        error "latency_sweep: $path holds [llength $points] frames, expected $count"
    }
    return [lsort -real -index 0 $points]
}

# Return the latency of the frame at a photocurrent of the sweep
proc latency_sweep::latency_at {points current} {
    foreach point $points {
        lassign $point point_current latency
        if {abs($point_current - $current) <= 1e-6 * $current} {
            if {$latency eq ""} {
                error "latency_sweep: no line rose at [format %.4g $current] A"
            }
            return $latency
        }
    }
    error "latency_sweep: no frame at [format %.4g $current] A"
}

# Return the least photocurrent from which every brighter frame passes a test
proc latency_sweep::least_passing {points test} {
    set least ""
    foreach point [lreverse $points] {
        if {![{*}$test $point]} {
            break
        }
        set least [lindex $point 0]
    }
    if {$least eq ""} {
        error "latency_sweep: the brightest frame fails"
    }
    if {$least == [lindex $points 0 0]} {
        error "latency_sweep: the dimmest frame passes, so the sweep does not reach the edge"
    }
    return $least
}

# Checks for least_passing: latency within a limit, exact codes at the capture
proc latency_sweep::within {limit point} {
    set latency [lindex $point 1]
    return [expr {$latency ne "" && $latency <= $limit}]
}

proc latency_sweep::exact {point} {
    return [lindex $point 2]
}

# Return the summary with the greatest value of a key
proc latency_sweep::worst {summaries key} {
    set found [lindex $summaries 0]
    foreach summary $summaries {
        if {[dict get $summary $key] > [dict get $found $key]} {
            set found $summary
        }
    }
    return $found
}

proc latency_sweep::main {run} {
    global root
    variable temperatures
    variable per_decade
    variable step_first
    variable step_last
    variable timeout_us
    variable reset_us
    variable capture_us
    variable limit_us
    variable codes
    set count [expr {$step_last - $step_first + 1}]
    set folder [file join $root build latency_sweep]
    file delete -force $folder
    file mkdir $folder

    # Run every temperature at once
    set runs {}
    foreach temperature $temperatures {
        lappend runs ${temperature}C [list LATENCY 1 TEMPERATURE $temperature PER_DECADE $per_decade \
            STEP_FIRST $step_first STEP_LAST $step_last RESET_NS [expr {$reset_us * 1000.0}] \
            CAPTURE_NS [expr {$capture_us * 1000.0}] TIMEOUT_NS [expr {$timeout_us * 1000.0}]]
    }
    record::model_runs $root $folder latency_sweep $runs

    # Reduce each temperature
    set summaries {}
    set data [open [file join $folder latency_sweep.dat] w]
    foreach temperature $temperatures {
        set points [read_points [file join $folder ${temperature}C.log] $temperature $count]
        set summary [dict create temperature $temperature points $points \
            at_10na [latency_at $points 10e-9] \
            within_limit [least_passing $points [list latency_sweep::within $limit_us]] \
            exact_from [least_passing $points latency_sweep::exact]]
        lappend summaries $summary
        puts $data "# $temperature C: current_na latency_us"
        foreach point $points {
            lassign $point current latency
            puts $data "[format %.4g [expr {$current * 1e9}]] [expr {$latency eq "" ? "?" : $latency}]"
        }
        puts $data "\n"
        puts [format "latency_sweep: %s C, %.3f us at 10 nA, within %.0f us from %.3g nA, exact at the capture from %.3g nA" \
            $temperature [dict get $summary at_10na] $limit_us [expr {[dict get $summary within_limit] * 1e9}] \
            [expr {[dict get $summary exact_from] * 1e9}]]
    }
    close $data
    set slowest [worst $summaries at_10na]
    puts [format "latency_sweep: slowest at 10 nA is %s C with %.3f us" [dict get $slowest temperature] [dict get $slowest at_10na]]

    # Plot latency against photocurrent
    set plot [file join $root doc latency_sweep.png]
    set lines [list \
        "set title 'Latency against photocurrent, model, spot 5, trim code 14, 100 pA background'" \
        "set xlabel 'photocurrent of each lit pixel (nA)'" \
        "set ylabel 'reset release to the last spot line (us)'" \
        "set logscale xy" \
        "set xrange \[1:100\]" \
        "set yrange \[0.5:200\]" \
        "set datafile missing '?'" \
        "set grid xtics ytics mxtics mytics" \
        "set key top right" \
        "set arrow from 1,$limit_us to 100,$limit_us nohead dt 2 lc rgb 'red'" \
        "set label 'specification limit, [format %.0f $limit_us] us' at 30,[expr {$limit_us * 1.25}] tc rgb 'red'" \
        "set arrow from 1,$capture_us to 100,$capture_us nohead dt 4 lw 1.5 lc rgb 'dark-green'" \
        "set label 'frame capture, $capture_us us' at 30,[expr {$capture_us * 0.8}] tc rgb 'dark-green'"]
    set curves {}
    set index 0
    foreach temperature $temperatures {
        lappend curves "'[file join $folder latency_sweep.dat]' index $index using 1:2 with linespoints pt 7 ps 0.7 lw 2 title '$temperature C'"
        incr index
    }
    lappend lines "plot [join $curves {, }]"
    record::plot [file join $folder latency_sweep.gp] $plot $lines
    puts "latency_sweep: wrote $plot"

    # Write the record
    set rows {{{Temperature (C)} {Latency at 10 nA (us)} {Within 15 us from (nA)} {Exact frame at the capture from (nA)}}}
    foreach summary $summaries {
        lappend rows [list [dict get $summary temperature] [format %.2f [dict get $summary at_10na]] \
            [format %.3g [expr {[dict get $summary within_limit] * 1e9}]] \
            [format %.3g [expr {[dict get $summary exact_from] * 1e9}]]]
    }
    set points_rows [list [concat {{Photocurrent (nA)}} [lmap temperature $temperatures {format "%s C (us)" $temperature}]]]
    for {set index 0} {$index < $count} {incr index} {
        set row [list [format %.3g [expr {[lindex [dict get [lindex $summaries 0] points] $index 0] * 1e9}]]]
        foreach summary $summaries {
            set latency [lindex [dict get $summary points] $index 1]
            lappend row [expr {$latency eq "" ? "no line" : [format %.2f $latency]}]
        }
        lappend points_rows $row
    }
    # Write the page aside and move it into place whole, so a failure leaves the old one
    file mkdir [file join $root build]
    set page [open [file join $root build latency_sweep.rst] w]
    puts $page "Latency against photocurrent"
    puts $page "============================"
    puts $page ""
    puts $page "This page is generated by ``tools/latency_sweep.tcl`` from ``make latency-sweep`` at $run. Edit the generator, not this page."
    puts $page ""
    puts $page "The figures come from the real-number model with its default parameters, which are the model bench's fit at the typical corner, not from transistors. Only the photodiode law and the replica follow the temperature, while the comparator and line timing stay at their fit at 27 C. Each frame lights spot 5 (rows 2 to 4, columns 3 to 5) over a 100 pA background at trim code 14, holds the anodes in reset for [format %.0f $reset_us] us and releases them. Latency runs from reset release to the last of the spot's row and column lines, as the frame bench measures it, and the codes are read after the frame bench's capture at $capture_us us. A frame whose lines have not risen [format %.0f $timeout_us] us after release reads \"no line\". The lit pixels' photocurrent steps over $per_decade points a decade."
    puts $page ""
    puts $page ".. image:: latency_sweep.png"
    puts $page ""
    puts $page [record::list_table "Summary" $rows]
    puts $page [format "The slowest frame at 10 nA is at %s C, %.2f us after release. A frame is exact when valid is high with codes %s and %s. The edges are sweep points, so each is known to within one step of the sweep (a factor of %.2f)." \
        [dict get $slowest temperature] [dict get $slowest at_10na] {*}$codes [expr {10 ** (1.0 / $per_decade)}]]
    puts $page ""
    puts $page [record::list_table "Latency of every frame" $points_rows]
    close $page
    file rename -force [file join $root build latency_sweep.rst] [file join $root doc latency_sweep.rst]
    puts "latency_sweep: wrote [file join $root doc latency_sweep.rst]"
}

record::generate [info script] "tclsh tools/latency_sweep.tcl RUN_NAME" latency_sweep::main
