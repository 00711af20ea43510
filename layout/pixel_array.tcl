# GASPIX pixel array layout

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# Delete the last run's cells, which Magic would otherwise read back
foreach stale [glob -nocomplain *.mag *.gds] {
    file delete $stale
}
puts "pixel_array.tcl: drawing in [pwd]"

set pitch 20.0
set rows 8
set columns 8

# Draw in microns
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc center_box {x y width height} {
    box values [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
}

proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

proc mcon {x y} {
    center_box $x $y 0.17 0.17
    sky130::mcon_draw vert
}

# Draw via1 with the wider metal1 enclosure above and below
proc via1 {x y} {
    center_box $x $y 0.26 0.26
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    center_box $x $y 0.28 0.28
    sky130::via2_draw
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# Stack metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw straight wires along x or y
proc wire_x {layer y x0 x1 {width 0.23}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc wire_y {layer x y0 y1 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Draw one device with the kit's procedure into a cell of its own, centred on 0 0
proc device {name kind parameters} {
    load $name -silent
    box values 0 0 0 0
    set all [dict merge [sky130::${kind}_defaults] $parameters]
    sky130::${kind}_draw $all
    save $name
    puts "pixel_array.tcl: device $name ($kind [dict get $all w]/[dict get $all l] nf [dict get $all nf] m [dict get $all m])"
}

proc place {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name child 0 0
}

# Draw the devices
# The pair and the mirror take two fingers a device for their common
# centroids, W=1.5 and W=0.75. Half-width gate contacts leave room for the
# diffusion straps to pass between them.
device pixel_pair sky130_fd_pr__pfet_01v8 {w 1.5 l 2 nf 6 guard 1 polycov 50 viagate 50 full_metal 0}
device pixel_mirror sky130_fd_pr__nfet_01v8 {w 0.75 l 4 nf 2 m 2 guard 1 polycov 50 viagate 50 full_metal 0}
device pixel_tail sky130_fd_pr__pfet_01v8 {w 1 l 4 nf 1 guard 1 polycov 50 viagate 50 full_metal 0}
device pixel_reset sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 guard 0 polycov 50 viagate 50}
device pixel_pull sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0}

# Pixel geometry, from the kit's finger pitch of L + 0.29 um
set xc 10.0
set mirror_y 2.58
set mirror_row_top [expr {$mirror_y + 0.92}]
set mirror_row_bottom [expr {$mirror_y - 0.92}]
set pair_y 7.1
set tail_x 5.565
set tail_y 11.9
set reset_x 11.5
set reset_y 10.2
set row_pull_y 15.0
set col_pull_y 16.52

set mirror_pitch 4.29
set pair_pitch 2.29
set island_offset 4.86
proc island {side} {
    expr {$side eq "left" ? $::xc - $::island_offset : $::xc + $::island_offset}
}
proc mirror_strip {side j} {expr {[island $side] + ($j - 1) * $::mirror_pitch}}
proc mirror_gate {side i} {expr {[island $side] + ($i - 0.5) * $::mirror_pitch}}
proc pair_strip {j} {expr {$::xc + ($j - 3) * $::pair_pitch}}
proc pair_gate {i} {expr {$::xc + ($i - 2.5) * $::pair_pitch}}

# Line positions inside the pixel
set vdd_y [expr {$tail_y + 1.33}]
set row_y $row_pull_y
set col_x 19.2
set vbp_x $tail_x
set vth_x 8.6
set rst_x $reset_x
set out_x $xc

# Place the devices
load pixel_tile -silent
place pixel_mirror [island left] $mirror_y
place pixel_mirror [island right] $mirror_y
place pixel_pair $xc $pair_y
place pixel_tail $tail_x $tail_y
place pixel_reset $reset_x $reset_y
place pixel_pull $xc $row_pull_y
place pixel_pull $xc $col_pull_y

# Mirror, rows A B over B A
# Each row is two islands with the dummies at their source ends, so every
# dummy has gate, drain and source on vss, and the drains meet in the middle,
# where the rows cross over.
set ring_bottom [expr {$mirror_y - 2.08}]
set ring_top [expr {$mirror_y + 2.08}]
set top_pad [expr {$mirror_row_top + 0.65}]
set bottom_pad [expr {$mirror_row_bottom - 0.65}]
set left_source [mirror_strip left 1]
set right_source [mirror_strip right 1]
set left_drain [mirror_strip left 2]
set right_drain [mirror_strip right 0]
foreach y [list $mirror_row_top $mirror_row_bottom] pad [list $top_pad $bottom_pad] {
    # Short the dummies to the sources
    wire_x m1 $y [mirror_strip left 0] $left_source
    wire_x m1 $y $right_source [mirror_strip right 2]
    wire_y m1 [mirror_gate left 0] [expr {min($y, $pad)}] [expr {max($y, $pad)}]
    wire_y m1 [mirror_gate right 1] [expr {min($y, $pad)}] [expr {max($y, $pad)}]
}
# Take the sources down to the lower guard ring
foreach x [list $left_source $right_source] {
    wire_y m1 $x $ring_bottom $mirror_row_top
    mcon $x $ring_bottom
}
# Join the gates of both rows between the rows
foreach x [list [mirror_gate left 1] [mirror_gate right 0]] {
    wire_y m1 $x [expr {$mirror_row_bottom + 0.65 - 0.115}] [expr {$mirror_row_top - 0.65 + 0.115}] 0.6
}
# Connect diode A, on the left in the upper row and on the right in the lower row
wire_y m1 $left_drain $mirror_row_top $top_pad
wire_x m1 $top_pad [expr {[pair_strip 1] - 0.115}] [mirror_gate right 0]
wire_y m1 $right_drain $bottom_pad $mirror_row_bottom
wire_x m1 $bottom_pad $right_drain [mirror_gate right 0]
# Cross out over in the middle on metal3
set out_upper [expr {$mirror_y + 0.25}]
set out_lower [expr {$mirror_y - 0.25}]
wire_y m1 $right_drain [expr {$out_upper - 0.16}] $mirror_row_top
wire_y m1 $left_drain $mirror_row_bottom [expr {$out_lower + 0.16}]
stack $right_drain $out_upper
stack $left_drain $out_lower
rect m3 [expr {$left_drain - 0.19}] [expr {$out_lower - 0.19}] [expr {$right_drain + 0.19}] [expr {$out_upper + 0.19}]
# Tie the guard ring to the vss line on the pixel's lower edge
foreach x {2.0 7.0 13.0 18.0} {
    mcon $x $ring_bottom
    via1 $x [expr {$ring_bottom - 0.05}]
}

# Input pair, A B B A with a dummy at each end
set pair_top_pad [expr {$pair_y + 1.07}]
set pair_bottom_pad [expr {$pair_y - 1.07}]
set pair_ring_top [expr {$pair_y + 1.58}]
set pair_ring_bottom [expr {$pair_y - 1.58}]
set pair_bar [expr {$pair_y + 0.2}]
wire_x m1 $pair_bar [pair_strip 0] [pair_strip 1]
wire_x m1 $pair_bar [pair_strip 5] [pair_strip 6]
# Join the drains of the pd side
set pair_mirror_track [expr {$pair_y - 0.4}]
via1 [pair_strip 1] $pair_mirror_track
via1 [pair_strip 5] $pair_mirror_track
wire_x m2 $pair_mirror_track [pair_strip 1] [pair_strip 5] 0.26
# Take them down to the mirror's diode
wire_y m1 [pair_strip 1] $top_pad $pair_y
# Take out up from the shared drain of the vth side
set pair_out_track [expr {$pair_y + 0.4}]
stack $out_x $pair_out_track
wire_y m3 $out_x $out_upper $pair_out_track 0.4
# Tie the sources to the guard ring, which is tail, and the dummy gates to their drains
foreach j {2 4} {
    wire_y m1 [pair_strip $j] $pair_y $pair_ring_top
    mcon [pair_strip $j] $pair_ring_top
}
foreach i {0 5} {
    wire_y m1 [pair_gate $i] $pair_bar $pair_top_pad
}
# Join the pd gates at their top contacts
via1 [pair_gate 1] $pair_top_pad
via1 [pair_gate 4] $pair_top_pad
wire_x m2 $pair_top_pad [pair_gate 1] [pair_gate 4] 0.26
# Join the vth gates at their bottom contacts
wire_x m1 $pair_bottom_pad [pair_gate 2] [pair_gate 3]
stack $vth_x $pair_bottom_pad

# Tail, drain to the pair's guard ring and source to vdd
set tail_source [expr {$tail_x - 2.145}]
set tail_drain [expr {$tail_x + 2.145}]
wire_y m1 $tail_drain $pair_ring_top $tail_y
wire_y m1 $tail_source $tail_y $vdd_y
mcon $tail_source $vdd_y
via1 $tail_source $vdd_y
foreach x [list [expr {$tail_x - 1.0}] [expr {$tail_x + 1.0}]] {
    mcon $x $vdd_y
    via1 $x $vdd_y
}
stack $vbp_x [expr {$tail_y - 0.82}]

# Reset, drain to pd and gate to rst
set reset_drain [expr {$reset_x - 0.645}]
set reset_source [expr {$reset_x + 0.645}]
wire_y m1 $out_x $pair_top_pad $reset_y
wire_x m1 $reset_y $out_x $reset_drain
via1 $out_x $pair_top_pad
stack $rst_x [expr {$reset_y + 0.485}]

# Pull-downs, gates joined between the two devices
set pull_source [expr {$xc + 0.22}]
set pull_drain [expr {$xc - 0.22}]
wire_y m1 $xc [expr {$row_pull_y + 0.485}] [expr {$col_pull_y - 0.485}] 0.29
set pull_gate_y [expr {($row_pull_y + $col_pull_y) / 2.0}]
# Widen the unused outer gate contacts to the minimum metal1 area
wire_y m1 $xc [expr {$row_pull_y - 0.485 - 0.2}] [expr {$row_pull_y - 0.485 + 0.115}] 0.29
wire_y m1 $xc [expr {$col_pull_y + 0.485 - 0.115}] [expr {$col_pull_y + 0.485 + 0.2}] 0.29
stack $xc $pull_gate_y
wire_y m3 $out_x $pair_out_track $pull_gate_y 0.4
via1 $pull_drain $col_pull_y
wire_x m2 $col_pull_y $pull_drain $col_x 0.26
rect m2 [expr {$col_x - 0.19}] [expr {$col_pull_y - 0.19}] [expr {$col_x + 0.19}] [expr {$col_pull_y + 0.19}]

# Run vss from the reset source to the upper edge, with substrate taps
wire_y m1 $reset_source $reset_y [expr {$pitch - 0.1}]
wire_x m1 $row_pull_y $pull_source $reset_source
wire_x m1 $col_pull_y $pull_source $reset_source
via1 $reset_source [expr {$pitch - 0.25}]
foreach y [list [expr {$reset_y + 1.1}] [expr {$col_pull_y + 1.9}]] {
    center_box $reset_source $y 0.17 0.6
    sky130::subconn_draw
    mcon $reset_source $y
}

# Name the inner nets
foreach {name layer x y} [list \
        out m3 $out_x $pair_out_track \
        mirror m2 $xc $pair_mirror_track \
        tail m1 $tail_drain [expr {$pair_ring_top + 1.0}]] {
    tag $name $layer $x $y
}
save pixel_tile
puts "pixel_array.tcl: pixel tile done"

# Step the pixel into the array
load pixel_array -silent
set width [expr {$columns * $pitch}]
set height [expr {$rows * $pitch}]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $pitch}]
        set y0 [expr {$r * $pitch}]
        place pixel_tile $x0 $y0
        identify x_r${r}_c${c}
        # Join the pull-downs to their row and column lines
        via1 [expr {$x0 + $pull_drain}] [expr {$y0 + $row_pull_y}]
        via2 [expr {$x0 + $col_x}] [expr {$y0 + $col_pull_y}]
        # Label the photodiode pin
        set index [expr {$r * $columns + $c}]
        rect m2 [expr {$x0 + 7.0}] [expr {$y0 + $pair_top_pad - 0.13}] [expr {$x0 + 8.0}] [expr {$y0 + $pair_top_pad + 0.13}]
        tag pd$index m2 [expr {$x0 + 7.5}] [expr {$y0 + $pair_top_pad}]
    }
}
puts "pixel_array.tcl: placed [expr {$rows * $columns}] pixels"

