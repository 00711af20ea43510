# Line pulls: wrong lines over the lit steps and the dark step

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Count lines that differ from their expected state at each step
# The first column is the sweep, the step index. At each of the first lit_steps
# steps every line must be asserted, and at each later step none.
proc measure::wrong_pulls {names table level rows columns lit_steps steps} {
    if {![string is double -strict $level] || $level <= 0} {
        error "measure: wrong_pulls needs a positive level, not '$level'"
    }
    set lines {}
    foreach prefix {row_hit col_hit} count [list $rows $columns] {
        for {set line 0} {$line < $count} {incr line} {
            if {"$prefix$line" ni $names} {
                error "measure: wrong_pulls has no $prefix$line"
            }
            lappend lines $prefix$line
        }
    }
    set sweep [dict get $table [lindex $names 0]]
    if {[llength $sweep] != $steps} {
        error "measure: wrong_pulls has [llength $sweep] points, expected $steps"
    }
    set wrong 0
    set places {}
    for {set step 0} {$step < $steps} {incr step} {
        if {abs([lindex $sweep $step] - $step) > 0.01} {
            error "measure: wrong_pulls point $step is step [lindex $sweep $step]"
        }
        set expected [expr {$step < $lit_steps}]
        foreach line $lines {
            set asserted [expr {[lindex [dict get $table $line] $step] > $level}]
            if {$asserted != $expected} {
                incr wrong
                lappend places "step $step $line [expr {$expected ? {not asserted} : {asserted}}]"
            }
        }
    }
    return [list $wrong $places]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "pulls: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) pulls_lines.txt]] names table
        lassign [measure::wrong_pulls $names $table [expr {$env(SIGNOFF_VDD) / 2.0}] 8 8 8 9] wrong places
    } message]} {
        puts stderr "pulls: $message"
        exit 1
    }
    foreach place [lrange $places 0 19] {
        puts stderr "pulls: wrong line at $place"
    }
    puts "wrong_lines = $wrong"
}
