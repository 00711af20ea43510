# Crossing corners
#
# Runs each block's shortest bench at the corners of crossings/crossings.toml
# and writes doc/crossings.rst with every result, misses too. Frame and step
# use the trim code that the trip bench finds at the same corner, and the
# release bench that code and the trip current at the corner's own supply and
# temperature. Run from the project root after `make`:
#   tclsh tools/crossings.tcl JOBS

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]] || [lindex $argv 0] < 1} {
    puts stderr "usage: tclsh tools/crossings.tcl JOBS"
    exit 1
}
set jobs [lindex $argv 0]
set root [pwd]
source [file join $root tools record.tcl]
set start_commit [record::commit]
set config crossings/crossings.toml
set work [file join $root build crossings]
file delete -force $work
file mkdir $work

set supply_corners {ss_cold_high_supply ff_hot_low_supply ss_low_passives ff_high_passives}
set skew_corners {sf fs}
set offset_corners {ss_cold_high_supply ff_hot_low_supply sf fs}

# Read the corner definitions
set handle [open $config r]
set text [read $handle]
close $handle
set corner_rows {}
set fields ""
foreach line [split $text \n] {
    set line [string trim $line]
    if {[string index $line 0] eq "\["} {
        if {$fields ne ""} {
            lappend corner_rows $fields
        }
        set fields [expr {$line eq "\[\[corner\]\]" ? [dict create res typical cap typical] : ""}]
    } elseif {$fields ne "" && [regexp {^(\w+) = "?([^"]+)"?$} $line -> key value]} {
        dict set fields $key $value
    }
}
if {$fields ne ""} {
    lappend corner_rows $fields
}

# Run a list of {name corner bench at...} jobs, JOBS at a time
proc run_all {runs} {
    global config work jobs root
    set scripts {}
    foreach run $runs {
        lassign $run name corner bench
        set folder [file join $work $name]
        set arguments [list signoff sim $config $bench --corner $corner -j 1 --out $folder]
        foreach at [lrange $run 3 end] {
            lappend arguments --at $at
        }
        set script [file join $work $name.sh]
        set handle [open $script w]
        puts $handle "cd [list $root] && [join $arguments] > [list $folder.log] 2>&1; echo \$? > [list $folder.status]"
        close $handle
        lappend scripts $script
    }
    set list [file join $work scripts.txt]
    set handle [open $list w]
    puts $handle [join $scripts \n]
    close $handle
    puts "crossings: running [llength $scripts] benches, $jobs at a time"
    catch {exec xargs -P $jobs -n 1 sh < $list 2>@1}
}

# Read a run's specification table: a list of {about limit worst unit where status}
proc read_rows {name} {
    global work
    set path [file join $work $name spec table.md]
    if {![file readable $path]} {
        return {}
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] == 8} {
            lassign $cells about limit worst unit where least greatest status
            lappend rows [list $about $limit $worst $unit $where $status]
        }
    }
    return $rows
}

# Read the trim code that a trip run found
proc trim_code {name} {
    global work
    set path [file join $work $name spec values.csv]
    if {![file readable $path]} {
        return ""
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "trim_code" && [string is double -strict [lindex $fields 2]]} {
            return [expr {round([lindex $fields 2])}]
        }
    }
    return ""
}

# Read the trip current that a trip run found at a supply and temperature
proc trip_current {name supply temperature} {
    global work
    foreach log [glob -nocomplain [file join $work $name spec trip * command.log]] {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[regexp {trip: [^\n]* at (\S+) V and (\S+) C} $text -> run_supply run_temperature] &&
            abs($run_supply - $supply) < 1e-6 && abs($run_temperature - $temperature) < 1e-6 &&
            [regexp -line {^trip_na = (\S+)$} $text -> current] && [string is double -strict $current]} {
            return $current
        }
    }
    return ""
}

# Read ready's waits from a release run: {after_por after_test}, or empty
proc release_waits {name} {
    global work
    foreach log [glob -nocomplain [file join $work $name spec release * post.log]] {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[regexp -line {^por_wait_us = (\S+)$} $text -> after_por] &&
            [regexp -line {^test_wait_us = (\S+)$} $text -> after_test] &&
            [string is double -strict $after_por] && [string is double -strict $after_test]} {
            return [list $after_por $after_test]
        }
    }
    return {}
}

# Find the trim code at every corner
set runs {}
foreach corner [concat $supply_corners $skew_corners] {
    lappend runs [list trip_$corner $corner trip]
}
run_all $runs
set codes [dict create]
set currents [dict create]
foreach corner [concat $supply_corners $skew_corners] {
    dict set codes $corner [trim_code trip_$corner]
    set current ""
    foreach fields $corner_rows {
        if {[dict get $fields name] eq $corner} {
            set current [trip_current trip_$corner [dict get $fields vdd] [dict get $fields temp]]
        }
    }
    dict set currents $corner $current
    puts "crossings: trim code at $corner is [expr {[dict get $codes $corner] eq {} ? {not found} : [dict get $codes $corner]}],\
        trip current [expr {$current eq {} ? {not found} : "$current nA"}]"
}

# Run the blocks and the whole macro
set runs {}
set release_runs {}
set unrun {}
foreach corner $supply_corners {
    foreach bench {dac buffer startup upset} {
        lappend runs [list ${bench}_$corner $corner $bench]
    }
}
foreach corner $offset_corners {
    lappend runs [list offset_$corner $corner offset]
}
foreach corner [concat $supply_corners $skew_corners] {
    set code [dict get $codes $corner]
    if {$code eq ""} {
        continue
    }
    lappend runs [list frame_$corner $corner frame spot=5,10 trim_code=$code]
    if {$corner in $supply_corners} {
        lappend runs [list step_$corner $corner step spot=1,5 trim_code=$code]
    }
    set current [dict get $currents $corner]
    if {$current ne ""} {
        lappend release_runs [list release_$corner $corner release trim_code=$code trip_na=$current]
    } else {
        lappend unrun "release_$corner: not run, because the trip bench gave no trip current at the corner's own supply and temperature"
    }
}

