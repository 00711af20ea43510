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

# Name the commit a long run started from, and the tree at its end if that
# differs, because commits made while it runs would otherwise be named
proc record::run_commit {start} {
    set now [commit]
    if {$now ne $start} {
        return "$start (the tree was at $now when the table was written)"
    }
    return $start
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

# Read a whole file, naming the caller in the error
proc record::read_file {path caller} {
    if {[catch {open $path r} handle]} {
        error "$caller: cannot read $path"
    }
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# Format rows as a reStructuredText list table, the first row as its header
proc record::list_table {title rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n\n"
    foreach row $rows {
        set mark "*"
        foreach cell $row {
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return $text
}

# Write a gnuplot script that draws a PNG, then run it
proc record::plot {script_path png_path lines} {
    set handle [open $script_path w]
    puts $handle "set terminal pngcairo size 720,480 font ',10'"
    puts $handle "set termoption noenhanced"
    puts $handle "set output '$png_path'"
    puts $handle [join $lines \n]
    close $handle
    file delete $png_path
    exec gnuplot $script_path 2>@ stderr
    if {![file exists $png_path] || [file size $png_path] == 0} {
        error "plot: gnuplot wrote no $png_path"
    }
}

# Compile the frame sweep testbench around the model for each run, given as
# a name and its parameters, run them all at once and keep each output in NAME.log
proc record::model_runs {root folder caller runs} {
    set sources [lmap file {benches/sun_sweep_tb.sv model/gaspix_model.sv rtl/centroid.sv} {file join $root $file}]
    set jobs {}
    foreach {name parameters} $runs {
        set binary [file join $folder $name.vvp]
        set overrides [lmap {key value} $parameters {string cat -Psun_sweep_tb. $key = $value}]
        puts "$caller: compiling $name"
        exec iverilog -g2012 -o $binary {*}$overrides {*}$sources 2>@ stderr
        lappend jobs $name [open "|vvp -n $binary 2>@ stderr" r]
    }
    puts "$caller: running [join [dict keys $runs] {, }]"
    foreach {name job} $jobs {
        set output [read $job]
        close $job
        set log [open [file join $folder $name.log] w]
        puts -nonewline $log $output
        close $log
    }
}

# Run a generator's main with its run name when its file is the script run
proc record::generate {script usage command} {
    global argv0 argv
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: $usage"
        exit 1
    }
    if {[catch {{*}$command [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
