# Trip fixture against the whole array

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools record.tcl]
source [file join $root tools seed_summary.tcl]

namespace eval trip_check {
    variable corners {tt ss_cold ff_hot}
    variable supplies {1.62 1.98}
    variable temperatures {0 70}
    variable limit_pct 0.5
    # bench name and configuration of each side
    variable sides {
        fixture {trip signoff/gaspix.toml}
        array {trip_array benches/trip_array.toml}
    }
}

# List the points: the 12 of the trip row, then each corner's trim point
proc trip_check::points {} {
    variable corners
    variable supplies
    variable temperatures
    set points {}
    foreach corner $corners {
        foreach supply $supplies {
            foreach temperature $temperatures {
                lappend points [list $corner $temperature $supply]
            }
        }
    }
    foreach corner $corners {
        lappend points [list $corner 27 1.8]
    }
    return $points
}

# Read one run's folder: corner, temperature, supply, code, iref_test and trip point
proc trip_check::read_run {folder} {
    set header [record::read_file [file join $folder header.spice] trip_check]
    set log [record::read_file [file join $folder command.log] trip_check]
    if {![regexp {^\*\s+(\S+)} $header -> corner]} {
        error "trip_check: no corner on the first line of the header in $folder"
    }
    if {![regexp -line {^\.temp (\S+)$} $header -> temperature] || ![string is double -strict $temperature]} {
        error "trip_check: no temperature in the header of $folder"
    }
    if {![regexp -line {^\.param vdd=(\S+)$} $header -> supply] || ![string is double -strict $supply]} {
        error "trip_check: no supply in the header of $folder"
    }
    if {[catch {seeds::read_log $log} figures]} {
        error "trip_check: $folder: $figures"
    }
    lassign $figures code trip
    if {[regexp -line {^\S+: code (\d+) given, no trim search$} $log -> given] && $given == $code} {
        set iref ""
    } elseif {![regexp -line {^\S+: code (\d+) gives (\S+) nA on iref_test$} $log -> searched iref]
            || ![string is double -strict $iref] || !($iref > 0) || $searched != $code} {
        error "trip_check: no trim search result in the log of $folder"
    }
    return [dict create corner $corner temperature $temperature supply $supply code $code iref $iref trip $trip]
}

# Read the HSPICE mode of a run's ngspice init, or none
proc trip_check::mode {init_path} {
    set text [record::read_file $init_path trip_check]
    if {[regexp -line {^\s*set\s+ngbehavior\s*=\s*(\S+)\s*$} $text -> mode]} {
        return $mode
    }
    return none
}

# Find the run of a point among runs read by read_run
proc trip_check::find {runs point} {
    lassign $point corner temperature supply
    set found {}
    foreach run $runs {
        if {[dict get $run corner] eq $corner && [dict get $run temperature] == $temperature
                && [dict get $run supply] == $supply} {
            lappend found $run
        }
    }
    if {[llength $found] != 1} {
        error "trip_check: [llength $found] runs at $corner, $temperature C and $supply V, not one"
    }
    return [lindex $found 0]
}

# Compare a fixture run with an array run: trip and iref_test within the
# limit, in percent of the array's, and the same code
proc trip_check::compare {fixture array limit_pct} {
    set difference [expr {([dict get $fixture trip] / [dict get $array trip] - 1) * 100}]
    set iref_difference [expr {([dict get $fixture iref] / [dict get $array iref] - 1) * 100}]
    set reasons {}
    if {[dict get $fixture code] != [dict get $array code]} {
        lappend reasons "codes [dict get $fixture code] and [dict get $array code]"
    }
    if {abs($iref_difference) > $limit_pct} {
        lappend reasons [format "iref_test %+.2f%%" $iref_difference]
    }
    if {abs($difference) > $limit_pct} {
        lappend reasons [format "trip %+.2f%%" $difference]
    }
    return [dict create difference $difference iref_difference $iref_difference pass [expr {[llength $reasons] == 0}] reasons $reasons]
}

