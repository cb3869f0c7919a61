clkgen testbench
.include ../cells/clkgen.spice
.include clkgen_loads.spice
.param vdd=3.3 vddl=1.2

va vdda 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
rclk clksrc clk 1k

* hyst is raised in mid-phase 2 of the third clock and dropped in that of the fifth
vhyst hystsrc 0 pwl(0 0 2.85u 0 2.855u {vdd} 4.85u {vdd} 4.855u 0)
rhyst hystsrc hyst 1k

* thr steps through 01, 10 and 11 in mid-phase 2 of the second, fourth and sixth clocks
vthr0 thr0src 0 pwl(0 0 1.85u 0 1.855u {vdd} 3.85u {vdd} 3.855u 0 5.85u 0 5.855u {vdd})
rthr0 thr0src thr0 1k
vthr1 thr1src 0 pwl(0 0 3.85u 0 3.855u {vdd})
rthr1 thr1src thr1 1k

x1 vdda 0 clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb clkgen_loaded

* a starting state for the three flops, without which the operating point can stall
.nodeset v(x1.xclkgen.hon)=0 v(x1.xclkgen.honb)={vdd}
.nodeset v(x1.xclkgen.apark)=0 v(x1.xclkgen.aparkb)={vdd}
.nodeset v(x1.xclkgen.bpark)=0 v(x1.xclkgen.bparkb)={vdd}
.tran 0.5n 7.2u

* edges of the second clock (CLK rises at 1.1 us)
.meas tran gap12 trig v(p2) val='vdd/2' fall=2 targ v(p1) val='vdd/2' rise=2
.meas tran gap21 trig v(p1) val='vdd/2' fall=2 targ v(p2) val='vdd/2' rise=2
.meas tran early trig v(p1e) val='vdd/2' fall=2 targ v(p1) val='vdd/2' fall=2
.meas tran lead trig v(strobe) val='vdd/2' rise=2 targ v(p2) val='vdd/2' fall=2
.meas tran strobedelay trig v(clk) val='vdd/2' rise=2 targ v(strobe) val='vdd/2' rise=2
.meas tran p1efirst trig v(p1e) val='vdd/2' fall=2 targ v(strobe) val='vdd/2' fall=2
.meas tran p1ehigh trig v(p1e) val='vdd/2' rise=2 targ v(p1e) val='vdd/2' fall=2
.meas tran iavg avg i(va) from=1.1u to=6.1u

* drive levels as 1 above 0.9 vdd, -1 below 0.1 vdd and 0 between, so that no figure is a
* voltage that sits at a rail to within the simulator's tolerance
.func level(x) {(x > 0.9*vdd) - (x < 0.1*vdd)}

* hon is sampled at the p1 rise near 3.19 us and again near 5.19 us
.meas tran hson min par('level(v(hs))') from=3.25u to=5.15u
.meas tran hcon max par('level(v(hc))') from=3.25u to=5.15u
.meas tran hs1 find par('level(v(hs))') at=5.35u
.meas tran hs2 find par('level(v(hs))') at=5.85u
.meas tran hc1 find par('level(v(hc))') at=5.35u
.meas tran hc2 find par('level(v(hc))') at=5.85u

* thr is sampled at the p1 rises near 1.19, 2.19, 4.19 and 6.19 us, and each code is read
* 0.23 us later in phase 1 and 0.73 us later in phase 2
.meas tran aref00p1 find par('level(v(aref))') at=1.42u
.meas tran avss00p1 find par('level(v(avss))') at=1.42u
.meas tran bref00p1 find par('level(v(bref))') at=1.42u
.meas tran bvss00p1 find par('level(v(bvss))') at=1.42u
.meas tran aref00p2 find par('level(v(aref))') at=1.92u
.meas tran avss00p2 find par('level(v(avss))') at=1.92u
.meas tran bref00p2 find par('level(v(bref))') at=1.92u
.meas tran bvss00p2 find par('level(v(bvss))') at=1.92u

