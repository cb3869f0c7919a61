preamp phase margin in the autozero loop
.include ../cells/sampler.spice
.include ../cells/preamp.spice
.include ../cells/latch.spice
.include ../cells/clkgen.spice
.include clkgen_loads.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vrefv=0.6 vcorev=1.08
.csparam half_vdd={vdd/2}

* supplies and bias
vvdda vdda 0 {vdd}
ibias vdda ibias 1u
rbias vdda ibias 50meg
vvcore vcore_source 0 {vcorev}
rvcore vcore_source vcore 1

* the loop (out, switch, top, input pair) closes inside the preamp and cannot be cut
* here. the test signal rides on the preamp vref instead, and with unity feedback the
* loop gain is H/(1-H) with H = top/vref. the sampler has its own quiet vref so that
* no signal reaches top through the reference units.
vvref_amp vref_amp_source 0 dc {vrefv} ac 1
rvref_amp vref_amp_source vref_amp 1k
vvref vref_source 0 {vrefv}
rvref vref_source vref 1k

* phase 1 held
vhigh high 0 {vdd}
rp1 high p1 1k
rp1e high p1e 1k
rhs high hs 1k
rp1eb 0 p1eb 1k
rp2 0 p2 1k
rhc 0 hc 1k

* groups A and B with the reference units, code 00
xsampler 0 vcore vref top p1 p2 hs hc p1 p2 p1 p2 sampler
xpreamp vdda 0 ibias vref_amp top out p1e p1eb preamp

* the latch as load, vaz switch closed and strobe low as in phase 1
rstrobe 0 strobe 1k
xlatch vdda 0 out p1e p1eb strobe dec decb latch

* autozero switch resistance on a second preamp, out and top forced 1 mV apart
ibias_probe vdda ibias_probe 1u
rbias_probe vdda ibias_probe 50meg
vout_probe out_probe 0 {vrefv}
vtop_probe top_probe 0 {vrefv+1m}
xprobe vdda 0 ibias_probe vref top_probe out_probe p1e p1eb preamp

* clkgen clocked as in its own bench, for the autozero window at this corner. its flop
* has no nodeset here, because with one stock ngspice stopped the transient at the first
* clock edge, and p1e does not depend on the flop
vclkgen_clk clkgen_source 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rclkgen_clk clkgen_source clkgen_clk 1k
xclkgen vdda 0 clkgen_clk 0 0 0 clkgen_p1 clkgen_p1e clkgen_p1eb clkgen_p2 clkgen_hs clkgen_hc
+ clkgen_aref clkgen_avss clkgen_bref clkgen_bvss clkgen_strobe clkgen_ck clkgen_ckb clkgen_loaded

.save v(top) v(vref_amp) i(vtop_probe) v(clkgen_p1e)

.control
op
let az_ron_ohm = 1m/abs(i(vtop_probe))
print az_ron_ohm

ac dec 50 10 1g
let closed = v(top)/v(vref_amp)
let loop = closed/(1-closed)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0
meas ac loop_deg_at_ugf find loop_deg at=ugf_hz
let pm_deg = 180+loop_deg_at_ugf
print pm_deg

* p1e high time in the second clock
tran 0.5n 1.7u
meas tran p1e_high trig v(clkgen_p1e) val=$&half_vdd rise=2 targ v(clkgen_p1e) val=$&half_vdd fall=2
let p1e_high_ns = p1e_high*1e9
let settle_taus = 2*pi*ac1.ugf_hz*p1e_high
print p1e_high_ns settle_taus
.endc

.end