# Build the table rows and the list of misses from both sides' runs
proc trip_check::table {fixture_runs array_runs limit_pct} {
    set rows [list [list Point {Code (fixture, array)} {iref_test (nA, fixture, array)} {Trip fixture (nA)} {Trip array (nA)} {Difference (%)} Result]]
    set misses {}
    foreach point [points] {
        lassign $point corner temperature supply
        set fixture [find $fixture_runs $point]
        set array [find $array_runs $point]
        # Take a run's code and iref_test from its corner's trim point where
        # the code was given to it
        foreach side {fixture array} {
            if {[dict get [set $side] iref] ne ""} {
                continue
            }
            set trim [find [set ${side}_runs] [list $corner 27 1.8]]
            if {[dict get $trim iref] eq "" || [dict get $trim code] != [dict get [set $side] code]} {
                error "trip_check: the $side run at $corner, $temperature C and $supply V was given code [dict get [set $side] code], not its trim point's"
            }
            dict set $side iref [dict get $trim iref]
        }
        set outcome [compare $fixture $array $limit_pct]
        set label "$corner, $temperature C, $supply V"
        if {$temperature == 27} {
            append label " (trim)"
        }
        if {[dict get $outcome pass]} {
            set result pass
        } else {
            set result "miss: [join [dict get $outcome reasons] {, }]"
            lappend misses "$label: [join [dict get $outcome reasons] {, }]"
        }
        lappend rows [list $label \
            "[dict get $fixture code], [dict get $array code]" \
            [format "%.4g, %.4g" [dict get $fixture iref] [dict get $array iref]] \
            [format %.4g [dict get $fixture trip]] [format %.4g [dict get $array trip]] \
            [format %+.3f [dict get $outcome difference]] $result]
    }
    return [list $rows $misses]
}

