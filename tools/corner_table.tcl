# Worst figure at each corner

namespace eval corners {
    variable order {tt ss_cold ff_hot}
}

# Read a file or fail with its name
proc corners::slurp {path} {
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read a TOML value: a quoted string, a number or true/false
proc corners::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    error "corners: cannot read the value '$text'"
}

# Collect the keys of each table of one kind, [[spec]] or [[bench]], in order
proc corners::blocks {text kind} {
    set blocks {}
    set current ""
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$name eq $kind && [string match {\[\[*} $line]}]
            set current [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "corners: cannot read the line '$line'"
        }
        if {$key in {name figure about unit deck command min max stretch statistic}} {
            dict set current $key [toml_value $value]
        } else {
            dict set current $key [string trim $value]
        }
    }
    if {$inside} {
        lappend blocks $current
    }
    return $blocks
}

# Read a configuration and its include: the rows in order and the source of each bench
proc corners::read_config {path root} {
    set text [slurp $path]
    set specs {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set specs [blocks [slurp [file join $root $included]] spec]
    }
    lappend specs {*}[blocks $text spec]
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                error "corners: a row in $path has no $key"
            }
        }
    }
    set sources [dict create]
    foreach bench [blocks $text bench] {
        set source schematic
        if {[dict exists $bench deck] && [string match *pixel_array.spice* [slurp [file join $root [dict get $bench deck]]]]} {
            set source "schematic, extracted array"
        } elseif {[dict exists $bench cell] && [string match *pixel_array* [dict get $bench cell]]} {
            set source "schematic, extracted array"
        } elseif {[dict exists $bench command] && [string match *logic* [dict get $bench command]]} {
            set source model
        } elseif {[dict exists $bench command] && [string match *flow* [dict get $bench command]]} {
            set source "routed logic"
        }
        dict set sources [dict get $bench name] $source
    }
    return [list $specs $sources]
}

# Split one line of a CSV file, with double quotes around a field that holds a comma
proc corners::csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $rest -> field separator tail] ||
            [regexp {^([^,"]*)(,|$)(.*)$} $rest -> field separator tail]} {
            lappend fields $field
            if {$separator eq ""} {
                if {$tail ne ""} {
                    error "corners: cannot read the line '$line'"
                }
                return $fields
            }
            set rest $tail
        } else {
            error "corners: cannot read the line '$line'"
        }
    }
}

# Read signoff's values.csv into a list of {row corner value}. A row held to
# a statistic of mismatch samples has one value a corner, the statistic.
proc corners::read_values {text} {
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "corners: the values file does not start with its header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "corners: cannot read the line '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "corners: $row at '$where' has the value '$value'"
        }
        regexp {^[^ ,]+} $where corner
        lappend values [list $row $corner $value]
    }
    return $values
}

# Pick the worst value against the row's limits: the greatest under a
# maximum, the least over a minimum, the nearer to its limit under both
proc corners::worst {values minimum maximum} {
    if {[llength $values] == 0} {
        error "corners: no values to judge"
    }
    if {$minimum eq "" && $maximum eq ""} {
        error "corners: a row with no limit has no worst value"
    }
    set worst ""
    set worst_margin ""
    foreach value $values {
        set margins {}
        if {$minimum ne ""} {
            lappend margins [expr {$value - $minimum}]
        }
        if {$maximum ne ""} {
            lappend margins [expr {$maximum - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$worst eq "" || $margin < $worst_margin} {
            set worst $value
            set worst_margin $margin
        }
    }
    return $worst
}

# Write the limit as the tables do
proc corners::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    return [join $parts ", "]
}

# Build the table's rows: about, limit, the worst at each corner, unit, source
proc corners::rows {specs sources values} {
    variable order
    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set minimum [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
        set maximum [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
        set cells {}
        foreach corner $order {
            set found [lmap entry $values {
                if {[lindex $entry 0] ne $name || [lindex $entry 1] ne $corner} continue
                lindex $entry 2
            }]
            lappend cells [expr {[llength $found] ? [format %.4g [worst $found $minimum $maximum]] : "not run"}]
        }
        set about "``$name``[expr {[dict exists $spec about] ? ": [dict get $spec about]" : ""}]"
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            append about " (stretch)"
        }
        set source [expr {[dict exists $sources $bench] ? [dict get $sources $bench] : "schematic"}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        lappend rows [list $about [limit_text $spec] {*}$cells $unit $source]
    }
    return $rows
}

# Format the rows as an RST list table
proc corners::rst {rows} {
    variable order
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 [list Row Limit {*}$order Unit Source]] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

# Write the table from a run description and pairs of configuration and values file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh tools/corner_table.tcl \"run description\" CONFIG.toml VALUES.csv ..."
        exit 1
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set run [lindex $argv 0]
    set sections {}
    foreach {config values_path} [lrange $argv 1 end] {
        puts "corners: reading $config and $values_path"
        if {[catch {
            lassign [corners::read_config [file join $root $config] $root] specs sources
            set rows [corners::rows $specs $sources [corners::read_values [corners::slurp $values_path]]]
        } message]} {
            puts stderr $message
            exit 1
        }
        lappend sections "``$config``\n\n[corners::rst $rows]"
    }
    set page "This table is generated by ``tools/corner_table.tcl`` from the values of $run. Edit the generator, not this file.\n\n"
    append page "Each cell holds the worst value of the row at that corner, over every condition and sample that the row runs there: the greatest under a maximum, the least over a minimum, and the one nearer its limit under both. A row whose limit holds a statistic of mismatch samples, such as the offset's sigma, shows the statistic that the sign-off computed at each corner. A row that runs at fewer corners reads \"not run\" at the others, and the rows of the logic bench and the flow, which no transistor corner bears on, stand under tt. The source says what was simulated. \"Schematic, extracted array\" means the pixel array from its extracted layout and the other blocks as schematics with estimated wire loads, \"model\" the real-number model in Icarus, and \"routed logic\" the centroid logic after the OpenROAD flow at its own Liberty corners.\n\n"
    append page [join $sections \n]
    set handle [open [file join $root doc results_by_corner.inc] w]
    puts -nonewline $handle $page
    close $handle
    puts "corners: wrote doc/results_by_corner.inc"
}
