# Bench deck helpers

namespace eval decks {}

# Read a whole file, failing with its path
proc decks::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Inline a bench file with its includes, leaving out the leaf cells in
# analog/ that signoff supplies from its own netlist
proc decks::inline {path root leaf_cells} {
    set lines [split [slurp $path] \n]
    set text ""
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set target [file normalize [file join [file dirname $path] $name]]
            if {[file rootname [file tail $target]] in $leaf_cells && [file tail [file dirname $target]] eq "analog"} {
                continue
            }
            append text [inline $target $root $leaf_cells]
            continue
        }
        append text [string map [list {$ROOT} $root] $line] \n
    }
    return $text
}