# Write the page
proc trip_check::page {path commit mode rows misses limit_pct seconds} {
    set text "Trip fixture against the pixel array\n====================================\n\n"
    append text "This page is generated by ``tools/trip_check.tcl`` from ``make trip-check`` started at commit $commit. Edit the generator, not this page.\n\n"
    append text "The CI trip bench (``trip``) finds the trim code on the bias generator and the trim DAC alone, then steps the light on one pixel, the drawn pixel x_r0_c0 cut from the extracted array, in a fixture of the bias generator, the DAC into the replica photodiode, the threshold buffer and the pixel's row and column lines with their receivers. The array bench (``trip_array``) finds the code on the whole macro and steps the light on all 64 pixels of the extracted array together. Both step the light from 0.4 to 2.4 nA in 81 levels, each held for 80 us in one transient, and take the trip point at the middle of the output's swing. Both run in ngspice under the mode that signoff sets (ngbehavior=$mode), and the figures come from the extracted pixel array and the schematics of the other blocks.\n\n"
    append text "Each row is one run of each bench at the stated corner, temperature and supply. The first twelve rows are the points at which the trip row of the specification is judged, and the last three are each corner's trim point. The fixture makes its own trim search at 27 C and 1.8 V in every run. The array makes its search at the trim points only, and its other runs take the code found there, because a search on the whole macro takes about five minutes. A row passes when both benches have the same code and the fixture's iref_test current and trip point lie within $limit_pct% of the array's. The fixture's trip point is that of one pixel and the array's is the mean of 64.\n\n"
    append text [record::list_table "Trip fixture against the array" $rows]
    append text "\n"
    if {[llength $misses] == 0} {
        append text "Every point agrees within $limit_pct%.\n"
    } else {
        append text "These points miss:\n\n"
        foreach miss $misses {
            append text "- $miss\n"
        }
    }
    append text "\nRun time, summed over runs: [format {%.0f s for the fixture and %.0f s for the array} {*}$seconds].\n"
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# Return the signoff sim command of one side at one point, with a given
# trim code or none
proc trip_check::run_command {folder side point code} {
    variable sides
    lassign [dict get $sides $side] bench config
    lassign $point corner temperature supply
    set command [list signoff sim $config $bench --corner $corner --at temp=$temperature --at vdd=$supply]
    if {$code ne ""} {
        lappend command --at trim_code=$code
    }
    lappend command -j 1 --out [file join $folder ${side}_${corner}_${temperature}_$supply]
    return $command
}

# Run commands JOBS at a time, each with its output in OUT.log
proc trip_check::run_all {folder name commands jobs} {
    global root
    set script [file join $folder $name.txt]
    set handle [open $script w]
    foreach command $commands {
        puts $handle "cd [list $root] && nice [join $command] > [lindex $command end].log 2>&1"
    }
    close $handle
    puts "trip_check: [llength $commands] runs, $jobs at a time"
    if {[catch {exec xargs -P $jobs -d {\n} -n 1 sh -c < $script 2>@1} message]} {
        puts stderr "trip_check: some runs failed, reading what they left: $message"
    }
}

# Read every run of one side from the check's folder
proc trip_check::read_side {folder bench} {
    set runs {}
    foreach run_folder [glob -nocomplain -types d [file join $folder * spec $bench *]] {
        if {![file exists [file join $run_folder command.log]]} {
            continue
        }
        lappend runs [read_run $run_folder]
    }
    return $runs
}

# Sum the run-seconds that the benches printed
proc trip_check::seconds {folder bench} {
    set total 0.0
    foreach log [glob -nocomplain [file join $folder * spec $bench * command.log]] {
        foreach {-> value} [regexp -all -inline -line {^\S+: \S+\.sp ran in (\S+) s$} [record::read_file $log trip_check]] {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

proc trip_check::main {jobs} {
    global root
    variable sides
    variable limit_pct
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: tclsh tools/trip_check.tcl JOBS"
    }
    set start_commit [record::commit]
    set folder [file join $root build trip_check]
    file delete -force $folder
    file mkdir $folder

    # Run the array's trim points with every fixture point, then the
    # array's other points at the code that its corner's trim point found,
    # because the whole macro's trim search takes about five minutes
    set trim_points [lmap point [points] {expr {[lindex $point 1] == 27 ? $point : [continue]}}]
    set other_points [lmap point [points] {expr {[lindex $point 1] == 27 ? [continue] : $point}}]
    set commands [lmap point $trim_points {run_command $folder array $point ""}]
    foreach point [points] {
        lappend commands [run_command $folder fixture $point ""]
    }
    run_all $folder first $commands $jobs
    set commands {}
    foreach point $other_points {
        set corner [lindex $point 0]
        set trim_folder [glob -nocomplain -types d [file join $folder array_${corner}_27_1.8 spec trip_array *]]
        if {[llength $trim_folder] != 1 || [catch {read_run [lindex $trim_folder 0]} trim]} {
            error "trip_check: the array's trim point at $corner gave no code"
        }
        lappend commands [run_command $folder array $point [dict get $trim code]]
    }
    run_all $folder second $commands $jobs

    # Read both sides and their simulator mode
    set modes {}
    set runs {}
    set seconds {}
    foreach side {fixture array} {
        lassign [dict get $sides $side] bench config
        set side_runs [read_side $folder $bench]
        dict set runs $side $side_runs
        lappend seconds [seconds $folder $bench]
        foreach init [glob -nocomplain [file join $folder ${side}_* spice .spiceinit]] {
            lappend modes [mode $init]
        }
    }
    set modes [lsort -unique $modes]
    if {[llength $modes] != 1} {
        error "trip_check: the runs ran under the modes '[join $modes {', '}]', not one"
    }
    lassign [table [dict get $runs fixture] [dict get $runs array] $limit_pct] rows misses
    foreach row [lrange $rows 1 end] {
        puts "trip_check: [join $row { | }]"
    }
    set commit [record::run_commit $start_commit]
    page [file join $root doc trip_check.rst] $commit [lindex $modes 0] $rows $misses $limit_pct $seconds
    puts "trip_check: wrote doc/trip_check.rst, [llength $misses] misses"
    if {[llength $misses] > 0} {
        error "trip_check: [llength $misses] points differ by more than $limit_pct%"
    }
}

record::generate [info script] "tclsh tools/trip_check.tcl JOBS" trip_check::main
