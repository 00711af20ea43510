# Slow power-up record
#
# Runs the powerup bench on a 5 ms supply ramp with rst_n tied to the supply
# and a capture every 50 us at tt, ss_cold and ff_hot, the three at once, and
# writes doc/powerup_slow.rst. CI runs the same case at tt alone (project row
# powerup_slow). Run from the project root after `make`, as `make powerup-slow`
# does:
#   tclsh tools/powerup_slow.tcl "commit abc1234 with local changes"

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools record.tcl]

namespace eval powerup_slow {
    variable corners {tt ss_cold ff_hot}
    variable conditions {ramp_us=5000 rst_n_tied=1 period=50u}
    variable figures {false_captures exact_captures end_miss first_exact_us por_fall_us por_supply_v}
}

# Read the figures of one corner's powerup run, as a dict, or return the
# reason the run gave none. The deck's own log is read, last value of each
# name, because signoff's summary line gives a range for a name printed more
# than once (the deck's measures print level at every capture).
proc powerup_slow::read_run {work corner} {
    variable figures
    set logs [glob -nocomplain [file join $work $corner spec powerup * run.log]]
    if {[llength $logs] != 1} {
        return [list "" "[llength $logs] deck logs under [file join $work $corner spec powerup], see [file join $work $corner.log]"]
    }
    set found [dict create]
    foreach line [split [record::read_file [lindex $logs 0] powerup_slow] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    set missing {}
    foreach name $figures {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        return [list "" "no [join $missing {, }] in [lindex $logs 0]"]
    }
    return [list $found ""]
}

# Read each corner's supply from the specification's corner table
proc powerup_slow::corner_supplies {root} {
    set text [record::read_file [file join $root signoff gaspix.limits.toml] powerup_slow]
    set supplies [dict create]
    set name ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set name ""
            set in_corner [expr {$line eq "\[\[corner\]\]"}]
        } elseif {[info exists in_corner] && $in_corner && [regexp {^name = "([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^vdd = ([0-9.]+)} $line -> value]} {
            dict set supplies $name $value
        }
    }
    return $supplies
}

# Run the three corners at once, each timed, and keep each log in build/powerup_slow
proc powerup_slow::run_all {root work} {
    variable corners
    variable conditions
    set jobs {}
    foreach corner $corners {
        set arguments [list signoff sim signoff/gaspix.toml powerup --corner $corner -j 1 --out [file join $work $corner]]
        foreach condition $conditions {
            lappend arguments --at $condition
        }
        set script [file join $work $corner.sh]
        set handle [open $script w]
        puts $handle "cd [list $root] && start=\$(date +%s) && [join $arguments] > [list [file join $work $corner.log]] 2>&1; echo \$? \$((\$(date +%s) - start)) > [list [file join $work $corner.status]]"
        close $handle
        lappend jobs [open "|sh [list $script] 2>@1" r]
    }
    puts "powerup_slow: running $corners at once, about 2 minutes"
    foreach job $jobs {
        read $job
        catch {close $job}
    }
}

# Return the exit status and wall seconds of one corner's run
proc powerup_slow::status {work corner} {
    set path [file join $work $corner.status]
    if {![file readable $path]} {
        return {none ""}
    }
    return [string trim [record::read_file $path powerup_slow]]
}

proc powerup_slow::main {run} {
    global root
    variable corners
    variable conditions
    if {$run eq ""} {
        error "usage: tclsh tools/powerup_slow.tcl \"commit ...\""
    }
    set work [file join $root build powerup_slow]
    file delete -force $work
    file mkdir $work
    run_all $root $work

    set supplies [corner_supplies $root]
    set rows {{Corner {Final supply (V)} {por falls (us)} {Supply at por's fall (V)} {First exact capture (us)} {First exact capture after por's fall (us)} {Exact captures} {Valid captures with wrong codes} {Last capture} {Run time (s)}}}
    set failures {}
    foreach corner $corners {
        lassign [status $work $corner] code seconds
        lassign [read_run $work $corner] found reason
        set supply [expr {[dict exists $supplies $corner] ? [dict get $supplies $corner] : "?"}]
        if {$found eq ""} {
            lappend failures "$corner: $reason (exit status $code)"
            lappend rows [list $corner $supply "no value" "" "" "" "" "" "" $seconds]
            continue
        }
        dict with found {}
        set first [expr {$first_exact_us < 0 ? "none" : [format %.0f $first_exact_us]}]
        set after [expr {$first_exact_us < 0 ? "none" : [format %.0f [expr {$first_exact_us - $por_fall_us}]]}]
        set last [expr {$end_miss == 0 ? "valid, exact codes" : "missed"}]
        lappend rows [list $corner $supply [format %.0f $por_fall_us] [format %.3f $por_supply_v] $first $after \
            [format %.0f $exact_captures] [format %.0f $false_captures] $last $seconds]
        if {$false_captures != 0} {
            lappend failures "$corner: $false_captures valid captures with wrong codes"
        }
        if {$end_miss != 0} {
            lappend failures "$corner: the last capture was not valid with the spot's exact codes"
        }
    }

    set netlist [record::netlist $root]
    set handle [open [file join $work powerup_slow.rst] w]
    puts $handle "Power-up on a slow supply ramp without a supervisor"
    puts $handle "==================================================="
    puts $handle ""
    puts $handle "This page is generated by ``tools/powerup_slow.tcl`` from ``make powerup-slow`` at $run. Edit the generator, not this page."
    puts $handle ""
    puts $handle "Each row is one run of ``signoff sim signoff/gaspix.toml powerup --corner CORNER [join [lmap condition $conditions {string cat --at " " $condition}]]``. The supply rises from 0 to the corner's supply in 5 ms, slower than the 1 V/ms below which the slew detector no longer holds ``por``, so the level detector releases ``por`` while the supply still rises. ``rst_n`` is tied to the supply through 1 kohm from t = 0, as on a board with no supply supervisor, so only the macro's own ``por`` and ``ready`` hold the logic clear. The macro is in continuous mode with spot 5 lit at 10 nA over a 100 pA background, the anodes at their open-circuit voltage from the start and trim code 14. A capture every 50 us from 50 us on is read 0.5 us after its falling edge. Capture times are those of the capture's rising edge, and the last capture rises at 5.1 ms, 100 us after the ramp ends. The figures come from $netlist. The logic is the RTL, whose input bridges switch at half the corner's final supply, so the record does not show the logic's own timing at a low supply. CI runs the tt row as the project row ``powerup_slow`` (valid captures with wrong codes at most 0)."
    puts $handle ""
    puts $handle [record::list_table "Slow power-up, 5 ms ramp, rst_n tied to the supply" $rows]
    if {[llength $failures] > 0} {
        puts $handle "Runs that failed or missed:"
        puts $handle ""
        foreach failure $failures {
            puts $handle "- $failure"
        }
        puts $handle ""
    }
    close $handle
    file rename -force [file join $work powerup_slow.rst] [file join $root doc powerup_slow.rst]
    puts "powerup_slow: wrote [file join $root doc powerup_slow.rst]"
    if {[llength $failures] > 0} {
        error "powerup_slow: [join $failures {; }]"
    }
}

record::generate [info script] {tclsh tools/powerup_slow.tcl "commit ..."} powerup_slow::main
