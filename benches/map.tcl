# Pixel map: wrong lines over one sweep of the lit pixel

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Count lines that differ from the lit pixel's own row and column
# The first column is the sweep, the index of the lit pixel, 0 to rows x columns - 1.
proc measure::wrong_lines {names table level rows columns} {
    if {![string is double -strict $level] || $level <= 0} {
        error "measure: wrong_lines needs a positive level, not '$level'"
    }
    foreach prefix {row_hit col_hit} count [list $rows $columns] {
        for {set line 0} {$line < $count} {incr line} {
            if {"$prefix$line" ni $names} {
                error "measure: wrong_lines has no $prefix$line"
            }
        }
    }
    set sweep [dict get $table [lindex $names 0]]
    if {[llength $sweep] != $rows * $columns} {
        error "measure: wrong_lines has [llength $sweep] points, expected [expr {$rows * $columns}]"
    }
    set wrong 0
    set places {}
    for {set point 0} {$point < [llength $sweep]} {incr point} {
        if {abs([lindex $sweep $point] - $point) > 0.01} {
            error "measure: wrong_lines point $point lights pixel [lindex $sweep $point]"
        }
        set lit [dict create row_hit [expr {$point / $columns}] col_hit [expr {$point % $columns}]]
        foreach prefix {row_hit col_hit} count [list $rows $columns] {
            for {set line 0} {$line < $count} {incr line} {
                set asserted [expr {[lindex [dict get $table $prefix$line] $point] > $level}]
                if {$asserted != ($line == [dict get $lit $prefix])} {
                    incr wrong
                    lappend places "pixel $point $prefix$line"
                }
            }
        }
    }
    return [list $wrong $places]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDD)]} {
        puts stderr "map: SIGNOFF_DIR and SIGNOFF_VDD must be set"
        exit 1
    }
    if {[catch {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) map_lines.txt]] names table
        lassign [measure::wrong_lines $names $table [expr {$env(SIGNOFF_VDD) / 2.0}] 8 8] wrong places
    } message]} {
        puts stderr "map: $message"
        exit 1
    }
    foreach place [lrange $places 0 19] {
        puts stderr "map: wrong line at $place"
    }
    puts "wrong_lines = $wrong"
}
