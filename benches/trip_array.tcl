# Trip photocurrent after trim, whole pixel array

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root benches decks.tcl]
source [file join $root benches trip_common.tcl]

trip::start trip_array
set supply $env(SIGNOFF_VDD)
set macro "[trip::inline [file join $root build xschem gaspix.spice]][trip::inline [file join $root benches photodiode.sp]]"

# Trim on the whole macro
lassign [trip::trim_search "$macro[trip::inline [file join $root benches trip_macro.sp]]"] trim_code

# Name the 64 comparator outputs as the array netlist does
if {[catch {trip::array_form [decks::slurp $env(SIGNOFF_NETLIST)]} form]} {
    trip::fail $form
}
set separator [expr {$form eq "extracted" ? "_" : "."}]
set probes {}
for {set pixel 0} {$pixel < 64} {incr pixel} {
    lappend probes "v(xtop.xarray.x_r[expr {$pixel / 8}]_c[expr {$pixel % 8}]${separator}out)"
}

# Step every pixel's photocurrent together at the run's supply and
# temperature, from a source beside light.sp's own, which stays at zero
set body "$macro.param trim_code = $trim_code trim_test_level = 0 iph = 0\n"
append body [trip::inline [file join $root benches trip_macro.sp]]
trip::report $trim_code [trip::stair_sweep $body $probes $supply 0 light]
