# Trip photocurrent against temperature and supply

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools record.tcl]
source [file join $root tools seed_summary.tcl]

namespace eval trip_sweep {
    variable temperatures {0 10 20 30 40 50 60 70}
    variable supplies {1.62 1.98}
    variable limits {0.6 1.6}
}

# Read one trip run's folder: temperature, supply, code, iref_test and trip point
proc trip_sweep::read_run {folder} {
    set header [record::read_file [file join $folder header.spice] trip_sweep]
    set log [record::read_file [file join $folder command.log] trip_sweep]
    if {![regexp -line {^\.temp (\S+)$} $header -> temperature] || ![string is double -strict $temperature]} {
        error "trip_sweep: no temperature in the header of $folder"
    }
    if {![regexp -line {^\.param vdd=(\S+)$} $header -> supply] || ![string is double -strict $supply]} {
        error "trip_sweep: no supply in the header of $folder"
    }
    if {[catch {seeds::read_log $log} figures]} {
        error "trip_sweep: $folder: $figures"
    }
    lassign $figures code trip
    if {![regexp -line {^trip: code (\d+) gives (\S+) nA on iref_test$} $log -> searched iref]
            || ![string is double -strict $iref] || $searched != $code} {
        error "trip_sweep: no trim search result in the log of $folder"
    }
    return [dict create temperature $temperature supply $supply code $code iref $iref trip $trip]
}

# Check that the runs cover the grid once each with one trim code, and return
# them ordered by supply, then temperature
proc trip_sweep::collect {runs temperatures supplies} {
    set found [dict create]
    foreach run $runs {
        set key [format "%g %g" [dict get $run supply] [dict get $run temperature]]
        if {[dict exists $found $key]} {
            error "trip_sweep: two runs at [dict get $run temperature] C and [dict get $run supply] V"
        }
        dict set found $key $run
    }
    set ordered {}
    foreach supply $supplies {
        foreach temperature $temperatures {
            set key [format "%g %g" $supply $temperature]
            if {![dict exists $found $key]} {
                error "trip_sweep: no run at $temperature C and $supply V"
            }
            lappend ordered [dict get $found $key]
            dict unset found $key
        }
    }
    if {[dict size $found] > 0} {
        error "trip_sweep: runs outside the sweep: [dict keys $found]"
    }
    set codes [lsort -unique [lmap run $ordered {dict get $run code}]]
    if {[llength $codes] != 1} {
        error "trip_sweep: the runs trimmed to codes [join $codes {, }], not one code"
    }
    return $ordered
}

# Return the runs with the least and the greatest trip point
proc trip_sweep::extremes {runs} {
    if {[llength $runs] == 0} {
        error "trip_sweep: no runs"
    }
    set least [lindex $runs 0]
    set greatest $least
    foreach run $runs {
        if {[dict get $run trip] < [dict get $least trip]} {
            set least $run
        }
        if {[dict get $run trip] > [dict get $greatest trip]} {
            set greatest $run
        }
    }
    return [list $least $greatest]
}

# List every run outside the trip limits
proc trip_sweep::misses {runs limits} {
    lassign $limits low high
    set found {}
    foreach run $runs {
        set trip [dict get $run trip]
        if {$trip < $low || $trip > $high} {
            lappend found [format "%.4g nA at %g C and %g V" $trip [dict get $run temperature] [dict get $run supply]]
        }
    }
    return $found
}

