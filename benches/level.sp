resaz analog chain and crossings at a lower threshold code, falling threshold with hysteresis
* released, then rising threshold with hysteresis held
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
.param thr=3
.param level={1.08-0.06*thr}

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

* rail: 8.5 mV above the level, then 2 mV a clock to 8.5 mV below it. the control block
* replaces the rest once the first pass has found the falling threshold to within 2 mV
vcore core_src 0 pwl(0 {level+0.0085} 4.6u {level+0.0085} 13.1u {level-0.0085} 14u {level-0.0085})
rcore core_src vcore 1

* hysteresis control released until the control block raises it, as the sequencer would
vhyst hyst_src 0 pwl(0 0 1 0)
rhyst hyst_src hyst_l 1k

* threshold code from the logic domain
vthr0 thr_l0 0 {vddl*(thr-2*floor(thr/2))}
vthr1 thr_l1 0 {vddl*floor(thr/2)}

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
.csparam logic_high={vddl}
.csparam level={level}

* each threshold is searched in two passes. a first pass ends when the flop takes its first
* decision of the new sign, half a clock after the strobe, with the rail 1 mV past the strobe's.
* the second starts 3.5 mV back from the rail there, 2.5 mV from that strobe, and moves 0.5 mV
* a clock until the flop takes a decision of the new sign again. after the falling threshold,
* hysteresis is raised as the sequencer raises it on that edge, and the rail holds for a clock
* while the retimed control reaches the hysteresis unit at the next rise of p1. it then rises
* 8 mV in a clock and 2 mV a clock to 28 mV above the level for the first pass of the rising
* threshold.
* the run ends with the second rising pass, or at the end of any pass without a change.
* linearize would pad a stopped run, so the raw file holds the simulator's own time points
.control
stop when time > 4.6u when v(q) < $&logic_half
stop when time > 14u
tran 5n 120u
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
  let fall_end = time[length(time)-1]
  if fall_end lt fine_end
    let fall_rail = v(vcore)[length(time)-1]
    let hyst_edge = fall_end + 5n
    let hold_end = fall_end + 1u
    let fast_end = hold_end + 1u
    let fast_rail = fall_rail + 8m
    let rise_top = level + 28m
    let rise_end = fast_end + (rise_top - fast_rail) / 2m * 1u
    alter @vcore[pwl] = [ 0 $&fall_rail $&hold_end $&fall_rail $&fast_end $&fast_rail $&rise_end $&rise_top ]
    alter @vhyst[pwl] = [ 0 0 $&fall_end 0 $&hyst_edge $&logic_high ]
    delete all
    stop when time > $&hold_end when v(q) > $&logic_half
    stop when time > $&rise_end
    resume
    let coarse_end = time[length(time)-1]
    if coarse_end lt rise_end
      let rail_now = v(vcore)[length(time)-1]
      let jump_start = coarse_end + 5n
      let jump_end = coarse_end + 25n
      let fine_bottom = rail_now - 3.5m
      let fine_end = jump_end + 8u
      let fine_top = fine_bottom + 4m
      let armed = jump_end + 1.2u
      alter @vcore[pwl] = [ 0 $&rail_now $&jump_start $&rail_now $&jump_end $&fine_bottom $&fine_end $&fine_top ]
      delete all
      stop when time > $&armed when v(q) > $&logic_half
      stop when time > $&fine_end
      resume
    end
  end
end
rusage time
write level.raw v(vcore) v(strobe) v(dec)
.endc
.end
