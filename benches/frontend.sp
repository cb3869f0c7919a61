sampler and preamp around the threshold
.include ../cells/sampler.spice
.include ../cells/preamp.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vrefv=0.6 vtrip=1.08 vstep=2m

* supplies and bias
vvdda vdda 0 {vdd}
ibias vdda ibias 1u
rbias vdda ibias 50meg
vvref vref_source 0 {vrefv}
rvref vref_source vref 1k

* rail at the threshold for two clocks, then above and below it.
* steps fall in mid phase 1, while the rail units are grounded.
vvcore vcore_source 0 pwl(0 {vtrip} 2.25u {vtrip} 2.255u {vtrip+vstep} 3.25u {vtrip+vstep} 3.255u {vtrip-vstep})
rvcore vcore_source vcore 1

* phases, 20 ns gaps, p1e falls 20 ns before p1
vp1 p1_source 0 pulse({vdd} 0 480n 5n 5n 535n 1u)
vp1e p1e_source 0 pulse({vdd} 0 460n 5n 5n 555n 1u)
vp1eb p1eb_source 0 pulse(0 {vdd} 460n 5n 5n 555n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
rp1 p1_source p1 1k
rp1e p1e_source p1e 1k
rp1eb p1eb_source p1eb 1k
rp2 p2_source p2 1k
rhs p1_source hs 1k
rhc p2_source hc 1k

* groups A and B switch with the reference units, code 00
xsampler 0 vcore vref top p1 p2 hs hc p1 p2 p1 p2 sampler
xpreamp vdda 0 ibias vref top out p1e p1eb preamp

* latch input
xlatch out 0 cap_cmim w=5.7u l=5.7u

.tran 1n 4u

* clock at the threshold
.meas tran az_top_v find v(top) at=1.455u
.meas tran inj_top_v find v(top) at=1.468u
.meas tran end_top_v find v(top) at=1.995u

* clock above
.meas tran hi_az_top_v find v(top) at=2.455u
.meas tran hi_vaz_v find v(out) at=2.455u
.meas tran hi_early_top_v find v(top) at=2.515u
.meas tran hi_end_top_v find v(top) at=2.995u
.meas tran hi_end_out_v find v(out) at=2.995u

* clock below
.meas tran lo_az_top_v find v(top) at=3.455u
.meas tran lo_vaz_v find v(out) at=3.455u
.meas tran lo_early_top_v find v(top) at=3.515u
.meas tran lo_end_top_v find v(top) at=3.995u
.meas tran lo_end_out_v find v(out) at=3.995u

* steps from the autozero values
.meas tran top_step_hi_mv param='1e3*(hi_end_top_v-hi_az_top_v)'
.meas tran top_step_lo_mv param='1e3*(lo_end_top_v-lo_az_top_v)'
.meas tran out_step_hi_mv param='1e3*(hi_end_out_v-hi_vaz_v)'
.meas tran out_step_lo_mv param='1e3*(lo_end_out_v-lo_vaz_v)'
.meas tran polarity_ok param='(hi_end_out_v<hi_vaz_v)*(lo_end_out_v>lo_vaz_v)'
.meas tran gain_db param='20*log10(abs((out_step_hi_mv-out_step_lo_mv)/(top_step_hi_mv-top_step_lo_mv)))'

* the residual uses the end-of-phase slope, which carries the Miller charge of the
* input pair. the injection uses the slope 15 ns into phase 2, while out is still
* clipped and that charge is the same in both clocks.
.meas tran rail_per_top param='2e3*vstep/(top_step_hi_mv-top_step_lo_mv)'
.meas tran resid_mv param='1e3*(end_top_v-az_top_v)*rail_per_top'
.meas tran rail_per_top_early param='2*vstep/(hi_early_top_v-lo_early_top_v)'
.meas tran inj_top_mv param='1e3*(inj_top_v-az_top_v)'
.meas tran inj_mv param='inj_top_mv*rail_per_top_early'

.save v(top) v(out)

.end
