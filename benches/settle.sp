sampler bottom-plate settling
.include ../cells/sampler.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vrefv=0.6 vcorev=1.2

* supplies and inputs
vvref vref_source 0 {vrefv}
rvref vref_source vref 1k
vvcore vcore_source 0 {vcorev}
rvcore vcore_source vcore 1

* phases, 20 ns gaps, p1e falls 20 ns before p1, code 00
vp1 p1_source 0 pulse({vdd} 0 480n 5n 5n 535n 1u)
vp1e p1e_source 0 pulse({vdd} 0 460n 5n 5n 555n 1u)
vp2 p2_source 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
rp1 p1_source p1 1k
rp1e p1e_source p1e 1k
rp2 p2_source p2 1k
rhs p1_source hs 1k
rhc p2_source hc 1k
raref p1_source aref 1k
ravss p2_source avss 1k
rbref p1_source bref 1k
rbvss p2_source bvss 1k

* preamp model, its autozero switch and about 1/gm to vref in unity gain
xaz follower p1e top 0 sg13_hv_nmos w=0.6u l=0.45u
rfollower follower vref_hold 7k
vhold vref_hold 0 {vrefv}
xinput top 0 cap_cmim w=8u l=8u

xdut 0 vcore vref top p1 p2 hs hc aref avss bref bvss sampler

.tran 1n 2u
.meas tran ref_p1_v find v(xdut.bottom_ref) at=1.42u
.meas tran rail_p1_v find v(xdut.bottom_rail) at=1.42u
.meas tran hyst_p1_v find v(xdut.bottom_hyst) at=1.42u
.meas tran a_p1_v find v(xdut.bottom_a) at=1.42u
.meas tran b_p1_v find v(xdut.bottom_b) at=1.42u
.meas tran ref_p2_v find v(xdut.bottom_ref) at=1.9u
.meas tran rail_p2_v find v(xdut.bottom_rail) at=1.9u
.meas tran hyst_p2_v find v(xdut.bottom_hyst) at=1.9u
.meas tran a_p2_v find v(xdut.bottom_a) at=1.9u
.meas tran b_p2_v find v(xdut.bottom_b) at=1.9u
.meas tran settle_ref_ppm param='1e6*max(abs(ref_p1_v-vrefv),abs(ref_p2_v))/vrefv'
.meas tran settle_rail_ppm param='1e6*max(abs(rail_p1_v),abs(rail_p2_v-vcorev))/vcorev'
.meas tran settle_hyst_ppm param='1e6*max(abs(hyst_p1_v),abs(hyst_p2_v-vcorev))/vcorev'
.meas tran settle_a_ppm param='1e6*max(abs(a_p1_v-vrefv),abs(a_p2_v))/vrefv'
.meas tran settle_b_ppm param='1e6*max(abs(b_p1_v-vrefv),abs(b_p2_v))/vrefv'
.meas tran settle_ppm param='max(max(max(settle_ref_ppm,settle_rail_ppm),settle_hyst_ppm),max(settle_a_ppm,settle_b_ppm))'

.save v(xdut.bottom_ref) v(xdut.bottom_rail) v(xdut.bottom_hyst) v(xdut.bottom_a) v(xdut.bottom_b)

.end
