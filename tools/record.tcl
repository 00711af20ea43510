# Record helpers

namespace eval record {}

# Name the commit that a record is made at
proc record::commit {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[catch {exec git diff --quiet}]} {
        append commit " with local changes"
    }
    return $commit
}

# Say what the whole-macro benches simulate
proc record::netlist {root} {
    set handle [open [file join $root signoff gaspix.toml] r]
    set drawn [regexp -line {^\s*layout\s*=} [read $handle]]
    close $handle
    if {$drawn} {
        return "the extracted pixel array and the schematics of the other blocks"
    }
    return "the schematics with estimated wire loads"
}
