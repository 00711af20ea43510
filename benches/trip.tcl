# Trip photocurrent after trim, one pixel

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches decks.tcl]
source [file join $root benches trip_common.tcl]

trip::start trip
set supply $env(SIGNOFF_VDD)
set photodiode [trip::inline [file join $root benches photodiode.sp]]

# Trim on the bias generator and the DAC alone
lassign [trip::trim_search "$photodiode[trip::inline [file join $root benches trip_trim.sp]]"] trim_code

# Take the drawn pixel x_r0_c0 from the extracted array, or the schematic
# pixel under --schematic
set netlist [decks::slurp $env(SIGNOFF_NETLIST)]
if {[catch {
    if {[trip::array_form $netlist] eq "extracted"} {
        set cut [trip::drawn_pixel $netlist]
        set pixel "[dict get $cut text]xdut pd pix_rst vth vbp_pixel row_n col_n vdd vss drawn_pixel\n"
        append pixel [format "cwire_vth vth vss %.4gf\n" [expr {[dict get $cut vth_load] * 1e15}]]
        set probe v(xdut.x_r0_c0_out)
        puts "trip: drawn pixel x_r0_c0 with [dict get $cut devices] devices from the extracted array"
    } else {
        set pixel "xdut pd pix_rst vth vbp_pixel row_n col_n vdd vss pixel\ncwire_vth vth vss 20f\n"
        set probe v(xdut.out)
        puts "trip: schematic pixel"
    }
} message]} {
    trip::fail $message
}

# Sweep the pixel's photocurrent at the run's supply and temperature
set body "$photodiode.param trim_code = $trim_code trim_test_level = 0\n"
append body [trip::inline [file join $root benches trip_fixture.sp]] $pixel
trip::report $trim_code [trip::stair_sweep $body [list $probe] $supply vss pd]
