# Trip photocurrent after trim

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches decks.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "trip: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set supply $env(SIGNOFF_VDD)
set leaf_cells {pixel pixel_array line_receiver trim_dac threshold_buffer bias_generator}

# Inline a bench file, failing the bench if it is missing
proc inline {path} {
    global root leaf_cells
    if {[catch {decks::inline $path $root $leaf_cells} text]} {
        error "trip: $text"
    }
    return $text
}

# Write a deck: header, cells, the test fixture and a control block
proc write_deck {name parameters control} {
    global env folder root
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "GASPIX trip: $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [inline [file join $root build xschem gaspix.spice]]
    puts $handle [inline [file join $root benches photodiode.sp]]
    puts $handle $parameters
    puts $handle [inline [file join $root benches trip_fixture.sp]]
    puts $handle ".options klu"
    puts $handle ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $handle
    return $deck
}

# Copy signoff's ngspice init without its HSPICE mode, under which nearly every
# point of these DC sweeps falls back to gmin stepping and a run takes 180 to
# 310 CPU-seconds instead of about 35. The mode moves the ss and ff models, so
# the figures differ from signoff's other benches at those corners. One run at
# each corner's own supply and temperature gave, without and with the mode:
#   tt, 27 C, 1.8 V        code 14 and 14, trip 1.059 and 1.059 nA
#   ss_cold, 0 C, 1.62 V   code 16 and 16, trip 0.9461 and 0.954 nA (-0.8%)
#   ff_hot, 70 C, 1.98 V   code 10 and 11, trip 1.184 and 1.202 nA (-1.5%)
set init_folder [file join $folder spiceinit]
file mkdir $init_folder
set init_lines {"set num_threads=1"}
if {[info exists env(SPICE_USERINIT_DIR)] && [file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
    set handle [open [file join $env(SPICE_USERINIT_DIR) .spiceinit] r]
    set init_lines [lsearch -all -inline -not [split [read $handle] \n] "*ngbehavior*"]
    close $handle
}
set handle [open [file join $init_folder .spiceinit] w]
puts $handle [join $init_lines \n]
close $handle
set env(SPICE_USERINIT_DIR) $init_folder

# Run ngspice and return its standard output, kept apart from its notes
proc simulate {deck} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].notes
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b $deck > $log 2> $notes} message]
    cd $here
    if {$failed} {
        puts stderr "trip: ngspice failed on [file tail $deck]: $message"
        exit 1
    }
    set text ""
    foreach path [list $log $notes] {
        set handle [open $path r]
        append text [read $handle]
        close $handle
    }
    if {[regexp -line {^.*(Error|error:).*$} $text line]} {
        puts stderr "trip: [file tail $deck]: $line"
        exit 1
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

# Search the trim code at 27 C and 1.8 V, with the DAC steered to iref_test.
# The .temp and .param lines after the header override its own.
puts "trip: trim search at 27 C and 1.8 V"
set control "dc vcode 0 31 1\nset wr_singlescale\nset wr_vecnames\nwrdata trim_points.txt i(vtester)"
simulate [write_deck trim ".param trim_code = 0 trim_test_level = 1.8 iph = 100p\n.temp 27\n.param vdd = 1.8" $control]
if {[catch {
    lassign [measure::read_table [file join $folder trim_points.txt]] names table
    set currents [dict get $table [lindex $names 1]]
    if {[llength $currents] != 32} {
        error "trim search gave [llength $currents] points, not 32"
    }
    set trim_code [measure::nearest_code $currents 1e-9]
} message]} {
    puts stderr "trip: $message"
    exit 1
}
puts [format "trip: code %d gives %.4g nA on iref_test" $trim_code [expr {[lindex $currents $trim_code] * 1e9}]]

# Sweep every pixel's photocurrent together at the run's supply and temperature
# Name the comparator outputs as the array netlist does. The extracted
# array flattens each pixel's out into one net, the schematic keeps it inside
# the pixel instance.
set handle [open $env(SIGNOFF_NETLIST) r]
set netlist [read $handle]
close $handle
if {[regexp {\mx_r0_c0_out\M} $netlist]} {
    set separator _
} elseif {[regexp -line -nocase {^\s*x_r0_c0\s} $netlist]} {
    set separator .
} else {
    puts stderr "trip: the netlist has neither the extracted nor the schematic pixel x_r0_c0"
    exit 1
}
set probes ""
for {set pixel 0} {$pixel < 64} {incr pixel} {
    append probes " v(xtop.xarray.x_r[expr {$pixel / 8}]_c[expr {$pixel % 8}]${separator}out)"
}
# The sweep spans 0.4 to 2.4 nA, beyond the trip row's 0.6 to 1.6 nA, so that every
# pixel's output swings fully inside it
set control "dc ilight 0.4n 2.4n 0.025n\nset wr_singlescale\nset wr_vecnames\nwrdata sweep_points.txt$probes"
puts "trip: sweep at $supply V and $env(SIGNOFF_TEMP) C"
simulate [write_deck sweep ".param trim_code = $trim_code trim_test_level = 0 iph = 0.4n" $control]

# Find each pixel's trip point at the middle of its own output swing
if {[catch {
    lassign [measure::read_table [file join $folder sweep_points.txt]] names table
    if {[llength $names] != 65} {
        error "sweep wrote [expr {[llength $names] - 1}] pixel outputs, not 64"
    }
    set sweep [dict get $table [lindex $names 0]]
    set trips {}
    foreach name [lrange $names 1 end] {
        lappend trips [measure::swing_crossing $sweep [dict get $table $name] [expr {$supply / 4.0}]]
    }
} message]} {
    puts stderr "trip: $message"
    exit 1
}
set mean [expr {[tcl::mathop::+ {*}$trips] / 64.0}]
set spread [expr {([tcl::mathfunc::max {*}$trips] - [tcl::mathfunc::min {*}$trips]) / $mean * 100}]
puts [format "trim_code = %d" $trim_code]
puts [format "trip_na = %.4g" [expr {$mean * 1e9}]]
puts [format "trip_spread_pct = %.3g" $spread]
