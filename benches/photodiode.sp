* photodiode bench model
* Photocurrent steps from iph0 to iph1 at tstep (20 ns edge).
.subckt photodiode anode cathode iph0=0 iph1=0 tstep=1
iph cathode anode pwl(0 {iph0} {tstep} {iph0} {tstep+20n} {iph1})
dpd anode cathode pd_junction
cpd anode cathode 100f
.model pd_junction d (is=2f n=1.05 eg=1.12 xti=3 tnom=27)
.ends photodiode
