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

* preamp output model, stepping 1 mV down and up after each p1e fall, then a staircase of
* 0.6 mV steps through the sampled level, rising and then falling 0.3 mV apart, so that the
* latch's memory of its last decision widens the turn both ways
vin insrc 0 pwl(0 0.6 0.65u 0.6 0.655u 0.599 1.65u 0.599 1.655u 0.6
+ 2.65u 0.6 2.655u 0.599 3.65u 0.599 3.655u 0.6
+ 4.655u 0.6 4.660u 0.60165 5.155u 0.60165 5.160u 0.6 5.655u 0.6 5.660u 0.60105 6.155u 0.60105 6.160u 0.6
+ 6.655u 0.6 6.660u 0.60045 7.155u 0.60045 7.160u 0.6 7.655u 0.6 7.660u 0.59985 8.155u 0.59985 8.160u 0.6
+ 8.655u 0.6 8.660u 0.59925 9.155u 0.59925 9.160u 0.6 9.655u 0.6 9.660u 0.59865 10.155u 0.59865 10.160u 0.6
+ 10.655u 0.6 10.660u 0.59835 11.155u 0.59835 11.160u 0.6 11.655u 0.6 11.660u 0.59895 12.155u 0.59895 12.160u 0.6
+ 12.655u 0.6 12.660u 0.59955 13.155u 0.59955 13.160u 0.6 13.655u 0.6 13.660u 0.60015 14.155u 0.60015 14.160u 0.6
+ 14.655u 0.6 14.660u 0.60075 15.155u 0.60075 15.160u 0.6 15.655u 0.6 15.660u 0.60135 16.155u 0.60135 16.160u 0.6)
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
.tran 0.2n 16.5u
.csparam half={vdd/2}

.control
run
write latch.raw v(strobe) v(dec) v(in) v(x1.vaz)

* in below vaz at 3.1 us, above it at 2.1 us and 4.1 us
meas tran decfall1 trig v(strobe) val=$&half rise=1 td=2u targ v(dec) val=$&half fall=1 td=2u
meas tran decrise trig v(strobe) val=$&half rise=1 td=3u targ v(dec) val=$&half rise=1 td=3u
meas tran decfall2 trig v(strobe) val=$&half rise=1 td=4u targ v(dec) val=$&half fall=1 td=4u
meas tran declow find v(dec) at=2.6u
meas tran decblow find v(decb) at=3.6u
meas tran dechigh find v(dec) at=3.6u
meas tran decbhigh find v(decb) at=2.6u
meas tran pedestal find v(x1.vaz) at=1.645u
meas tran insrc_level find v(insrc) at=1.645u
meas tran iavg avg i(va) from=1.1u to=4.1u

let ok = (declow lt 0.2*$&half) and (decbhigh gt 1.8*$&half) and (dechigh gt 1.8*$&half) and (decblow lt 0.2*$&half)
let slower = (decfall1 + decrise + abs(decfall1 - decrise))/2
let tdec_ns = (slower + decfall2 + abs(slower - decfall2))/2*1e9
let decision_ns = tdec_ns + 1e3*(1 - ok)
let pedestal_mv = (pedestal - insrc_level)*1e3
let idd_ua = -iavg*1e6
print ok tdec_ns decision_ns pedestal_mv idd_ua
.endc
.end
