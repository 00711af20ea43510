# Trip sweep over fixed mismatch seeds

if {[llength $argv] < 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]} {
    puts stderr "usage: tclsh tools/trip_seeds.tcl SAMPLES JOBS ?CORNER ...?"
    exit 1
}
set chosen [lassign $argv samples jobs]
set root [pwd]
source [file join $root tools record.tcl]
set start_commit [record::commit]
source [file join $root tools seed_summary.tcl]
set work [file join $root build trip_seeds]
file delete -force $work
file mkdir $work

# Each case: corner, sweep temperature and supply. The array bench's
# configuration holds the whole macro's and the crossing corners.
set config benches/trip_array.toml
set cases {
    {ss_cold 0 1.62}
    {ff_hot 70 1.98}
    {ss_low_passives 0 1.62}
    {ff_high_passives 70 1.62}
}

# Run only the corners named, into a page under build/ that leaves the record alone
set page doc/trip_seeds.rst
if {[llength $chosen] > 0} {
    set cases [lmap case $cases {expr {[lindex $case 0] in $chosen ? $case : [continue]}}]
    if {[llength $cases] != [llength $chosen]} {
        puts stderr "trip_seeds: corners are [join [lmap case $cases {lindex $case 0}] {, }] of ss_cold, ff_hot, ss_low_passives and ff_high_passives"
        exit 1
    }
    set page [file join build trip_seeds.rst]
}

# Get each corner's header and cells from one nominal trip run
set scripts {}
set nominal [dict create]
foreach case $cases {
    lassign $case corner temp vdd
    puts "trip_seeds: nominal trip array run at $corner, $temp C, $vdd V"
    set out [file join $work nominal_$corner]
    if {[catch {exec signoff sim $config trip_array --corner $corner --at temp=$temp --at vdd=$vdd -j 1 --out $out 2>@1} output]} {
        puts stderr "trip_seeds: signoff sim failed at $corner:\n$output"
        exit 1
    }
    set folders [glob -nocomplain -types d -directory [file join $out spec trip_array] "${corner}_temp_*"]
    if {[llength $folders] != 1 || ![file exists [file join [lindex $folders 0] header.spice]]} {
        puts stderr "trip_seeds: no single run folder for $corner at $temp C and $vdd V"
        exit 1
    }
    set source [lindex $folders 0]
    if {[catch {
        set handle [open [file join $source command.log] r]
        dict set nominal $corner [seeds::read_log [read $handle]]
        close $handle
    } message]} {
        puts stderr "trip_seeds: nominal run at $corner: $message"
        exit 1
    }
    set handle [open [file join $source header.spice] r]
    set header [read $handle]
    close $handle
    if {![regexp {\.param MC_MM_SWITCH=0} $header] || ![regexp {\.option seed=\d+} $header]} {
        puts stderr "trip_seeds: the header of $corner has no mismatch switch or seed line to set"
        exit 1
    }
    if {![regexp -line "^\\.temp $temp\\M" $header] || ![regexp -line "^\\.param vdd=$vdd\$" $header]} {
        puts stderr "trip_seeds: the header of $corner is not at $temp C and $vdd V"
        exit 1
    }

    # Write one run a seed, with mismatch switched on
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set folder [file join $work ${corner}_seed_$seed]
        file mkdir $folder
        set handle [open [file join $folder header.spice] w]
        puts -nonewline $handle [regsub {\.option seed=\d+} [regsub {\.param MC_MM_SWITCH=0} $header {.param MC_MM_SWITCH=1}] ".option seed=$seed"]
        close $handle
        file copy [file join $source cells.spice] [file join $folder cells.spice]
        set script [file join $folder run.sh]
        set handle [open $script w]
        puts $handle "cd [list $root] && SIGNOFF_HEADER=[list [file join $folder header.spice]] SIGNOFF_NETLIST=[list [file join $folder cells.spice]] \\"
        puts $handle "  SIGNOFF_DIR=[list $folder] SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_CORNER=$corner SIGNOFF_SEED=$seed \\"
        puts $handle "  SPICE_USERINIT_DIR=[list [file join $out spice]] tclsh benches/trip_array.tcl > [list [file join $folder trip.log]] 2>&1"
        close $handle
        lappend scripts $script
    }
}

