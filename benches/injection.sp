preamp injection and clock coupling onto top, on capacitors standing in for the array
.include ../cells/preamp.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vdd=3.3 vrefv=0.6 vtrip=1.08 vstep=2m cr=1.4p

* supplies and bias
vvdda vdda 0 {vdd}
ibias vdda ibias 1u
rbias vdda ibias 50meg
vvref vref_source 0 {vrefv}
rvref vref_source vref 1k

* phases, 20 ns gaps, p1e falls 20 ns before p1
vp1e p1e_source 0 pulse({vdd} 0 460n 5n 5n 555n 1u)
vp1eb p1eb_source 0 pulse(0 {vdd} 460n 5n 5n 555n 1u)
rp1e p1e_source p1e 1k
rp1eb p1eb_source p1eb 1k

* array stand-in: 69 rail units, the hysteresis unit and 126 reference units of 20 fF.
* the bottom plates float in the gaps, so their sources step only when p2 or p1 closes, and
* the rail is at the threshold for two clocks, then above it and below it.
xcrail top bottom_rail cap_cmim w=30.28u l=30.28u $ 1.38 pF
xchyst top bottom_rail cap_cmim w=3.6u l=3.6u $ one unit, hysteresis released
xcref top bottom_ref cap_cmim w=40.94u l=40.94u $ 2.52 pF
xctop top 0 cap_cmim w=8.1u l=8.1u $ plate and strap fringe of the drawn array, 0.54 fF a unit
vrail rail_source 0 pwl(0 0 500n 0 505n {vtrip} 1020n {vtrip} 1025n 0
+ 1500n 0 1505n {vtrip} 2020n {vtrip} 2025n 0
+ 2500n 0 2505n {vtrip+vstep} 3020n {vtrip+vstep} 3025n 0
+ 3500n 0 3505n {vtrip-vstep})
rrail rail_source bottom_rail 1k
vref_plates ref_source 0 pulse({vrefv} 0 500n 5n 5n 515n 1u)
rref ref_source bottom_ref 1k

xpreamp vdda 0 ibias vref top out p1e p1eb preamp
xlatch out 0 cap_cmim w=5.7u l=5.7u $ latch input

* coupling: top held, each clock alone driven with both switches off
ibias_a vdda ibias_a 1u
ibias_b vdda ibias_b 1u
vtop_a top_a 0 {vrefv}
vtop_b top_b 0 {vrefv}
vp1e_a p1e_a 0 dc 0 ac 1
vp1eb_b p1eb_b 0 dc 0 ac 1
xpreamp_a vdda 0 ibias_a vref top_a out_a p1e_a 0 preamp
xpreamp_b vdda 0 ibias_b vref top_b out_b 0 p1eb_b preamp
xlatch_a out_a 0 cap_cmim w=5.7u l=5.7u
xlatch_b out_b 0 cap_cmim w=5.7u l=5.7u
hsense_a sense_a 0 vtop_a 1
hsense_b sense_b 0 vtop_b 1

.csparam swing={vdd}
.csparam step={vstep}
.csparam rail_cap={cr}
.save v(top) v(sense_a) v(sense_b)

.control
tran 1n 4u

* clock at the threshold, then 15 ns into phase 2 of the clocks above and below
meas tran az_top_v find v(top) at=1.455u
meas tran inj_top_v find v(top) at=1.468u
meas tran hi_early_top_v find v(top) at=2.52u
meas tran lo_early_top_v find v(top) at=3.52u
let rail_per_top = 2*step/(hi_early_top_v-lo_early_top_v)
let inj_top_mv = 1e3*(inj_top_v-az_top_v)
let inj_mv = inj_top_mv*rail_per_top
print rail_per_top inj_top_mv inj_mv

* p1e falls by vdd and p1eb rises by vdd, so each moves c*vdd into top
ac lin 3 0.5meg 1.5meg
meas ac p1e_current find vi(sense_a) at=1meg
meas ac p1eb_current find vi(sense_b) at=1meg
let p1e_ff = p1e_current/(2*pi*1meg)*1e15
let p1eb_ff = p1eb_current/(2*pi*1meg)*1e15
let p1e_mv = -p1e_ff*1e-15*swing/rail_cap*1e3
let p1eb_mv = p1eb_ff*1e-15*swing/rail_cap*1e3
let coupling_mv = p1e_mv+p1eb_mv
print p1e_ff p1eb_ff p1e_mv p1eb_mv coupling_mv
.endc

.end
