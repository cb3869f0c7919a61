.subckt por VDDA VDDL VSS por_l

* supply divider
xrhyst VDDA tap VSS rhigh w=0.5u l=100u $ 296k, shorted after release for about 200 mV of hysteresis
xrtop tap vxa VSS rhigh w=0.5u l=690u $ 2.03M, sets the release level against xrbot, about 1 uA at 3.3 V, 46 segments of 15 um
xrg vxa vx VSS rhigh w=0.5u l=30u $ 88k, holds vxa 4% above vx, so e1 sits above n2 while the PNPs are off (reset)
xrbot vx VSS VSS rhigh w=0.5u l=750u $ 2.22M, same width and segment as xrtop so the ratio holds over corners
xshort tap hold VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u $ about 15k on, small against xrhyst

* bandgap branches
xra vxa e1 VSS rhigh w=0.5u l=625u $ 1.85M, from the upper tap; once xq1 conducts its re, far below xra, takes up most of the tap step
xrb vx n2 VSS rhigh w=0.5u l=625u $ equal to xra, so the trip is where both branches carry the same current
xrc n2 e2 VSS rhigh w=0.5u l=162u $ 476k, 54 mV of dVbe sets about 0.11 uA per branch at the trip, ptat weight chosen for a flat release level from -40 to 125 C
xq1 VSS VSS e1 pnpMPA $ unit emitter
xq2a VSS VSS e2 pnpMPA $ eight units against xq1 for 54 mV of dVbe
xq2b VSS VSS e2 pnpMPA $ unit of xq2
xq2c VSS VSS e2 pnpMPA $ unit of xq2
xq2d VSS VSS e2 pnpMPA $ unit of xq2
xq2e VSS VSS e2 pnpMPA $ unit of xq2
xq2f VSS VSS e2 pnpMPA $ unit of xq2
xq2g VSS VSS e2 pnpMPA $ unit of xq2
xq2h VSS VSS e2 pnpMPA $ unit of xq2

* bias
xbias nbias VSS VDDA VDDA sg13_hv_pmos w=0.3u l=200u $ gate at VSS, long for about 0.15 uA at 3.3 V
xbn nbias nbias VSS VSS sg13_hv_nmos w=1u l=2u $ diode, absorbs the channel charge of xbias on a fast ramp
xbm pbias nbias VSS VSS sg13_hv_nmos w=1u l=2u $ 1:1
xbp pbias pbias VDDA VDDA sg13_hv_pmos w=1u l=2u $ diode, keeps every bias gate a fixed step below VDDA
xcpb pbias VSS cap_cmim w=5.6u l=5.6u $ 48 fF, on a fast VDDA ramp it draws a start-up current through xbp, so the comparator is biased long before xbias wakes

* comparator
xtail tail pbias VDDA VDDA sg13_hv_pmos w=3u l=2u $ three times the bias current for speed on a 10 us ramp
xpa1 cmp e1 tail VDDA sg13_hv_pmos w=3u l=6u $ with xpa2 36 um2 for about 1.1 mV of pair offset, each mV moving the release by about 27 mV
xpa2 cmp e1 tail VDDA sg13_hv_pmos w=3u l=6u $ second half of xpa, so the pair is drawn common-centroid
xpb1 mirror n2 tail VDDA sg13_hv_pmos w=3u l=6u $ matches xpa1
xpb2 mirror n2 tail VDDA sg13_hv_pmos w=3u l=6u $ matches xpa2
xnm mirror mirror sm VSS sg13_hv_nmos w=2u l=2u $ small gate area keeps the mirror as fast as cmp
xno cmp mirror so VSS sg13_hv_nmos w=2u l=2u $ matches xnm
xrsm sm VSS VSS rhigh w=0.5u l=675u $ 2.0M, about 0.3 V at the trip, so the mirror's offset reaches the input about ten times smaller
xrso so VSS VSS rhigh w=0.5u l=675u $ matches xrsm

* gain stage
xload gain pbias VDDA VDDA sg13_hv_pmos w=2u l=2u $ two bias currents, so gain climbs back against its wiring when VDDA falls in 10 us
xcs gain cmp gate_s VSS sg13_hv_nmos w=0.5u l=1u $ short, so gain falls once cmp is a little above the mirror and a fast ramp's release waits less on cmp's swing
xcg gate_s mirror VSS VSS sg13_hv_nmos w=1u l=1u $ gate on the mirror: while the bias wakes cmp can rise before xno conducts, and gain stays high until the mirror does
xcup gain VDDA cap_cmim w=2.53u l=2.53u $ 10 fF at 1.5 fF/um2 and 0.04 fF/um of edge, bottom plate on VDDA, holds gain at VDDA while the bias current is still tiny on a fast ramp

* schmitt trigger
xtp1 trig_p gain VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u $ minimum, gain swings rail to rail
xtp2 trig gain trig_p VDDA sg13_hv_pmos w=0.5u l=0.5u $ as xtp1
xtp3 trig_p trig VSS VDDA sg13_hv_pmos w=0.5u l=0.5u $ feedback, equal to the stack
xtn1 trig gain trig_n VSS sg13_hv_nmos w=0.5u l=0.5u $ as xtp1
xtn2 trig_n gain VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ as xtp1
xtn3 trig_n trig VDDA VSS sg13_hv_nmos w=0.5u l=0.5u $ feedback, equal to the stack
xhp hold trig VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u $ minimum
xhn hold trig VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum

* vddl sense
xref sense pbias VDDA VDDA sg13_hv_pmos w=1.3u l=2u $ 1.3 bias currents against xsense, so VDDL sense trips above 0.5 V at ff, 125 C and below 1.0 V at ss, -40 C
xsense sense VDDL VSS VSS sg13_hv_nmos w=1u l=10u $ long, VDDL must pass about 0.7 V (fast) to 0.95 V (slow) before it wins
xcsense sense VDDA cap_cmim w=2.53u l=2.53u $ 10 fF as xcup, bottom plate on VDDA, holds sense at VDDA while the bias current is still tiny

* release gate
xgp1 rel_p hold VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ series pair, double width
xgp2 rel sense rel_p VDDA sg13_hv_pmos w=1u l=0.5u $ as xgp1
xgn1 rel hold VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum
xgn2 rel sense VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum

* output
xpull por_l rel VSS VSS sg13_hv_nmos w=1u l=0.5u $ gate at VDDA, far stronger than xkeep
xkeep por_l VSS VDDL VDDL sg13_lv_pmos w=0.15u l=20u $ weak pull-up, about 0.3 uA from VDDL while released
xcpl por_l VDDL cap_cmim w=4.42u l=4.42u $ 30 fF at 1.5 fF/um2 and 0.04 fF/um of edge, bottom plate on VDDL, por_l follows a rising VDDL while xkeep is still below threshold

.ends por