# Run the seeds, JOBS at a time
puts "trip_seeds: running [llength $scripts] trip array benches, $jobs at a time"
set list [file join $work scripts.txt]
set handle [open $list w]
puts $handle [join $scripts \n]
close $handle
catch {exec xargs -P $jobs -n 1 sh < $list 2>@1} output

# Collect the trip points and codes
set table {}
foreach case $cases {
    lassign $case corner temp vdd
    set found {}
    set failed {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set log [file join $work ${corner}_seed_$seed trip.log]
        set text ""
        if {[file readable $log]} {
            set handle [open $log r]
            set text [read $handle]
            close $handle
        }
        if {[catch {seeds::read_log $text} result]} {
            lappend failed $seed
            puts stderr "trip_seeds: $corner seed $seed: $result, see $log"
        } else {
            lappend found [list $seed {*}$result]
        }
    }
    if {[catch {seeds::summarize $found $failed {2 29} {0.6 1.6}} summary]} {
        puts stderr "trip_seeds: $corner: $summary"
        exit 1
    }
    puts "trip_seeds: $corner codes [dict get $summary low_code] to [dict get $summary high_code], [llength [dict get $summary misses]] misses"
    lappend table [list $corner $temp $vdd $summary]
}

# Write the document
set commit [record::run_commit $start_commit]
set mode [exec sh -c {sed -n 's/^ *set *ngbehavior *= *//p' "$0"} [file join $work nominal_[lindex $cases 0 0] spice .spiceinit]]
if {$mode eq ""} {
    set mode none
}
set handle [open $page w]
puts $handle "Trip photocurrent over mismatch seeds"
puts $handle "====================================="
puts $handle ""
puts $handle "This page is generated by ``tools/trip_seeds.tcl`` from ``make trip-seeds`` ($samples seeds a corner, $jobs jobs) started at commit $commit. Edit the generator, not this page."
puts $handle ""
puts $handle "Each sample is one run of the trip array bench (``trip_array``) with device mismatch on and its own seed (1 to $samples): the trim search on the whole macro at 27 C and 1.8 V on that sample, then the light stepped on all 64 pixels together at the stated supply and temperature. ngspice runs under the mode that signoff sets (ngbehavior=$mode). The ss_low_passives and ff_high_passives corners come from the crossing configuration. The trip row of the specification asks for 0.6 to 1.6 nA, and the trim_code row asks for codes 2 to 29. The table gives the array-mean trip point in nA, and the nominal column gives the code and trip point of the same corner without mismatch. Figures come from the extracted pixel array and the schematics of the other blocks."
puts $handle ""
puts $handle ".. list-table::"
puts $handle "   :header-rows: 1"
puts $handle ""
puts $handle "   * - Corner\n     - Nominal\n     - Samples\n     - Failed runs\n     - Mean\n     - Sigma\n     - Mean - 3 sigma\n     - Mean + 3 sigma\n     - Least\n     - Greatest\n     - Trim codes"
set misses {}
foreach row $table {
    lassign $row corner temp vdd summary
    lassign [dict get $nominal $corner] nominal_code nominal_trip
    puts $handle "   * - $corner, $temp C, $vdd V\n     - [format {code %d, %.3f} $nominal_code $nominal_trip]\n     - [dict get $summary count]\n     - [dict get $summary failed]"
    set mean [dict get $summary mean]
    set sigma [dict get $summary sigma]
    foreach value [list $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] [dict get $summary least] [dict get $summary greatest]] {
        puts $handle "     - [format %.3f $value]"
    }
    puts $handle "     - [dict get $summary low_code] to [dict get $summary high_code]"
    foreach miss [dict get $summary misses] {
        lappend misses "$corner: $miss"
    }
}
puts $handle ""
puts $handle "Misses"
puts $handle "------"
puts $handle ""
if {[llength $misses] == 0} {
    puts $handle "Every run gave a trip point, every code lies within 2 to 29 and every trip point within 0.6 to 1.6 nA."
} else {
    puts $handle "These runs failed or fall outside a limit:"
    puts $handle ""
    foreach miss $misses {
        puts $handle "- $miss"
    }
}
close $handle
puts "trip_seeds: wrote $page"