proc trip_sweep::main {run} {
    global root
    variable temperatures
    variable supplies
    variable limits
    set folder [file join $root build trip_sweep]
    file delete -force $folder
    file mkdir $folder

    # Run the grid at tt, two trip benches at a time
    set command [list signoff sim signoff/gaspix.toml trip --corner tt --schematic \
        --at temp=[join $temperatures ,] --at vdd=[join $supplies ,] -j 2 --out [file join $folder signoff]]
    puts "trip_sweep: [join $command]"
    set log [open [file join $folder signoff.log] w]
    set pipe [open "|[list {*}$command 2>@1]" r]
    while {[gets $pipe line] >= 0} {
        puts $line
        puts $log $line
    }
    set status [catch {close $pipe} message]
    close $log
    if {$status} {
        puts stderr "trip_sweep: signoff sim ended with an error, reading what its runs left: $message"
    }

    # Read every run
    set runs {}
    foreach run_folder [lsort [glob -nocomplain -types d -directory [file join $folder signoff spec trip] *]] {
        lappend runs [read_run $run_folder]
    }
    set runs [collect $runs $temperatures $supplies]
    set code [dict get [lindex $runs 0] code]
    set iref [dict get [lindex $runs 0] iref]
    lassign [extremes $runs] least greatest
    set missed [misses $runs $limits]
    puts [format "trip_sweep: code %d, trip %.4g nA at %g C and %g V to %.4g nA at %g C and %g V, %d outside the limits" \
        $code [dict get $least trip] [dict get $least temperature] [dict get $least supply] \
        [dict get $greatest trip] [dict get $greatest temperature] [dict get $greatest supply] [llength $missed]]

    # Write the plot data, one block a supply
    set data [open [file join $folder trip_sweep.dat] w]
    foreach supply $supplies {
        puts $data "# $supply V: temperature trip_na"
        foreach entry $runs {
            if {[dict get $entry supply] == $supply} {
                puts $data "[dict get $entry temperature] [dict get $entry trip]"
            }
        }
        puts $data "\n"
    }
    close $data

    # Plot trip current against temperature
    lassign $limits low high
    set plot [file join $root doc trip_sweep.png]
    record::plot [file join $folder trip_sweep.gp] $plot [list \
        "set title 'Trip photocurrent, schematic, tt, trim code $code found at 27 C and 1.8 V'" \
        "set xlabel 'temperature (C)'" \
        "set ylabel 'trip photocurrent (nA)'" \
        "set xrange \[-2:72\]" \
        "set yrange \[0.5:1.7\]" \
        "set grid" \
        "set key at graph 0.97, graph 0.3" \
        "set arrow from -2,$low to 72,$low nohead dt 2 lc rgb 'red'" \
        "set arrow from -2,$high to 72,$high nohead dt 2 lc rgb 'red'" \
        "set label 'specification limits' at 2,[expr {$high - 0.04}] tc rgb 'red'" \
        "plot '[file join $folder trip_sweep.dat]' index 0 using 1:2 with linespoints pt 7 lw 2 title '[lindex $supplies 0] V', \\" \
        "     '' index 1 using 1:2 with linespoints pt 5 lw 2 title '[lindex $supplies 1] V'"]
    puts "trip_sweep: wrote $plot"

    # Write the record
    set rows [list [list {Temperature (C)} "Trip at [lindex $supplies 0] V (nA)" "Trip at [lindex $supplies 1] V (nA)"]]
    set count [llength $temperatures]
    for {set index 0} {$index < $count} {incr index} {
        lappend rows [list [lindex $temperatures $index] \
            [format %.4g [dict get [lindex $runs $index] trip]] \
            [format %.4g [dict get [lindex $runs [expr {$index + $count}]] trip]]]
    }
    # Write the page aside and move it into place whole, so a failure leaves the old one
    file mkdir [file join $root build]
    set page [open [file join $root build trip_sweep.rst] w]
    puts $page "Trip photocurrent against temperature"
    puts $page "====================================="
    puts $page ""
    puts $page "This page is generated by ``tools/trip_sweep.tcl`` from ``make trip-sweep`` at $run. Edit the generator, not this page."
    puts $page ""
    puts $page "A part is trimmed once in production, at 27 C and 1.8 V, and then keeps its code. Each point below is one run of the trip bench at the typical process: the trim search on the bias generator and the trim DAC at 27 C and 1.8 V, then the light stepped on one pixel in its fixture at the stated temperature and supply with the code found. Every run found the same code, [format {%d, which gives %.4g nA on iref_test} $code $iref], so the curves show what a part trimmed at the typical process sees over its operating range. The figures come from the schematics of every block, the pixel included (``signoff sim`` with ``--schematic``). The specification asks for $low to $high nA."
    puts $page ""
    puts $page ".. image:: trip_sweep.png"
    puts $page ""
    puts $page [record::list_table "Trip photocurrent at trim code $code" $rows]
    puts $page [format "The trip point runs from %.4g nA (%g C, %g V) to %.4g nA (%g C, %g V)." \
        [dict get $least trip] [dict get $least temperature] [dict get $least supply] \
        [dict get $greatest trip] [dict get $greatest temperature] [dict get $greatest supply]]
    if {[llength $missed] == 0} {
        puts $page "Every point lies inside the specification's limits."
    } else {
        puts $page "These points lie outside the specification's limits: [join $missed {, }]."
    }
    close $page
    file rename -force [file join $root build trip_sweep.rst] [file join $root doc trip_sweep.rst]
    puts "trip_sweep: wrote [file join $root doc trip_sweep.rst]"
}

record::generate [info script] "tclsh tools/trip_sweep.tcl RUN_NAME" trip_sweep::main
