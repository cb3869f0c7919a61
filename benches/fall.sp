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

* rail: 1.0885 V, then 2 mV a clock to 1.0715 V. the control block replaces the rest once the
* first pass has found the threshold to within 2 mV
vcore core_src 0 pwl(0 1.0885 4.6u 1.0885 13.1u 1.0715 14u 1.0715)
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

.csparam logic_half={vddl/2}

* two passes. the first ends when the flop takes its first low decision, half a clock after
* the strobe, with the rail 1 mV below the strobe's. the second starts 3.5 mV above the rail
* there, 2.5 mV above that strobe, and falls 0.5 mV a clock; the run ends when the flop takes
* its first low decision, or at the end of either pass without one. linearize would pad a
* stopped run, so the raw file holds the simulator's own time points
.control
stop when time > 4.6u when v(q) < $&logic_half
stop when time > 14u
tran 5n 40u
let coarse_end = time[length(time)-1]
if coarse_end lt 14u
  let rail_now = v(vcore)[length(time)-1]
  let jump_start = coarse_end + 5n
  let jump_end = coarse_end + 25n
  let fine_top = rail_now + 3.5m
  let fine_end = jump_end + 8u
  let fine_bottom = fine_top - 4m
  let armed = jump_end + 1.2u
  alter @vcore[pwl] = [ 0 $&rail_now $&jump_start $&rail_now $&jump_end $&fine_top $&fine_end $&fine_bottom ]
  delete all
  stop when time > $&armed when v(q) < $&logic_half
  stop when time > $&fine_end
  resume
end
rusage time
write fall.raw v(vcore) v(strobe) v(dec)
.endc
.end
