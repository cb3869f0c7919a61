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

x1 vdda 0 clk hyst p1 p1e p1eb p2 hs hc strobe ck ckb clkgen_loaded

* a starting state for the hysteresis flop, without which the operating point can stall
.nodeset v(x1.xclkgen.hon)=0 v(x1.xclkgen.honb)={vdd}
.tran 0.5n 6.2u

* edges of the second clock (CLK rises at 1.1 us)
.meas tran gap12 trig v(p2) val='vdd/2' fall=2 targ v(p1) val='vdd/2' rise=2
.meas tran gap21 trig v(p1) val='vdd/2' fall=2 targ v(p2) val='vdd/2' rise=2
.meas tran early trig v(p1e) val='vdd/2' fall=2 targ v(p1) val='vdd/2' fall=2
.meas tran lead trig v(strobe) val='vdd/2' rise=2 targ v(p2) val='vdd/2' fall=2
.meas tran strobedelay trig v(clk) val='vdd/2' rise=2 targ v(strobe) val='vdd/2' rise=2
.meas tran p1efirst trig v(p1e) val='vdd/2' fall=2 targ v(strobe) val='vdd/2' fall=2
.meas tran p1ehigh trig v(p1e) val='vdd/2' rise=2 targ v(p1e) val='vdd/2' fall=2
.meas tran iavg avg i(va) from=1.1u to=6.1u

* hon is sampled at the p1 rise near 3.19 us and again near 5.19 us
.meas tran hson min v(hs) from=3.25u to=5.15u
.meas tran hcon max v(hc) from=3.25u to=5.15u
.meas tran hs1 find v(hs) at=5.35u
.meas tran hs2 find v(hs) at=5.85u
.meas tran hc1 find v(hc) at=5.35u
.meas tran hc2 find v(hc) at=5.85u

.meas tran gap12_ns param='gap12*1e9'
.meas tran gap21_ns param='gap21*1e9'
.meas tran early_ns param='early*1e9'
.meas tran lead_ns param='lead*1e9'
.meas tran strobe_ns param='strobedelay*1e9'
.meas tran p1e_skew_ns param='p1efirst*1e9'
.meas tran p1e_high_ns param='p1ehigh*1e9'
.meas tran idd_ua param='-iavg*1e6'
.meas tran hon_ok param='(hson > 0.9*vdd) && (hcon < 0.1*vdd) && (hs1 > 0.9*vdd) && (hs2 < 0.1*vdd) && (hc1 < 0.1*vdd) && (hc2 > 0.9*vdd)'

.end
