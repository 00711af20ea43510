# por edge into the centroid reset tree

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches decks.tcl]
source [file join $root benches edges.tcl]

proc fail {message} {
    puts stderr "por_edge: $message"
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

# Nets of the reset tree, each with its level while por is high
set outputs {net9 high clear_n low net30 low}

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

# Check the generated tree
set tree [inline [file join $root benches reset_tree.sp]]
foreach {net level} $outputs {
    if {![regexp -line "^cwire_$net $net " $tree]} {
        fail "reset_tree.sp has no net $net, regenerate it with tools/reset_tree.tcl after make flow"
    }
}

# Extract the tree's cells from the kit's layout
# The kit's SPICE netlist gives no junction areas, so take each cell from its
# own layout with areas and parasitic capacitance, and check that it holds
# the same devices.
set cells [lsort -unique [regexp -all -inline -line {sky130_fd_sc_hd__\w+$} $tree]]
if {[llength $cells] == 0} { fail "reset_tree.sp instantiates no kit cell" }
puts "por_edge: extracting [join $cells {, }] from the kit's layout"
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
set probes [list v(vdd) v(por) {*}[lmap {net level} $outputs {string cat v(xtree. $net )}] i(vpor_cell)]
set deck [file join $folder por_edge.sp]
set handle [open $deck w]
puts $handle "GASPIX por edge into the reset tree"
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts $handle [inline [file join $root benches photodiode.sp]]
puts $handle ".param ramp_us = $ramp_us"
puts $handle [inline [file join $root benches bias_fixture.sp]]
puts $handle $tree
puts $handle $extracted
puts $handle "* Centroid logic on the macro supply, with rst_n released"
puts $handle "xtree por rst_n vpwr_por vdd 0 reset_tree"
puts $handle "vpor_cell vdd vpwr_por 0"
puts $handle "rrst_n vdd rst_n 1k"

# Pace the steps after the ramp
# The sine drives its own capacitor alone. It holds the steps after the ramp
# to a few tenths of a microsecond, so that the step control sees por start to
# fall. After a 1 ms ramp, steps of 1 us let one 18 ns step cross the start
# of the edge.
puts $handle "vpace pace 0 sin(0 1 125k [expr {$ramp_us * 1e-6}] 0)"
puts $handle "cpace pace 0 1p"

# Tighten the step control, because at the default tolerances a single step
# of several nanoseconds crossed the por cell's whole output edge.
puts $handle ".nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.8"
puts $handle ".option method=gear reltol=1e-4 trtol=1"
puts $handle ".control\nset num_threads=1\nsave [join $probes]"
puts $handle [format "tran 1n %g 0 %g" [expr {($ramp_us + 120) * 1e-6}] [expr {0.1e-6 + $ramp_us * 0.9e-9}]]
puts $handle "set wr_singlescale\nset wr_vecnames\nwrdata por_edge.txt [join $probes]\n.endc\n.end"
close $handle

# Run ngspice
puts "por_edge: [format %g $ramp_us] us ramp at $env(SIGNOFF_VDD) V and $env(SIGNOFF_TEMP) C"
set start [clock seconds]
cd $folder
set failed [catch {exec ngspice -b $deck > por_edge.log 2> por_edge.notes} message]
cd $here
if {$failed} { fail "ngspice failed: $message" }
set text [read_text [file join $folder por_edge.log]][read_text [file join $folder por_edge.notes]]
if {[regexp -line {^.*(Error|error:).*$} $text line]} { fail $line }
puts "por_edge: simulated in [expr {[clock seconds] - $start}] s"

if {[catch {
    lassign [measure::read_table [file join $folder por_edge.txt]] names table
    if {$names ne [list time {*}$probes]} { error "por_edge.txt holds $names, not time $probes" }
    set times [dict get $table time]
    set vdd [dict get $table v(vdd)]
    set por [dict get $table v(por)]
    set current [dict get $table i(vpor_cell)]
    set edges {}

    # Find the por edges at the port
    set states [edges::states $times $por $vdd $low $high $floor]
    set input_extra [edges::extra_transitions $states high]
    lassign [edges::last_edges $states] rise_at release_at
    if {$rise_at eq ""} { error "por is high from the moment the supply reaches $floor V" }
    set middle [expr {($rise_at + $release_at) / 2.0}]
    lassign [edges::transition $times $por $vdd $rise_at rise] rise_in rise_begin rise_end
    lassign [edges::transition $times $por $vdd $release_at fall] release_in release_begin release_end
    lappend edges [list "por rise" $rise_begin $rise_end] [list "por fall" $release_begin $release_end]

    # Follow each net through both edges
    set extra 0
    set rise_changes 0
    set release_changes 0
    set reset_assert 0.0
    set reset_release 0.0
    foreach {net asserted} $outputs {
        set values [dict get $table v(xtree.$net)]
        set states [edges::states $times $values $vdd $low $high $floor]
        incr extra [edges::extra_transitions $states $asserted]
        set rise_changes [expr {max($rise_changes, [edges::changes $states [lindex $times 0] $middle])}]
        set release_changes [expr {max($release_changes, [edges::changes $states $middle [lindex $times end]])}]
        lassign [edges::last_edges $states] assert_at out_release_at
        if {$assert_at eq ""} { error "$net is asserted from the moment the supply reaches $floor V" }
        set asserting [expr {$asserted eq "high" ? "rise" : "fall"}]
        set releasing [expr {$asserted eq "high" ? "fall" : "rise"}]
        lassign [edges::transition $times $values $vdd $assert_at $asserting] assert_width begin end
        lappend edges [list "$net $asserting" $begin $end]
        lassign [edges::transition $times $values $vdd $out_release_at $releasing] release_width begin end
        lappend edges [list "$net $releasing" $begin $end]
        if {$net eq "net9"} {
            set assert_supply [measure::value_at $times $vdd $assert_at]
            set rise_out $assert_width
            set release_out $release_width
        } else {
            set reset_assert [expr {max($reset_assert, $assert_width)}]
            set reset_release [expr {max($reset_release, $release_width)}]
        }
    }

    # Take the por cell's supply current while each input edge passes
    lassign [edges::window $times $current $rise_begin $rise_end] rise_peak rise_mean
    lassign [edges::window $times $current $release_begin $release_end] release_peak release_mean

    # Check that no step crosses more than half of an edge
    set coarse 0
    foreach edge $edges {
        lassign $edge name begin end
        set step [edges::longest_step $times $begin $end]
        if {$step > ($end - $begin) / 2.0} {
            puts stderr [format "por_edge: a %.3g ns step crosses the %.3g ns %s at %.7g s" \
                [expr {$step * 1e9}] [expr {($end - $begin) * 1e9}] $name $begin]
            incr coarse
        }
    }
    if {$coarse > 0} { error "the record is too coarse to measure $coarse edges" }
} message]} {
    fail $message
}

# Print figures
puts [format "por_release_us = %.5g" [expr {$release_at * 1e6}]]
puts [format "assert_supply_v = %.4g" $assert_supply]
puts "input_extra_transitions = $input_extra"
puts [format "rise_in_ns = %.4g" [expr {$rise_in * 1e9}]]
puts [format "release_in_ns = %.4g" [expr {$release_in * 1e9}]]
puts [format "rise_out_ns = %.4g" [expr {$rise_out * 1e9}]]
puts [format "rise_reset_ns = %.4g" [expr {$reset_assert * 1e9}]]
puts [format "out_transition_ns = %.4g" [expr {$release_out * 1e9}]]
puts [format "reset_transition_ns = %.4g" [expr {$reset_release * 1e9}]]
puts "rise_transitions = $rise_changes"
puts "release_transitions = $release_changes"
puts "extra_transitions = $extra"
puts [format "rise_peak_ua = %.4g" [expr {$rise_peak * 1e6}]]
puts [format "rise_mean_ua = %.4g" [expr {$rise_mean * 1e6}]]
puts [format "release_peak_ua = %.4g" [expr {$release_peak * 1e6}]]
puts [format "release_mean_ua = %.4g" [expr {$release_mean * 1e6}]]