# Draw the horizontal lines, joined by spines at the left edge
set right [expr {$width + 1.0}]
set vss_spine -2.5
set vdd_spine -1.5
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $pitch}]
    wire_x m2 $y [expr {$vss_spine - 0.3}] $right 0.7
    via2 $vss_spine $y
}
wire_y m3 $vss_spine -0.35 [expr {$rows * $pitch + 0.35}] 0.6
tag vss m3 $vss_spine [expr {$rows * $pitch / 2.0}]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$r * $pitch}]
    wire_x m2 [expr {$y0 + $vdd_y}] [expr {$vdd_spine - 0.3}] $right 0.5
    via2 $vdd_spine [expr {$y0 + $vdd_y}]
    wire_x m2 [expr {$y0 + $row_y}] -3.5 $right 0.3
    tag row_n$r m2 -3.5 [expr {$y0 + $row_y}]
}
wire_y m3 $vdd_spine [expr {$vdd_y - 0.3}] [expr {($rows - 1) * $pitch + $vdd_y + 0.3}] 0.6
tag vdd m3 $vdd_spine [expr {$rows * $pitch / 2.0}]

# Draw the vertical lines, joined by bars at the bottom edge
set top [expr {$height + 1.0}]
set bars [dict create vth -1.5 rst -2.5 vbp_pixel -3.5]
foreach {name x} [list vth $vth_x rst $rst_x vbp_pixel $vbp_x] {
    set bar [dict get $bars $name]
    wire_x m2 $bar -1.0 $right 0.4
    tag $name m2 -1.0 $bar
    for {set c 0} {$c < $columns} {incr c} {
        set line_x [expr {$c * $pitch + $x}]
        wire_y m3 $line_x [expr {$bar - 0.2}] $top 0.4
        via2 $line_x $bar
    }
}
for {set c 0} {$c < $columns} {incr c} {
    set line_x [expr {$c * $pitch + $col_x}]
    wire_y m3 $line_x -5.0 $top 0.4
    tag col_n$c m3 $line_x -5.0
}
puts "pixel_array.tcl: lines drawn"

# Write the cells and the GDS
save pixel_array
gds write pixel_array.gds
puts "pixel_array.tcl: wrote [file join [pwd] pixel_array.gds]"
quit -noprompt
