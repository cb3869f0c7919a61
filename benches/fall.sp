resaz analog chain and crossings, falling threshold with hysteresis released
.include ../cells/clkgen.spice
.include ../cells/sampler.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/xdown.spice
.include ../cells/lvlup.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2

* supplies ramp in 2 us, so the operating point is the unpowered one
vdda vdda 0 pwl(0 0 2u {vdd})
vddl vddl 0 pwl(0 0 2u {vddl})
vref vref_src 0 pwl(0 0 {2u*1.2/vdd} 0.6)
rref vref_src vref 1k
ibias vdda ibias pwl(0 0 {2u*1.2/vdd} 1u)
rbias vdda ibias 50meg
vunit unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v=v(unit)*v(vdda)
rclk clk_src clk 1k

* rail: 1.1085 V, 5 mV a clock to 1.0885 V, then 0.5 mV a clock to 1.0715 V
vcore core_src 0 pwl(0 1.1085 3.6u 1.1085 7.6u 1.0885 41.6u 1.0715 43u 1.0715)
rcore core_src vcore 1

* hysteresis control held released, as the sequencer drives it from a standard cell
vhyst hyst_src 0 0
rhyst hyst_src hyst_l 1k

* threshold code 00
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xclock vdda 0 clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb clkgen
xarray 0 vcore vref top p1 p2 hs hc aref avss bref bvss sampler
xamp vdda 0 ibias vref top out p1e p1eb preamp
xcomp vdda 0 out p1e p1eb strobe dec decb latch
xdecl vdda vddl 0 dec decb dec_l xdown
xclkl vdda vddl 0 ckb ck clk_l xdown
xhyst vdda vddl 0 hyst_l hyst lvlup
xthr0 vdda vddl 0 thr_l0 thr0 lvlup
xthr1 vdda vddl 0 thr_l1 thr1 lvlup

* one of the sequencer's flops as load, the rest of its pins as wire
xload q clk_l dec_l vddl vddl 0 sg13g2_dfrbpq_1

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
xw13 dec_l 0 cparasitic c=10f
xw14 clk_l 0 cparasitic c=25f
xw17 hyst 0 cparasitic c=10f
xw19 aref 0 cparasitic c=15f
xw20 avss 0 cparasitic c=15f
xw21 bref 0 cparasitic c=15f
xw22 bvss 0 cparasitic c=15f
xw23 thr_l0 0 cparasitic c=20f
xw24 thr_l1 0 cparasitic c=20f
xw25 thr0 0 cparasitic c=10f
xw26 thr1 0 cparasitic c=10f

.csparam tstop=43u
.csparam logic_half={vddl/2}

* the run ends one clock after the flop has taken the first low decision of the window, or runs
* out the ramp without one. linearize would pad a stopped run out to tstop, so the raw file
* holds the simulator's own time points
.control
stop when time > 7.6u when v(q) < $&logic_half
tran 5n $&tstop
let halted = time[length(time)-1]
if halted < tstop
  let ends = halted + 1u
  delete all
  stop when time > $&ends
  resume
end
rusage time
write fall.raw v(vcore) v(strobe) v(dec)
.endc
.end
