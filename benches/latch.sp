latch testbench
.include ../cells/latch.spice
.param vdd=3.3 vddl=1.2

va vdda 0 {vdd}

* phases as clkgen makes them (CLK rises at 0.1 us), with p1e falling 2 ns before the strobe
vstrobe strobesrc 0 pulse(0 {vdd} 101n 2n 2n 498n 1u)
rstrobe strobesrc strobe 1k
vp1e p1esrc 0 pulse(0 {vdd} 190n 2n 2n 407n 1u)
rp1e p1esrc p1e 1k
vp1eb p1ebsrc 0 pulse({vdd} 0 189n 2n 2n 409n 1u)
rp1eb p1ebsrc p1eb 1k

* preamp output model, stepping 1 mV down and up after each p1e fall
vin insrc 0 pwl(0 0.6 0.65u 0.6 0.655u 0.599 1.65u 0.599 1.655u 0.6
+ 2.65u 0.6 2.655u 0.599 3.65u 0.599 3.655u 0.6)
rin insrc in 100k
xl1 in 0 cparasitic c=100f

x1 vdda 0 in p1e p1eb strobe dec decb latch

* crossing gates and a probe
xl2 dec 0 cparasitic c=15f
xl3 decb 0 cparasitic c=5f

* wiring and the other gates on the phase nets
xl4 strobe 0 cparasitic c=50f
xl5 p1e 0 cparasitic c=30f
xl6 p1eb 0 cparasitic c=15f

* a starting state for the hold latch, without which the operating point can stall
.nodeset v(x1.hold)={vdd} v(x1.holdb)=0
.tran 0.2n 4.3u

* in below vaz at 3.1 us, above it at 2.1 us and 4.1 us
.meas tran decfall1 trig v(strobe) val='vdd/2' rise=1 td=2u targ v(dec) val='vdd/2' fall=1 td=2u
.meas tran decrise trig v(strobe) val='vdd/2' rise=1 td=3u targ v(dec) val='vdd/2' rise=1 td=3u
.meas tran decfall2 trig v(strobe) val='vdd/2' rise=1 td=4u targ v(dec) val='vdd/2' fall=1 td=4u
.meas tran declow find v(dec) at=2.6u
.meas tran decblow find v(decb) at=3.6u
.meas tran dechigh find v(dec) at=3.6u
.meas tran decbhigh find v(decb) at=2.6u
.meas tran pedestal find par('v(x1.vaz)-v(insrc)') at=1.645u
.meas tran iavg avg i(va) from=1.1u to=4.1u

.meas tran dec_low_v param='declow'
.meas tran dec_high_v param='dechigh'
.meas tran ok param='(declow < 0.1*vdd) && (decbhigh > 0.9*vdd) && (dechigh > 0.9*vdd) && (decblow < 0.1*vdd)'
.meas tran tdec_ns param='max(max(decfall1, decrise), decfall2)*1e9'
.meas tran pedestal_mv param='pedestal*1e3'
.meas tran idd_ua param='-iavg*1e6'

.end
