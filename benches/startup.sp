* bias start-up testbench
.include ../analog/bias_generator.spice
.include ../analog/line_receiver.spice
.include ../analog/trim_dac.spice
.include ../analog/threshold_buffer.spice
.include photodiode.sp

.include bias_fixture.sp

* Guess the live state for the operating point
.nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.8

.option method=gear

* KLU factors the fixture's matrix faster than Sparse, which matters when the
* core never starts and the run crawls through leakage
.options klu
.tran 10n {(ramp_us+120)*1u} 0 {0.1u+ramp_us*0.9n}
.csparam failed_after = {(ramp_us+20)*1u}

* Read the elapsed time in seconds as a node voltage for the stop below
* A stop on the time vector itself puts a breakpoint there, which moves every
* later time step and the figures of a working part with them.
velapsed elapsed 0 pwl(0 0 1 1)

.control
set num_threads=1

* Solve the live state at the final supply
op
print i(vpixel) i(vpullup) i(vbuf) i(vdac) > startup_live.txt

* Stop a run whose pixel bias is off its live value by a factor of 2 or more
* later than 20 us after the ramp ends. Such a run has already missed the 20 us
* settle limits, and with the core dead the bias sits at leakage or at the rail
* and the run crawls to the end of its record.
let low_level = i(vpixel) / 2
let high_level = i(vpixel) * 2
stop when v(elapsed) > $&failed_after when i(vpixel) < $&low_level
stop when v(elapsed) > $&failed_after when i(vpixel) > $&high_level
destroy all

save i(vpixel) i(vpullup) i(vbuf) i(vdac) i(vsupply) i(vbias) v(por) v(vdd) v(elapsed)
run
delete all

* Write currents and por for the settling script
set wr_singlescale
set wr_vecnames
wrdata startup_currents.txt i(vpixel) i(vpullup) i(vbuf) i(vdac)
wrdata startup_por.txt v(por) v(vdd)

* Print figures
let last = length(time) - 1
let ibias_dac_na = i(vdac)[last] * 1e9
let i_supply_ua = -i(vsupply)[last] * 1e6
let i_bias_ua = i(vbias)[last] * 1e6
print ibias_dac_na i_supply_ua i_bias_ua

* Solve the live state at the supply where por last falls
* On a slow ramp por falls while the supply still rises, so the settling
* script compares the bias there with this operating point. A por that never
* falls leaves por_supply_v unmeasured and the operating point unsolved, so
* the figures that need them are not printed.
let por_half = v(vdd)[last] / 2
let por_supply_v = -1
meas tran por_supply_v find v(vdd) when v(por)=$&por_half fall=last
if por_supply_v gt 0
  alter vsupply dc = $&por_supply_v
  destroy all
  op
  print i(vpixel) i(vpullup) i(vbuf) i(vdac) v(vdd) > startup_por_live.txt
end
.endc

.end
