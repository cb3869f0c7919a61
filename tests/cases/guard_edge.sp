guard: a drain that ramps to just above the clamp window
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option reltol=1e-4 method=gear rshunt=1e12

* 4.8003 V is 0.3 mV above the clamp, inside the convergence tolerance, so the clamped
* iterate converges and the time point at 10 ns is accepted at 4.8 V
vhigh high 0 pwl(0 4.7 10n 4.8003)
vgate gate 0 1
xm1 high gate 0 0 sg13_hv_nmos w=1u l=0.45u

.tran 1n 20n
.print tran v(high)
.end
