guard: a drain held at 5 V, above the clamp window
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option reltol=1e-4 method=gear rshunt=1e12

vhigh high 0 5
vgate gate 0 1
xm1 high gate 0 0 sg13_hv_nmos w=1u l=0.45u

.tran 1n 20n
.print tran v(high)
.end
