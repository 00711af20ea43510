# ready edge into the centroid reset tree

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches decks.tcl]
source [file join $root benches edges.tcl]

proc fail {message} {
    puts stderr "ready_edge: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {decks::slurp $path} text]} { fail $text }
    return $text
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_RAMP_US PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set ramp_us $env(SIGNOFF_RAMP_US)
if {![string is double -strict $ramp_us] || $ramp_us <= 0} { fail "ramp_us '$ramp_us' is not a positive number" }
set leaf_cells {pixel pixel_array line_receiver trim_dac threshold_buffer bias_generator}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]

# Judge logic states against the local supply once it reaches 0.5 V, below
# which the cells' outputs sit between the rails
set low 0.3
set high 0.7
set floor 0.5

proc inline {path} {
    global root leaf_cells
    if {[catch {decks::inline $path $root $leaf_cells} text]} { fail $text }
    return $text
}

# Read the generated tree and its clear path
# The path runs from the ready port through its input cell to clear_n and its
# buffered copies. Every cell on it is non-inverting, so each net is low while
# ready is low, which the bench checks.
set tree [inline [file join $root benches reset_tree.sp]]
if {![regexp -line {^\.subckt reset_tree ready rst_n vpwr_ready vdd vss$} $tree]} {
    fail "reset_tree.sp has no ready port, regenerate it with tools/reset_tree.tcl after make flow"
}
if {![regexp -line {^\* Clear path from ready: ready (.+)$} $tree -> outputs]} {
    fail "reset_tree.sp names no clear path from ready, regenerate it with tools/reset_tree.tcl after make flow"
}
if {[llength $outputs] < 2 || [lindex $outputs 1] ne "clear_n"} {
    fail "the clear path from ready is '$outputs', not the input cell's output then clear_n"
}
foreach net [concat ready $outputs] {
    if {![regexp -line "^cwire_$net $net " $tree]} {
        fail "reset_tree.sp has no wire on net $net, regenerate it with tools/reset_tree.tcl after make flow"
    }
}
set input_net [lindex $outputs 0]

# Extract the tree's cells from the kit's layout
# The kit's SPICE netlist gives no junction areas, so take each cell from its
# own layout with areas and parasitic capacitance, and check that it holds
# the same devices.
set cells [lsort -unique [regexp -all -inline -line {sky130_fd_sc_hd__\w+$} $tree]]
if {[llength $cells] == 0} { fail "reset_tree.sp instantiates no kit cell" }
puts "ready_edge: extracting [join $cells {, }] from the kit's layout"
set handle [open [file join $folder extract_cells.tcl] w]
puts $handle "addpath [file join $kit mag]"
foreach cell $cells {
    puts $handle "load $cell\nselect top cell\nextract do local\nextract all"
    puts $handle "ext2spice lvs\next2spice cthresh 0\next2spice format ngspice\next2spice -o $cell.spice"
}
puts $handle "quit -noprompt"
close $handle
set here [pwd]
cd $folder
set failed [catch {exec magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
    extract_cells.tcl < /dev/null > extract_cells.log 2>@1} message]
cd $here
if {$failed} { fail "magic failed, see extract_cells.log: $message" }

set kit_spice [read_text [file join $kit spice sky130_fd_sc_hd.spice]]
set extracted ""
foreach cell $cells {
    set text [read_text [file join $folder $cell.spice]]
    if {![regexp "\\.subckt $cell .*?\\.ends" $kit_spice kit_cell]} { fail "the kit's SPICE netlist has no $cell" }
    if {[catch {edges::same_devices $kit_cell $text} message]} { fail "$cell: $message" }
    append extracted [edges::drop_empty_capacitors $text] \n
}

