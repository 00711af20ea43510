# Offset seed record tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools record.tcl]
source [file join $root tools offset_seeds.tcl]
source [file join $root tests report.tcl]

puts "read_offset"
near "offset read from a log" [offset_seeds::read_offset "Circuit: x\noffset_mv = -5.790500000e+00\n"] -5.7905 1e-12
near "positive offset read" [offset_seeds::read_offset "offset_mv = 3.1564\nNote: done\n"] 3.1564 1e-12
fails "log without an offset" {offset_seeds::read_offset "vth_v = 0.35\n"} "*0 offset_mv lines*"
fails "log with two offsets" {offset_seeds::read_offset "offset_mv = 1\noffset_mv = 2\n"} "*2 offset_mv lines*"
fails "garbled offset" {offset_seeds::read_offset "offset_mv = 1.2.3\n"} "*not a number*"
fails "empty log" {offset_seeds::read_offset ""} "*0 offset_mv lines*"

puts "chi_square_quantile"
# Tables: 16.047 and 45.722 at 29 degrees, 73.361 and 128.422 at 99
near "lower quantile at 29" [offset_seeds::chi_square_quantile 0.025 29] 16.047 0.002
near "upper quantile at 29" [offset_seeds::chi_square_quantile 0.975 29] 45.722 0.002
near "lower quantile at 99" [offset_seeds::chi_square_quantile 0.025 99] 73.361 0.002
near "upper quantile at 99" [offset_seeds::chi_square_quantile 0.975 99] 128.422 0.002
fails "too few degrees" {offset_seeds::chi_square_quantile 0.975 5} "*too few*"
fails "unknown probability" {offset_seeds::chi_square_quantile 0.9 99} "*no normal quantile*"

puts "summarize"
# Twelve samples of +-2 mV about 1 mV: mean 1, sigma 2 sqrt(12/11)
set values {3 -1 3 -1 3 -1 3 -1 3 -1 3 -1}
lassign [offset_seeds::summarize $values] mean sigma low high
near "mean" $mean 1.0 1e-12
near "sigma" $sigma [expr {2.0 * sqrt(12.0 / 11.0)}] 1e-12
near "interval below" $low [expr {$sigma * sqrt(11.0 / [offset_seeds::chi_square_quantile 0.975 11])}] 1e-12
report "interval holds the sigma" [expr {$low < $sigma && $sigma < $high}] "$low $sigma $high"
near "interval above" $high [expr {$sigma * sqrt(11.0 / [offset_seeds::chi_square_quantile 0.025 11])}] 1e-12
lassign [offset_seeds::summarize [lmap value $values {expr {$value * 2}}]] - doubled
near "sigma doubles with the spread" $doubled [expr {2 * $sigma}] 1e-12
fails "too few samples" {offset_seeds::summarize {1 2 3}} "*too few*"

puts "estimate"
lassign [offset_seeds::estimate] pair mirror total
# 5.856 sqrt(2/6) and 3.356 sqrt(2/6)
near "pair part" $pair 3.3810 1e-3
near "mirror part" $mirror 1.9376 1e-3
near "sum in quadrature" $total 3.8969 1e-3

puts "worst"
report "larger sigma second" [expr {[offset_seeds::worst {tt 4.1 ss_cold 5.2}] eq "ss_cold"}] ""
report "larger sigma first" [expr {[offset_seeds::worst {ss_cold 5.2 tt 4.1}] eq "ss_cold"}] ""
fails "no corner" {offset_seeds::worst {}} "*no corner*"

finish
