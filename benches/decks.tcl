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

# Run ngspice on a deck in its own folder, fail on any error in its output,
# print the run time under the tag, and return the path of its log
proc decks::simulate {deck tag} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].notes
    set here [pwd]
    cd [file dirname $deck]
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $deck > $log 2> $notes} message]
    cd $here
    if {$failed} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    set text "[slurp $log][slurp $notes]"
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        error "[file tail $deck]: $line"
    }
    puts [format "%s: %s ran in %.1f s" $tag [file tail $deck] [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $log
}