# Write the deck
# The fixture ties trim_test low and loads ready with its wire; the tree adds
# the input cell's pin and the routed wire of the port.
set probes [list v(vdd) v(por) v(ready) {*}[lmap net $outputs {string cat v(xtree. $net )}] i(vready_cell)]
set deck [file join $folder ready_edge.sp]
set handle [open $deck w]
puts $handle "GASPIX ready edge into the reset tree"
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts $handle [inline [file join $root benches photodiode.sp]]
puts $handle ".param ramp_us = $ramp_us"
puts $handle [inline [file join $root benches bias_fixture.sp]]
puts $handle $tree
puts $handle $extracted
puts $handle "* Centroid logic on the macro supply, with rst_n released"
puts $handle "xtree ready rst_n vpwr_ready vdd 0 reset_tree"
puts $handle "vready_cell vdd vpwr_ready 0"
puts $handle "rrst_n vdd rst_n 1k"

# Pace the steps after the ramp
# The sine drives its own capacitor alone. It holds the steps after the ramp
# to a few tenths of a microsecond, so that the step control sees por and the
# release timer start to move. After a 1 ms ramp, steps of 1 us let one 18 ns
# step cross the start of an edge.
puts $handle "vpace pace 0 sin(0 1 125k [expr {$ramp_us * 1e-6}] 0)"
puts $handle "cpace pace 0 1p"

# Copy the release timer's trigger output, ready's driver and each measured
# net onto a 1 pF capacitor of its own through an ideal amplifier, which loads
# nothing. These nodes hold a few femtocoulombs, near the default chgtol of
# 10 fC, so the step control hardly saw them move: one step of 3.3 to 11 ns
# crossed the whole release of ready at tt, ss_cold and ff_hot, with chgtol =
# 1e-16 as well. The copies' charge is large, so their local error holds the
# steps to tens of picoseconds as the trigger turns and across every edge of
# these nets, and nowhere else.
set timer_nodes {settled readyb}
set netlist [read_text $env(SIGNOFF_NETLIST)]
if {![regexp -nocase {(?w)^\.subckt bias_generator .*?^\.ends} $netlist generator]} { fail "the netlist has no bias_generator" }
foreach node $timer_nodes {
    if {![regexp -line -nocase "^x\\S*\\s(.*\\s)?$node\\s" $generator]} {
        fail "bias_generator has no node $node, which the bench paces its steps by"
    }
}
# The copies are held at zero through the ramp and brought in over 1 us after
# it, because there these nets only follow the supply and the copies cost a
# fifth of the ramp's iterations.
puts $handle [format "vpace_gate pace_gate 0 pwl(0 0 %g 0 %g 1)" [expr {$ramp_us * 1e-6}] [expr {($ramp_us + 1) * 1e-6}]]
foreach net [concat [lmap node $timer_nodes {string cat xbias. $node}] ready [lmap net $outputs {string cat xtree. $net}]] {
    set copy [string map {. _} $net]
    puts $handle "bpace_$copy pace_$copy 0 v = v($net) * v(pace_gate)"
    puts $handle "cpace_$copy pace_$copy 0 1p"
}

# Tighten the step control, because at the default tolerances a single step
# of several nanoseconds crossed a cell's whole output edge. Print times to
# 15 digits, because the steps across an edge are a few picoseconds at 1 ms.
puts $handle ".nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.8"
puts $handle ".option method=gear reltol=1e-4 trtol=1"
puts $handle ".control\nset num_threads=1\nset numdgt=14\nsave [join $probes]"

