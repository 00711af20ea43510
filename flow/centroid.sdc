# Centroid logic constraints

current_design centroid

# Capture strobe
# Its high time is the metastability resolution time of the first rank, at least 100 ns, so the shortest strobe is
# timed: 200 ns with 100 ns high. The first rank takes the rising edge and the second rank the falling one.
set capture_period 200.0
set capture_high 100.0
create_clock -name capture -period $capture_period -waveform [list 0.0 $capture_high] [get_ports capture]
set_clock_uncertainty -setup 0.2 [get_clocks capture]
set_clock_uncertainty -hold 0.05 [get_clocks capture]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks capture]
}

# Drivers and loads
set hit_lines [get_ports {row_hit[*] col_hit[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {capture rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $hit_lines
set_load 0.02 [all_outputs]

# Bound the edge on ready, which the bias generator drives through two minimum-length inverters with the routed tree's
# loads. The ready_edge bench measures its 10-90% rise at the release at 0.19 to 0.40 ns (ff_hot to ss_cold, 10 us and
# 1 ms ramps), and ready is held low from the moment the supply reaches 0.5 V, so it has no fall at power-up. The bound
# is 1.5 times the slowest edge, for the wiring of the drawn block, and below the input buffer's 1.5 ns Liberty limit,
# which is a 20-80% figure.
set_input_transition 0.6 [get_ports ready]

# Derate every cell and net delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Nominal input clock
# Every input other than capture is asynchronous to it. Each gets capture as a nominal clock, so that its paths are
# checked at all, and the bounds below replace the cycle that this would imply.
set async_inputs [get_ports {row_hit[*] col_hit[*] rst_n ready}]
set_input_delay 0.0 -clock capture $async_inputs

# Asynchronous hit lines
# row_hit and col_hit change at any time against capture, so the first rank may go metastable and resolves during
# the high time. The bound keeps the lines' paths into the first rank short, and hold has no meaning for them.
set_max_delay 2.0 -ignore_clock_latency -from $hit_lines
set_false_path -hold -from $hit_lines

# Asynchronous clears
# rst_n and ready clear both ranks at any time, and a release while capture is high reloads nothing because the
# captured flag holds the second rank. The bound keeps the clear paths short, and removal has no meaning for them.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {rst_n ready}]
set_false_path -hold -from [get_ports {rst_n ready}]

# Outputs
# The reader takes the codes and flags from 20 ns after capture falls until its next fall, so they must settle
# within 20 ns and must not change before the falling edge.
set_output_delay -max [expr {$capture_period - 20.0}] -clock capture -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock capture -clock_fall [all_outputs]