# Start the release runs first, because they are the longest
set runs [concat $release_runs $runs]
run_all $runs
set names [concat [lmap corner [concat $supply_corners $skew_corners] {list trip_$corner}] [lmap run $runs {lindex $run 0}]]

# Collect every run's rows and note the runs that gave none
set results {}
set failures $unrun
set ready_waits [dict create]
foreach name $names {
    set code none
    if {![catch {open [file join $work $name.status] r} handle]} {
        set code [string trim [read $handle]]
        close $handle
    }
    set rows [read_rows $name]
    if {[llength $rows] == 0} {
        lappend failures "$name: no specification table (exit status $code), see build/crossings/$name.log"
        continue
    }
    if {[string match release_* $name]} {
        set waits [release_waits $name]
        if {[llength $waits] == 2} {
            dict set ready_waits [string range $name 8 end] $waits
        } else {
            lappend failures "$name: no wait of ready in its post log"
        }
    }
    # The release rows of the three sign-off corners read one run, so keep each once
    set seen {}
    foreach row $rows {
        if {[string match release_* $name]} {
            if {[lindex $row 0] in $seen} {
                continue
            }
            lappend seen [lindex $row 0]
        }
        lappend results [list $name {*}$row]
        if {![string match "met*" [lindex $row end]]} {
            lappend failures "$name: [lindex $row 0] is [lindex $row end] with [lindex $row 2] [lindex $row 3] at [lindex $row 4]"
        }
    }
}

# Write the document
set netlist [record::netlist $root]
set commit [record::run_commit $start_commit]
set handle [open doc/crossings.rst w]
puts $handle "Crossing corners"
puts $handle "================"
puts $handle ""
puts $handle "This page is generated by ``tools/crossings.tcl`` from ``make crossings`` started at commit $commit. Edit the generator, not this page."
puts $handle ""
puts $handle "The sign-off corners put slow transistors with the low supply and the cold end, and fast ones with the high supply and the hot end. The corners below cross them: slow and cold at the high supply, fast and hot at the low supply, each process against the passives of the other extreme, and the two skewed processes. Each block's shortest bench ran once at each corner that bears on it (the bias generator's startup and upset benches, the DAC's, the buffer's and the trip bench), and the whole macro ran its frame (spots 5 and 10) and step (spots 1 and 5) at the trim code that the trip bench found at that corner. The release bench ran once at every corner, at that code and with its spot graded against the trip current that the trip bench found at the corner's own supply and temperature. Offset and the line receivers ran at the skewed corners. The figures come from $netlist. The status column is the sign-off command's own verdict against the limits of the specification and the project's rows."
puts $handle ""
puts $handle ".. list-table:: Corners"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Corner\n     - Transistors\n     - Supply (V)\n     - Temperature (C)\n     - Resistors\n     - Capacitors"
foreach fields $corner_rows {
    if {[dict get $fields name] ni [concat $supply_corners $skew_corners]} {
        continue
    }
    puts $handle "   * - [dict get $fields name]\n     - [dict get $fields process]\n     - [dict get $fields vdd]\n     - [dict get $fields temp]\n     - [dict get $fields res]\n     - [dict get $fields cap]"
}
puts $handle ""
puts $handle ".. list-table:: Trim codes found by the trip bench at 27 C and 1.8 V, and the trip current at the corner's own supply and temperature"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Corner\n     - Code\n     - Trip current (nA)"
foreach corner [concat $supply_corners $skew_corners] {
    set code [dict get $codes $corner]
    set current [dict get $currents $corner]
    puts $handle "   * - $corner\n     - [expr {$code eq {} ? {not found} : $code}]\n     - [expr {$current eq {} ? {not found} : $current}]"
}
puts $handle ""

# Give ready's wait after por and after trim_test at every corner, and its range
puts $handle ".. list-table:: Wait from the fall of por and of trim_test to the rise of ready, release bench"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Corner\n     - After por (us)\n     - After trim_test (us)"
set all_waits {}
foreach corner [concat $supply_corners $skew_corners] {
    if {[dict exists $ready_waits $corner]} {
        lassign [dict get $ready_waits $corner] after_por after_test
        lappend all_waits $after_por $after_test
        puts $handle "   * - $corner\n     - $after_por\n     - $after_test"
    } else {
        puts $handle "   * - $corner\n     - not run\n     - not run"
    }
}
puts $handle ""
if {[llength $all_waits] > 0} {
    puts $handle "Over the corners that ran, ready rose [::tcl::mathfunc::min {*}$all_waits] to [::tcl::mathfunc::max {*}$all_waits] us after por or trim_test fell."
    puts $handle ""
}
puts $handle ".. list-table:: Results"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Run\n     - Row\n     - Limit\n     - Worst\n     - Unit\n     - Where\n     - Status"
foreach result $results {
    lassign $result name about limit worst unit where status
    puts $handle "   * - $name\n     - $about\n     - $limit\n     - $worst\n     - $unit\n     - $where\n     - $status"
}
puts $handle ""
if {[llength $failures] == 0} {
    puts $handle "Every row was met at every crossing corner."
} else {
    puts $handle "Misses and runs without results:"
    puts $handle ""
    foreach failure $failures {
        puts $handle "- $failure"
    }
}
close $handle
puts "crossings: wrote doc/crossings.rst, [llength $results] rows, [llength $failures] misses or failed runs"