# Stop once ready has risen and then run on for the margin, and no sooner than
# the margin after the ramp's end. The limit of 150 us past the ramp holds
# the release at ss_cold on a 10 us ramp, 132.4 us from the start; a run that
# reaches it without a release fails in the measurement below. The deck adds
# 0.1 us to the margin, because ngspice substitutes the stop time with six
# digits, which cut 4 ns from the margin after a 1 ms ramp.
set limit [expr {($ramp_us + 150) * 1e-6}]
set ramp_end [expr {$ramp_us * 1e-6}]
set run_on [expr {$edges::margin + 0.1e-6}]
puts $handle [format "stop when v(ready) > %g" [expr {0.9 * $env(SIGNOFF_VDD)}]]
# Cap the step at 0.109 us on a 10 us ramp and at 2 us on a 1 ms ramp, where
# the supply moves 3.6 mV a step. After the ramp the pace sets the steps.
puts $handle [format "tran 1n %g 0 %g" $limit [expr {max(0.1e-6 + $ramp_us * 0.9e-9, $ramp_us * 2e-9)}]]
puts $handle "let risen = time\[length(time) - 1\]"
puts $handle [format "if risen lt %g" $limit]
puts $handle "  delete all"
puts $handle [format "  let run_end = risen + %g" $run_on]
puts $handle [format "  if run_end lt %g\n    let run_end = %g\n  end" [expr {$ramp_end + $run_on}] [expr {$ramp_end + $run_on}]]
puts $handle "  stop when time = \$&run_end\n  resume\nend"
puts $handle "set wr_singlescale\nset wr_vecnames\nwrdata ready_edge.txt [join $probes]\n.endc\n.end"
close $handle

# Run ngspice
puts "ready_edge: [format %g $ramp_us] us ramp at $env(SIGNOFF_VDD) V and $env(SIGNOFF_TEMP) C"
set start [clock seconds]
cd $folder
set failed [catch {exec ngspice -b $deck > ready_edge.log 2> ready_edge.notes} message]
cd $here
if {$failed} { fail "ngspice failed: $message" }
set text [read_text [file join $folder ready_edge.log]][read_text [file join $folder ready_edge.notes]]
if {[regexp -line {^.*(Error|error:).*$} $text line]} { fail $line }
puts "ready_edge: simulated in [expr {[clock seconds] - $start}] s"

if {[catch {
    lassign [measure::read_table [file join $folder ready_edge.txt]] names table
    if {$names ne [list time {*}$probes]} { error "ready_edge.txt holds $names, not time $probes" }
    set times [dict get $table time]
    set vdd [dict get $table v(vdd)]
    set ready [dict get $table v(ready)]
    set current [dict get $table i(vready_cell)]
    set edges {}

    # Find por's release, from which the release wait runs
    set states [edges::states $times [dict get $table v(por)] $vdd $low $high $floor]
    lassign [edges::last_edges $states] - por_release_at

    # Find the ready edges at the port: its rise at the release, and its fall
    # at power-up if it starts high once the supply reaches the floor. ready
    # is asserted low, and the bias generator may hold it low from the floor.
    set states [edges::states $times $ready $vdd $low $high $floor]
    set input_extra [edges::extra_transitions $states low]
    lassign [edges::last_edges $states] fall_at release_at
    edges::check_margin $times [expr {max($release_at, $ramp_end)}]
    lassign [edges::transition $times $ready $vdd $release_at rise] release_in release_begin release_end
    lappend edges [list "ready rise" $release_begin $release_end]
    set floor_at [lindex $states 0]
    set middle [expr {$fall_at eq "" ? ($floor_at + $release_at) / 2.0 : ($fall_at + $release_at) / 2.0}]
    set powerup_falls 0
    if {$fall_at ne ""} {
        lassign [edges::transition $times $ready $vdd $fall_at fall] fall_in fall_begin fall_end
        lappend edges [list "ready fall" $fall_begin $fall_end]
        incr powerup_falls
    }

    # Take ready's highest level against the supply from the floor to the
    # start of its release
    set peak 0.0
    foreach time $times value $ready level $vdd {
        if {$time >= $release_begin} { break }
        if {$level >= $floor} { set peak [expr {max($peak, $value / $level)}] }
    }

    # Follow each net through both edges
    # A net low from the floor has no fall at power-up; the supply at which
    # the last net of the path is low is the supply from which the clear holds.
    set extra 0
    set assert_changes 0
    set release_changes 0
    set assert_supply 0.0
    set reset_assert ""
    set reset_release 0.0
    set assert_out ""
    foreach net $outputs {
        set values [dict get $table v(xtree.$net)]
        set states [edges::states $times $values $vdd $low $high $floor]
        if {[catch {edges::extra_transitions $states low} count]} { error "$net: $count" }
        incr extra $count
        set assert_changes [expr {max($assert_changes, [edges::changes $states [lindex $times 0] $middle])}]
        set release_changes [expr {max($release_changes, [edges::changes $states $middle [lindex $times end]])}]
        lassign [edges::last_edges $states] assert_at out_release_at
        set low_from [expr {$assert_at eq "" ? [lindex $states 0] : $assert_at}]
        if {!($low_from < $middle && $out_release_at > $middle)} {
            error "$net is not low while ready is low"
        }
        set assert_supply [expr {max($assert_supply, [measure::value_at $times $vdd $low_from])}]
        if {$assert_at ne ""} {
            lassign [edges::transition $times $values $vdd $assert_at fall] assert_width begin end
            lappend edges [list "$net fall" $begin $end]
            incr powerup_falls
        }
        lassign [edges::transition $times $values $vdd $out_release_at rise] release_width begin end
        lappend edges [list "$net rise" $begin $end]
        if {$net eq $input_net} {
            if {$assert_at ne ""} { set assert_out $assert_width }
            set release_out $release_width
        } else {
            if {$assert_at ne ""} {
                set reset_assert [expr {$reset_assert eq "" ? $assert_width : max($reset_assert, $assert_width)}]
            }
            set reset_release [expr {max($reset_release, $release_width)}]
        }
    }

    # Take the input cell's supply current while each ready edge passes
    lassign [edges::window $times $current $release_begin $release_end] release_peak release_mean
    if {$fall_at ne ""} {
        lassign [edges::window $times $current $fall_begin $fall_end] assert_peak assert_mean
    }

    # Check that no step crosses more than half of an edge
    set coarse 0
    foreach edge $edges {
        lassign $edge name begin end
        set step [edges::longest_step $times $begin $end]
        if {$step > ($end - $begin) / 2.0} {
            puts stderr [format "ready_edge: a %.3g ns step crosses the %.3g ns %s at %.7g s" \
                [expr {$step * 1e9}] [expr {($end - $begin) * 1e9}] $name $begin]
            incr coarse
        }
    }
    if {$coarse > 0} { error "the record is too coarse to measure $coarse edges" }
} message]} {
    fail $message
}