* thr0 has risen, but group a stays unparked until the next p1 rise
.meas tran arefwait find par('level(v(aref))') at=2.05u
.meas tran avsswait find par('level(v(avss))') at=2.05u

.meas tran aref01p1 find par('level(v(aref))') at=2.42u
.meas tran avss01p1 find par('level(v(avss))') at=2.42u
.meas tran bref01p1 find par('level(v(bref))') at=2.42u
.meas tran bvss01p1 find par('level(v(bvss))') at=2.42u
.meas tran aref01p2 find par('level(v(aref))') at=2.92u
.meas tran avss01p2 find par('level(v(avss))') at=2.92u
.meas tran bref01p2 find par('level(v(bref))') at=2.92u
.meas tran bvss01p2 find par('level(v(bvss))') at=2.92u

.meas tran aref10p1 find par('level(v(aref))') at=4.42u
.meas tran avss10p1 find par('level(v(avss))') at=4.42u
.meas tran bref10p1 find par('level(v(bref))') at=4.42u
.meas tran bvss10p1 find par('level(v(bvss))') at=4.42u
.meas tran aref10p2 find par('level(v(aref))') at=4.92u
.meas tran avss10p2 find par('level(v(avss))') at=4.92u
.meas tran bref10p2 find par('level(v(bref))') at=4.92u
.meas tran bvss10p2 find par('level(v(bvss))') at=4.92u

.meas tran aref11p1 find par('level(v(aref))') at=6.42u
.meas tran avss11p1 find par('level(v(avss))') at=6.42u
.meas tran bref11p1 find par('level(v(bref))') at=6.42u
.meas tran bvss11p1 find par('level(v(bvss))') at=6.42u
.meas tran aref11p2 find par('level(v(aref))') at=6.92u
.meas tran avss11p2 find par('level(v(avss))') at=6.92u
.meas tran bref11p2 find par('level(v(bref))') at=6.92u
.meas tran bvss11p2 find par('level(v(bvss))') at=6.92u

.meas tran gap12_ns param='gap12*1e9'
.meas tran gap21_ns param='gap21*1e9'
.meas tran gap_ns param='min(gap12,gap21)*1e9'
.meas tran early_ns param='early*1e9'
.meas tran lead_ns param='lead*1e9'
.meas tran strobe_ns param='strobedelay*1e9'
.meas tran p1e_skew_ns param='p1efirst*1e9'
.meas tran p1e_high_ns param='p1ehigh*1e9'
.meas tran idd_ua param='-iavg*1e6'
.meas tran hon_ok param='(hson == 1) && (hcon == -1) && (hs1 == 1) && (hs2 == -1) && (hc1 == -1) && (hc2 == 1)'

* every group on vref in phase 1
.meas tran phase1_ok param='(aref00p1 == 1) && (avss00p1 == -1) && (bref00p1 == 1) && (bvss00p1 == -1)
+ && (aref01p1 == 1) && (avss01p1 == -1) && (bref01p1 == 1) && (bvss01p1 == -1)
+ && (aref10p1 == 1) && (avss10p1 == -1) && (bref10p1 == 1) && (bvss10p1 == -1)
+ && (aref11p1 == 1) && (avss11p1 == -1) && (bref11p1 == 1) && (bvss11p1 == -1)'

* in phase 2 a parked group stays on vref and an unparked one goes to vss
.meas tran phase2_ok param='(aref00p2 == -1) && (avss00p2 == 1) && (bref00p2 == -1) && (bvss00p2 == 1)
+ && (aref01p2 == 1) && (avss01p2 == -1) && (bref01p2 == -1) && (bvss01p2 == 1)
+ && (aref10p2 == -1) && (avss10p2 == 1) && (bref10p2 == 1) && (bvss10p2 == -1)
+ && (aref11p2 == 1) && (avss11p2 == -1) && (bref11p2 == 1) && (bvss11p2 == -1)'

.meas tran park_ok param='phase1_ok && phase2_ok && (arefwait == -1) && (avsswait == 1)'

.end
