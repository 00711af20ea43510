# Comparator offset over fixed seeds
#
# Runs the offset bench over samples 1 to SAMPLES of signoff's fixed-seed
# mismatch draw at tt, ss_cold and ff_hot, and writes doc/offset_seeds.rst with
# each corner's sigma, its 95% interval and the estimate from the kit's
# matching constants. Run from the project root after `make`:
#   tclsh tools/offset_seeds.tcl SAMPLES JOBS

namespace eval offset_seeds {
    # Matching constants of the kit for the threshold voltage of one device,
    # sigma = A / sqrt(W L) with W and L in um (models_global.spice of the
    # kit's combined models, sw_mm_vth0 of pfet_01v8 and nfet_01v8)
    variable pmos_avt 5.856e-3
    variable nmos_avt 3.356e-3

    # The pixel's input pair and mirror, W and L in um (analog/pixel.spice)
    variable pair {3 2}
    variable mirror {1.5 4}

    # Two-sided 95% quantile of the standard normal
    variable z975 1.959963985
}

# Read the offset in mV from one sample's log
proc offset_seeds::read_offset {text} {
    set values [regexp -all -line -inline {^offset_mv\s*=\s*(\S+)\s*$} $text]
    if {[llength $values] != 2} {
        error "offset_seeds: the log holds [expr {[llength $values] / 2}] offset_mv lines, not one"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "offset_seeds: offset_mv '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Return the chi-square quantile of probability p with k degrees of freedom
# by the Wilson-Hilferty cube, within 0.1% of the tables from k = 10 on
proc offset_seeds::chi_square_quantile {p k} {
    variable z975
    if {$k < 10} {
        error "offset_seeds: $k degrees of freedom, too few for the cube approximation"
    }
    switch -- $p {
        0.025 {set z [expr {-$z975}]}
        0.975 {set z $z975}
        default {error "offset_seeds: no normal quantile for p = $p"}
    }
    set a [expr {2.0 / (9.0 * $k)}]
    return [expr {$k * (1.0 - $a + $z * sqrt($a)) ** 3}]
}

# Return the mean, the sample sigma and the 95% interval of the sigma
proc offset_seeds::summarize {values} {
    set count [llength $values]
    if {$count < 11} {
        error "offset_seeds: $count samples, too few for an interval"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set freedom [expr {$count - 1}]
    set sigma [expr {sqrt($sum / $freedom)}]
    set low [expr {$sigma * sqrt($freedom / [chi_square_quantile 0.975 $freedom])}]
    set high [expr {$sigma * sqrt($freedom / [chi_square_quantile 0.025 $freedom])}]
    return [list $mean $sigma $low $high]
}

# Return the offset sigma in mV from the matching constants: the pair's
# threshold difference and the mirror's, the latter referred to the input by
# gm_n / gm_p, which is 1 for equal currents in weak inversion at equal slope
# factors
proc offset_seeds::estimate {} {
    variable pmos_avt
    variable nmos_avt
    variable pair
    variable mirror
    lassign $pair pair_w pair_l
    lassign $mirror mirror_w mirror_l
    set pair_mv [expr {1e3 * $pmos_avt * sqrt(2.0 / ($pair_w * $pair_l))}]
    set mirror_mv [expr {1e3 * $nmos_avt * sqrt(2.0 / ($mirror_w * $mirror_l))}]
    return [list $pair_mv $mirror_mv [expr {hypot($pair_mv, $mirror_mv)}]]
}

# Return the corner whose sigma is largest, from a dict of corner to sigma
proc offset_seeds::worst {sigmas} {
    if {[dict size $sigmas] == 0} {
        error "offset_seeds: no corner to compare"
    }
    set worst ""
    dict for {corner sigma} $sigmas {
        if {$worst eq "" || $sigma > [dict get $sigmas $worst]} {
            set worst $corner
        }
    }
    return $worst
}

# Run the samples of one corner and return {values first failed}, where
# first holds the values of samples 1 to 30
proc offset_seeds::run_corner {root work corner samples jobs} {
    set folder [file join $work $corner]
    puts "offset_seeds: $samples samples at $corner, $jobs at a time"
    set failed_run [catch {
        exec signoff sim signoff/gaspix.toml offset --corner $corner --samples $samples -j $jobs --out $folder > $folder.log 2>@1
    }]
    set values {}
    set first {}
    set failed {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $folder spec offset ${corner}_sample_$sample run.log]
        if {[catch {read_offset [record::read_file $log offset_seeds]} value]} {
            lappend failed $sample
            continue
        }
        lappend values $value
        if {$sample <= 30} {
            lappend first $value
        }
    }
    if {$failed_run && [llength $failed] == 0} {
        error "offset_seeds: signoff sim failed at $corner with every sample read, see $folder.log"
    }
    return [list $values $first $failed]
}

# Format a number in mV to three decimals
proc offset_seeds::mv {value} {
    return [format %.3f $value]
}

# Run every corner and write the page
proc offset_seeds::main {samples jobs} {
    set root [pwd]
    set start_commit [record::commit]
    set work [file join $root build offset_seeds]
    file delete -force $work
    file mkdir $work
    set corners {tt ss_cold ff_hot}

    set rows [list [list Corner Samples Mean "Sigma" "95% interval of sigma" "Sigma of samples 1 to 30" "Samples with no figure"]]
    set sigmas [dict create]
    set misses 0
    foreach corner $corners {
        lassign [run_corner $root $work $corner $samples $jobs] values first failed
        lassign [summarize $values] mean sigma low high
        lassign [summarize $first] - first_sigma
        dict set sigmas $corner $sigma
        incr misses [llength $failed]
        set failed_text [expr {[llength $failed] == 0 ? "none" : [join $failed {, }]}]
        lappend rows [list $corner [llength $values] [mv $mean] [mv $sigma] "[mv $low] to [mv $high]" [mv $first_sigma] $failed_text]
        puts [format "offset_seeds: %s sigma %.3f mV (%.3f to %.3f) over %d samples" $corner $sigma $low $high [llength $values]]
    }
    lassign [estimate] pair_mv mirror_mv estimate_mv
    set worst [worst $sigmas]

    set run [record::run_commit $start_commit]
    set text "Comparator offset over fixed seeds\n==================================\n\n"
    append text "This page is written by ``tools/offset_seeds.tcl`` (``make offset-seeds``) and was made on commit $run. "
    append text "It runs the offset bench, one pixel with its lines and receivers on the schematic, over samples 1 to $samples of signoff's fixed-seed mismatch draw at each corner, in signoff's own simulator mode. "
    append text "The CI row \`\`offset\`\` judges samples 1 to 30 of the same draw, so its figure is the column for those samples. "
    append text "The interval is the chi-square interval of a normal sigma at 95% confidence.\n\n"
    append text [record::list_table "Offset in mV" $rows]
    append text [format "\nThe largest sigma is at %s, %.3f mV, against the specification's limit of 10 mV.\n\n" $worst [dict get $sigmas $worst]]
    append text "Estimate from the matching constants\n------------------------------------\n\n"
    append text "The kit draws each device's threshold with a sigma of A / sqrt(W L), with A = [format %.3f [expr {$offset_seeds::pmos_avt * 1e3}]] mV um for pfet_01v8 and [format %.3f [expr {$offset_seeds::nmos_avt * 1e3}]] mV um for nfet_01v8, and nothing else of these devices is drawn. "
    append text [format "The input pair (W = %s um, L = %s um) gives %.3f mV for the difference of its two thresholds and the mirror (W = %s um, L = %s um) gives %.3f mV. " {*}$offset_seeds::pair $pair_mv {*}$offset_seeds::mirror $mirror_mv]
    append text "Both work in weak inversion at 10 nA a side, where gm is the current over the slope factor and the thermal voltage, so the mirror's part is referred to the input with a gain of about one. "
    append text [format "The estimate is then %.3f mV at every corner. " $estimate_mv]
    set ratios [lmap sigma [dict values $sigmas] {expr {$sigma / $estimate_mv}}]
    append text [format "The sigmas measured above are %.2f to %.2f times it. " [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
    append text "The estimate leaves out every device but the pair and the mirror and takes the mirror's gain as one, and no run here splits the measured sigma among the devices.\n"

    set page [file join $root doc offset_seeds.rst]
    set handle [open $page w]
    puts -nonewline $handle $text
    close $handle
    puts "offset_seeds: wrote $page"
    if {$misses > 0} {
        error "offset_seeds: $misses samples gave no figure, listed on the page"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] record.tcl]
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]
        || [lindex $argv 0] < 30 || [lindex $argv 1] < 1} {
        puts stderr "usage: tclsh tools/offset_seeds.tcl SAMPLES JOBS (SAMPLES at least 30)"
        exit 1
    }
    if {[catch {offset_seeds::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
