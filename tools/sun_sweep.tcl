# Sun-angle sweep record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools record.tcl]

# Read the sweep lines of one run into a list of {angle code valid no_sun}
proc read_sweep {path axis} {
    if {![file readable $path]} {
        error "sun_sweep: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set points {}
    foreach line $lines {
        if {![string match "sweep *" $line]} {
            continue
        }
        if {![regexp {^sweep axis ([xy]) angle (-?[0-9.]+) row_code ([0-9]+) col_code ([0-9]+) valid ([01]) no_sun ([01])$} \
                $line -> line_axis angle row_code col_code valid no_sun]} {
            error "sun_sweep: unparsed line in $path: $line"
        }
        if {$line_axis ne $axis} {
            error "sun_sweep: $path holds axis $line_axis, expected $axis"
        }
        set code [expr {$axis eq "x" ? $col_code : $row_code}]
        lappend points [list $angle $code $valid $no_sun]
    }
    if {[llength $points] < 2} {
        error "sun_sweep: $path holds [llength $points] sweep lines"
    }
    return [lsort -real -index 0 $points]
}

# Return the angles at which a valid code changes, each halfway between samples
proc transitions {points} {
    set found {}
    set previous {}
    foreach point $points {
        lassign $point angle code valid
        if {$previous ne "" && $valid && [lindex $previous 2] && $code != [lindex $previous 1]} {
            lappend found [list [expr {([lindex $previous 0] + $angle) / 2.0}] [lindex $previous 1] $code]
        }
        set previous $point
    }
    return $found
}

# Return the field of view: first and last angle with valid high
proc field_of_view {points} {
    set first {}
    set last {}
    foreach point $points {
        lassign $point angle code valid
        if {$valid} {
            if {$first eq ""} {
                set first $angle
            }
            set last $angle
        }
    }
    if {$first eq ""} {
        error "sun_sweep: no valid code in the sweep"
    }
    return [list $first $last]
}

# Return the median spacing of the transitions
proc angular_step {found} {
    if {[llength $found] < 2} {
        error "sun_sweep: fewer than two code transitions"
    }
    set spacings {}
    for {set index 1} {$index < [llength $found]} {incr index} {
        lappend spacings [expr {[lindex $found $index 0] - [lindex $found [expr {$index - 1}] 0]}]
    }
    set spacings [lsort -real $spacings]
    set count [llength $spacings]
    if {$count % 2} {
        return [lindex $spacings [expr {$count / 2}]]
    }
    return [expr {([lindex $spacings [expr {$count / 2 - 1}]] + [lindex $spacings [expr {$count / 2}]]) / 2.0}]
}

# Return the angle at the centre of a code's half-pixel position
proc code_angle {code pitch focal} {
    set offset [expr {($code / 2.0 + 0.5) * $pitch - 4 * $pitch}]
    return [expr {atan($offset / $focal) * 180.0 / acos(-1)}]
}

proc main {argv} {
    global root
    set pitch 20.0
    set focal 200.0
    set spot 50.0
    set first -30.0
    set last 30.0
    set step 0.5
    set run [lindex $argv 0]
    if {$run eq ""} {
        error "usage: tclsh tools/sun_sweep.tcl RUN_NAME"
    }
    set folder [file join $root build sun]
    file mkdir $folder

    # Run both axes at once
    set runs {}
    foreach axis {x y} number {0 1} {
        lappend runs $axis [list AXIS $number PITCH_UM $pitch FOCAL_UM $focal SPOT_UM $spot \
            ANGLE_FIRST $first ANGLE_LAST $last ANGLE_STEP $step]
    }
    record::model_runs $root $folder sun_sweep $runs

    # Reduce each axis
    set data [open [file join $folder sun_sweep.dat] w]
    set summary {}
    foreach axis {x y} {
        set points [read_sweep [file join $folder $axis.log] $axis]
        set found [transitions $points]
        lassign [field_of_view $points] view_first view_last
        set step_deg [angular_step $found]
        lappend summary $axis $points $found $view_first $view_last $step_deg
        puts $data "# axis $axis: angle code valid"
        foreach point $points {
            puts $data [join [lrange $point 0 2] " "]
        }
        puts $data "\n"
        puts [format "sun_sweep: axis %s, valid from %.1f to %.1f deg, %d transitions, median step %.2f deg" \
            $axis $view_first $view_last [llength $found] $step_deg]
    }
    puts $data "# ideal: angle at the centre of each code"
    for {set code 0} {$code <= 14} {incr code} {
        puts $data "[format %.3f [code_angle $code $pitch $focal]] $code"
    }
    close $data

    # Plot code against angle
    set plot [file join $root doc sun_sweep.png]
    set script [open [file join $folder sun_sweep.gp] w]
    puts $script "set terminal pngcairo size 720,480 font ',10'"
    puts $script "set termoption noenhanced"
    puts $script "set output '$plot'"
    puts $script "set title 'Code against sun angle, model, 27 C, trim 14, 20 um pitch, 200 um focal length'"
    puts $script "set xlabel 'sun angle (deg)'"
    puts $script "set ylabel 'code (half pixels)'"
    puts $script "set ytics 0,1,14"
    puts $script "set grid"
    puts $script "set key top left"
    puts $script "plot '[file join $folder sun_sweep.dat]' index 0 using 1:(\$3 > 0 ? \$2 : 1/0) with steps lw 2 title 'col_code, x axis', \\"
    puts $script "     '' index 1 using 1:(\$3 > 0 ? \$2 : 1/0) with steps lw 1 dt 2 title 'row_code, y axis', \\"
    puts $script "     '' index 2 using 1:2 with points pt 7 ps 0.6 title 'code centre, ideal'"
    close $script
    exec gnuplot [file join $folder sun_sweep.gp]
    puts "sun_sweep: wrote $plot"

    # Write the record
    # Write the page aside and move it into place whole, so a failure leaves the old one
    set record [open [file join $folder sun_sweep.rst] w]
    puts $record "Code against sun angle"
    puts $record "======================"
    puts $record ""
    puts $record "This page is generated by ``tools/sun_sweep.tcl`` from ``make sun-sweep`` at $run. Edit the generator, not this page."
    puts $record ""
    puts $record "The figures come from the real-number model with its default parameters, not from transistors. Those defaults are the model bench's fit at the typical corner (tt, 27 C, 1.8 V). The model runs one integration frame for each sun angle with the frame bench's timing (capture 13.5 us after reset release), at 27 C and trim code 14. The optics are a square aperture at a focal length of [format %.0f $focal] um over the array's centre, which throws a uniform [format %.0f $spot] um square spot onto the [format %.0f $pitch] um pixels. A fully covered pixel carries 10 nA and a partly covered one its share, over a 100 pA background. The other axis stays at 0 degrees, which centres the spot between rows 3 and 4 (or columns 3 and 4), so that its code reads 7. The angle runs from [format %.1f $first] to [format %.1f $last] degrees in [format %.1f $step] degree steps."
    puts $record ""
    puts $record ".. image:: sun_sweep.png"
    puts $record ""
    set rows {{Axis {Valid from (deg)} {Valid to (deg)} {Code changes} {Median angular step (deg)}}}
    foreach {axis points found view_first view_last step_deg} $summary {
        lappend rows [list $axis [format %.1f $view_first] [format %.1f $view_last] [llength $found] [format %.2f $step_deg]]
    }
    puts $record [record::list_table "Field of view and angular step" $rows]
    puts $record "Each change below is placed halfway between the two samples on either side of it, so it is known to within a quarter of a degree. The ideal angle is that of the new code's half-pixel position, atan((code / 2 + 0.5 - 4) x pitch / focal length)."
    puts $record ""
    foreach {axis points found view_first view_last step_deg} $summary {
        set rows {{{From code} {To code} {At (deg)} {Ideal angle of the new code (deg)}}}
        foreach change $found {
            lassign $change angle from to
            lappend rows [list $from $to [format %.2f $angle] [format %.2f [code_angle $to $pitch $focal]]]
        }
        puts $record [record::list_table "Code changes along the $axis axis" $rows]
    }
    close $record
    file rename -force [file join $folder sun_sweep.rst] [file join $root doc sun_sweep.rst]
    puts "sun_sweep: wrote [file join $root doc sun_sweep.rst]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
