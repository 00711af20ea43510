# Bias mirror ratio tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bias.tcl]

source [file join $root tests report.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gaspix_test_bias_[pid]]
file mkdir $scratch

set nominal [measure::read_pairs [file join $root benches startup_nominal.txt]]
set outputs {i(vpixel) i(vpullup) i(vbuf)}

# Scale the design currents output by output
proc currents {pixel pullup buffer dac} {
    global nominal
    dict create \
        i(vpixel) [expr {$pixel * [dict get $nominal i(vpixel)]}] \
        i(vpullup) [expr {$pullup * [dict get $nominal i(vpullup)]}] \
        i(vbuf) [expr {$buffer * [dict get $nominal i(vbuf)]}] \
        i(vdac) [expr {$dac * [dict get $nominal i(vdac)]}]
}

proc ratio {ratios name} {
    dict get $ratios $name
}

puts "design currents"
near "pixel tails are 64 DAC references" \
    [expr {[dict get $nominal i(vpixel)] / [dict get $nominal i(vdac)]}] 64 1e-9
near "pull-ups are 240 DAC references" \
    [expr {[dict get $nominal i(vpullup)] / [dict get $nominal i(vdac)]}] 240 1e-9
near "buffer is 5 DAC references" \
    [expr {[dict get $nominal i(vbuf)] / [dict get $nominal i(vdac)]}] 5 1e-9

puts "mirror_ratios"
set ratios [bias::mirror_ratios [currents 1 1 1 1] $nominal i(vdac) $outputs]
foreach name $outputs {
    near "design currents give 1 for $name" [ratio $ratios $name] 1.0 1e-9
}

set ratios [bias::mirror_ratios [currents 0.5 1 1 1] $nominal i(vdac) $outputs]
near "half the pixel current reads 0.5" [ratio $ratios i(vpixel)] 0.5 1e-9
near "pull-up is untouched by the pixel" [ratio $ratios i(vpullup)] 1.0 1e-9

set ratios [bias::mirror_ratios [currents 0.9 1.1 0.8 1] $nominal i(vdac) $outputs]
near "pixel keeps its own ratio" [ratio $ratios i(vpixel)] 0.9 1e-9
near "pull-up keeps its own ratio" [ratio $ratios i(vpullup)] 1.1 1e-9
near "buffer keeps its own ratio" [ratio $ratios i(vbuf)] 0.8 1e-9

set ratios [bias::mirror_ratios [currents 0.8 1.1 0.9 1] $nominal i(vdac) $outputs]
near "pixel and buffer swapped" [ratio $ratios i(vpixel)] 0.8 1e-9
near "buffer and pixel swapped" [ratio $ratios i(vbuf)] 0.9 1e-9

set ratios [bias::mirror_ratios [currents 1 1 1 1.5] $nominal i(vdac) $outputs]
near "a high reference lowers every ratio" [ratio $ratios i(vpixel)] [expr {1 / 1.5}] 1e-9
set ratios [bias::mirror_ratios [currents 1 1 1 0.8] $nominal i(vdac) $outputs]
near "a low reference raises every ratio" [ratio $ratios i(vbuf)] 1.25 1e-9

set ratios [bias::mirror_ratios [currents 1.2 1.2 1.2 1.2] $nominal i(vdac) $outputs]
near "a common scale cancels" [ratio $ratios i(vpullup)] 1.0 1e-9

set ratios [bias::mirror_ratios [currents -1 1 1 1] $nominal i(vdac) $outputs]
near "a reversed output keeps its sign" [ratio $ratios i(vpixel)] -1.0 1e-9

fails "dead reference" {bias::mirror_ratios [currents 1e-4 1e-4 1e-4 1e-4] $nominal i(vdac) $outputs} "*missed the live state*"
fails "reference three times high" {bias::mirror_ratios [currents 3 3 3 3] $nominal i(vdac) $outputs} "*missed the live state*"
fails "reversed reference" {bias::mirror_ratios [currents 1 1 1 -1] $nominal i(vdac) $outputs} "*missed the live state*"
fails "missing output" {bias::mirror_ratios [dict remove [currents 1 1 1 1] i(vbuf)] $nominal i(vdac) $outputs} "*no current i(vbuf)*"
fails "missing reference" {bias::mirror_ratios [dict remove [currents 1 1 1 1] i(vdac)] $nominal i(vdac) $outputs} "*no current i(vdac)*"
fails "missing design current" {bias::mirror_ratios [currents 1 1 1 1] [dict remove $nominal i(vpullup)] i(vdac) $outputs} "*no design current for i(vpullup)*"
fails "not a number" {bias::mirror_ratios [dict replace [currents 1 1 1 1] i(vpixel) nan] $nominal i(vdac) $outputs} "*not a current*"
fails "reference not a number" {bias::mirror_ratios [dict replace [currents 1 1 1 1] i(vdac) nan] $nominal i(vdac) $outputs} "*not a current*"

puts "bench script"

# Run the script on a printed operating point
proc run_script {text} {
    global root scratch env
    set handle [open [file join $scratch bias_op.txt] w]
    puts -nonewline $handle $text
    close $handle
    set saved [array get env]
    set env(SIGNOFF_DIR) $scratch
    set code [catch {exec tclsh [file join $root benches bias.tcl] 2>@1} output]
    array unset env SIGNOFF_DIR
    array set env $saved
    return [list $code $output]
}

lassign [run_script "i(vpixel) = 6.4e-07\ni(vpullup) = 4.8e-06\ni(vbuf) = 1.0e-07\ni(vdac) = 2.0e-08\n"] code output
report "half pixel current prints" [expr {$code == 0}] $output
report "pixel_ratio printed as 0.5" [regexp -line {^pixel_ratio = 0\.5000$} $output] $output
report "pullup_ratio printed as 1" [regexp -line {^pullup_ratio = 1\.0000$} $output] $output
report "buffer_ratio printed as 1" [regexp -line {^buffer_ratio = 1\.0000$} $output] $output
report "reference printed in nA" [regexp -line {^dac_current_na = 20$} $output] $output

lassign [run_script "i(vpixel) = 1.28e-06\ni(vpullup) = 4.8e-06\ni(vbuf) = 1.0e-07\n"] code output
report "missing reference fails the run" [expr {$code != 0 && ![string match "*_ratio =*" $output]}] $output

lassign [run_script "i(vpixel) = 1.28e-06\ni(vpullup) garbled\ni(vbuf) = 1.0e-07\ni(vdac) = 2.0e-08\n"] code output
report "garbled line fails the run" [expr {$code != 0 && ![string match "*_ratio =*" $output]}] $output

lassign [run_script ""] code output
report "empty file fails the run" [expr {$code != 0 && ![string match "*_ratio =*" $output]}] $output

file delete [file join $scratch bias_op.txt]
set saved [array get env]
set env(SIGNOFF_DIR) $scratch
set code [catch {exec tclsh [file join $root benches bias.tcl] 2>@1} output]
array set env $saved
report "missing file fails the run" [expr {$code != 0 && ![string match "*_ratio =*" $output]}] $output

file delete -force $scratch
finish
