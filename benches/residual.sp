resaz front end on a fixed rail at the threshold, then 2 mV either side
.include ../cells/clkgen.spice
.include ../cells/sampler.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3

* supplies ramp in 2 us, so the operating point is the unpowered one
vdda vdda 0 pwl(0 0 2u {vdd})
vref vref_src 0 pwl(0 0 {2u*1.2/vdd} 0.6)
rref vref_src vref 1k
ibias vdda ibias pwl(0 0 {2u*1.2/vdd} 1u)
rbias vdda ibias 50meg
vunit unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v=v(unit)*v(vdda)
rclk clk_src clk 1k

* rail at the threshold for the strobes up to 8.5 us, 2 mV above it for those at 9.5 to
* 11.5 us and 2 mV below for those at 12.5 to 14.5 us; steps fall in phase 1
vcore core_src 0 pwl(0 1.08 8.7u 1.08 8.705u 1.082 11.7u 1.082 11.705u 1.078)
rcore core_src vcore 1

* hysteresis released
vhyst hyst_src 0 0
rhyst hyst_src hyst 1k

* threshold code 00
rthr0 0 thr0 1k
rthr1 0 thr1 1k

xclock vdda 0 clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb clkgen
xarray 0 vcore vref top p1 p2 hs hc aref avss bref bvss sampler
xamp vdda 0 ibias vref top out p1e p1eb preamp
xcomp vdda 0 out p1e p1eb strobe dec decb latch

* the crossings' inputs
xdec dec 0 cparasitic c=15f
xdecb decb 0 cparasitic c=15f
xck ck 0 cparasitic c=15f
xckb ckb 0 cparasitic c=15f

* wire loads as in the top level
xw1 p1 0 cparasitic c=15f
xw2 p2 0 cparasitic c=15f
xw3 hs 0 cparasitic c=15f
xw4 hc 0 cparasitic c=15f
xw5 p1e 0 cparasitic c=10f
xw6 p1eb 0 cparasitic c=10f
xw7 strobe 0 cparasitic c=5f
xw8 out 0 cparasitic c=5f
xw9 dec 0 cparasitic c=5f
xw10 decb 0 cparasitic c=5f
xw11 ck 0 cparasitic c=10f
xw12 ckb 0 cparasitic c=10f
xw17 hyst 0 cparasitic c=10f
xw19 aref 0 cparasitic c=15f
xw20 avss 0 cparasitic c=15f
xw21 bref 0 cparasitic c=15f
xw22 bvss 0 cparasitic c=15f
xw25 thr0 0 cparasitic c=10f
xw26 thr1 0 cparasitic c=10f

.control
tran 5n 14.6u
linearize v(vcore) v(top) v(out) v(p1e) v(strobe) v(xcomp.vaz)
write residual.raw v(vcore) v(top) v(out) v(p1e) v(strobe) v(xcomp.vaz)
.endc
.end
