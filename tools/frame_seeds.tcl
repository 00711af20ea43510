# Frame over fixed mismatch seeds
#
# Runs the frame bench at spots 5 and 10 with mismatch at ss_cold and ff_hot
# for seeds 1 to SAMPLES, and writes doc/frame_seeds.rst. Run from the project
# root after `make`:
#   tclsh tools/frame_seeds.tcl SAMPLES JOBS

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh tools/frame_seeds.tcl SAMPLES JOBS"
    exit 1
}
lassign $argv samples jobs
set root [pwd]
source [file join $root tools record.tcl]
set start_commit [record::commit]
set work [file join $root build frame_seeds]
file delete -force $work
file mkdir $work
set corners {ss_cold ff_hot}
set spots {5 10}

# Get each corner's decks from one nominal run
set scripts {}
set cases {}
foreach corner $corners {
    puts "frame_seeds: nominal frames at $corner"
    set nominal [file join $work nominal_$corner]
    if {[catch {exec signoff sim signoff/gaspix.toml frame --corner $corner --at spot=[join $spots ,] -j 2 --out $nominal 2>@1} output]} {
        puts stderr "frame_seeds: signoff sim failed at $corner:\n$output"
        exit 1
    }
    foreach spot $spots {
        set source [glob -nocomplain -directory [file join $nominal spec frame] "${corner}_spot_${spot}*"]
        if {[llength $source] != 1 || ![file exists [file join $source run.sp]]} {
            puts stderr "frame_seeds: no single run folder for $corner at spot $spot"
            exit 1
        }
        set handle [open [file join $source run.sp] r]
        set deck [read $handle]
        close $handle
        if {![regexp {\.param MC_MM_SWITCH=0} $deck] || ![regexp {\.option seed=\d+} $deck]} {
            puts stderr "frame_seeds: the deck of $corner has no mismatch switch or seed line to set"
            exit 1
        }
        lappend cases [list $corner $spot $source]

        # Write one run a seed, with mismatch switched on
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set folder [file join $work ${corner}_spot_${spot}_seed_$seed]
            file copy $source $folder
            file delete [file join $folder run.log]
            set handle [open [file join $folder run.sp] w]
            puts -nonewline $handle [regsub {\.option seed=\d+} [regsub -all {\.param MC_MM_SWITCH=0} $deck {.param MC_MM_SWITCH=1}] ".option seed=$seed"]
            close $handle
            set script [file join $folder run.sh]
            set handle [open $script w]
            puts $handle "cd [list $folder] && SPICE_USERINIT_DIR=[list [file join $nominal spice]] ngspice -b run.sp > run.log 2>&1"
            close $handle
            lappend scripts $script
        }
    }
}

# Run the seeds, JOBS at a time
puts "frame_seeds: running [llength $scripts] frames, $jobs at a time"
set list [file join $work scripts.txt]
set handle [open $list w]
puts $handle [join $scripts \n]
close $handle
catch {exec xargs -P $jobs -n 1 sh < $list 2>@1} output

# Read one run's figures, or an empty dict
proc figures {log} {
    set result [dict create]
    if {![file readable $log]} {
        return $result
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach name {row_code col_code valid code_error latency_us power_uw} {
        if {[regexp -line "^$name = (\\S+)$" $text -> value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Collect codes and latency a case
set table {}
set misses {}
foreach case $cases {
    lassign $case corner spot source
    set latencies {}
    set exact 0
    set failures 0
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set log [file join $work ${corner}_spot_${spot}_seed_$seed run.log]
        set run [figures $log]
        if {![dict exists $run code_error] || ![dict exists $run latency_us] || ![dict exists $run valid]} {
            incr failures
            lappend misses "$corner, spot $spot, seed $seed: no figures, see the run's log"
            continue
        }
        lappend latencies [dict get $run latency_us]
        if {[dict get $run code_error] == 0 && [dict get $run valid] == 1} {
            incr exact
        } else {
            lappend misses "$corner, spot $spot, seed $seed: row code [dict get $run row_code], column code [dict get $run col_code], valid [dict get $run valid]"
        }
    }
    if {[llength $latencies] == 0} {
        puts stderr "frame_seeds: no frame at $corner, spot $spot gave figures"
        exit 1
    }
    set nominal [figures [file join $source run.log]]
    if {![dict exists $nominal latency_us]} {
        puts stderr "frame_seeds: the nominal frame at $corner, spot $spot gave no latency"
        exit 1
    }
    lappend table [list $corner $spot [llength $latencies] $failures $exact \
        [dict get $nominal latency_us] [tcl::mathfunc::min {*}$latencies] [tcl::mathfunc::max {*}$latencies]]
}

# Write the document
set netlist [record::netlist $root]
set commit [record::run_commit $start_commit]
set handle [open doc/frame_seeds.rst w]
puts $handle "Frames over mismatch seeds"
puts $handle "=========================="
puts $handle ""
puts $handle "This page is generated by ``tools/frame_seeds.tcl`` from ``make frame-seeds`` started at commit $commit. Edit the generator, not this page."
puts $handle ""
puts $handle "Each sample is one run of the frame bench with device mismatch on and its own seed (1 to $samples): reset release with the spot lit at 10 nA over a 100 pA background, capture from 13.5 to 14.0 us, codes read at 14.5 us. A frame is exact when both codes are right and valid is high. Latency runs from reset release to the last of the spot's lines. The figures come from $netlist, at the typical corner's trim code."
puts $handle ""
puts $handle ".. list-table::"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Corner\n     - Spot\n     - Samples\n     - Failed runs\n     - Exact frames\n     - Nominal latency (us)\n     - Least latency (us)\n     - Greatest latency (us)"
foreach row $table {
    lassign $row corner spot count failures exact nominal least greatest
    puts $handle "   * - $corner\n     - $spot\n     - $count\n     - $failures\n     - $exact of $count"
    foreach value [list $nominal $least $greatest] {
        puts $handle "     - [format %.2f $value]"
    }
}
puts $handle ""
if {[llength $misses] == 0} {
    puts $handle "Every frame of every sample was exact."
} else {
    puts $handle "Frames that were not exact:"
    puts $handle ""
    foreach miss $misses {
        puts $handle "- $miss"
    }
}
close $handle
puts "frame_seeds: wrote doc/frame_seeds.rst, [llength $misses] frames not exact"