# Print figures
# The power-up fall figures are printed only for the edges that the record holds.
puts [format "por_release_us = %.5g" [expr {$por_release_at * 1e6}]]
puts [format "ready_release_us = %.5g" [expr {$release_at * 1e6}]]
puts [format "release_wait_us = %.4g" [expr {($release_at - $por_release_at) * 1e6}]]
puts [format "ready_rise_ns = %.4g" [expr {$release_in * 1e9}]]
puts [format "ready_powerup_peak_pct = %.3g" [expr {$peak * 100}]]
puts [format "assert_supply_v = %.4g" $assert_supply]
puts "powerup_falls = $powerup_falls"
if {$fall_at ne ""} {
    puts [format "ready_fall_ns = %.4g" [expr {$fall_in * 1e9}]]
    puts [format "assert_peak_ua = %.4g" [expr {$assert_peak * 1e6}]]
    puts [format "assert_mean_ua = %.4g" [expr {$assert_mean * 1e6}]]
}
if {$assert_out ne ""} { puts [format "assert_out_ns = %.4g" [expr {$assert_out * 1e9}]] }
if {$reset_assert ne ""} { puts [format "assert_reset_ns = %.4g" [expr {$reset_assert * 1e9}]] }
puts "input_extra_transitions = $input_extra"
puts [format "out_transition_ns = %.4g" [expr {$release_out * 1e9}]]
puts [format "reset_transition_ns = %.4g" [expr {$reset_release * 1e9}]]
puts "assert_transitions = $assert_changes"
puts "release_transitions = $release_changes"
puts "extra_transitions = $extra"
puts [format "release_peak_ua = %.4g" [expr {$release_peak * 1e6}]]
puts [format "release_mean_ua = %.4g" [expr {$release_mean * 1e6}]]
