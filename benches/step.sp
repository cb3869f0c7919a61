resaz whole circuit, rail stepping from 1.2 to 1.0 V in 1 us, then the threshold code lowered and raised again
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* the step starts at 12.2 us, in phase 2 of a clock, after reset has been released
vcore core_src 0 pwl(0 1.2 12.2u 1.2 13.2u 1.0)
rcore core_src vcore 1

* with reset asserted at 1.0 V the code goes to 11 (0.900 V) at 16.25 us and back to 00
* (1.080 V) at 26.25 us, both in mid phase 2
vthr thr_src 0 pwl(0 0 16.25u 0 16.255u {vddl} 26.25u {vddl} 26.255u 0)
rthr0 thr_src thr_l0 1k
rthr1 thr_src thr_l1 1k

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.csparam logic_half={vddl/2}

* RST_N's first fall after each step counts, so a power-up glitch can't stand in for it. the
* run ends 0.3 us after RST_N falls past the second step, or at 31.5 us without that fall.
* linearize would pad a stopped run, so the raw file holds the simulator's own time points
.control
stop when time > 26.25u when v(rst_n) < $&logic_half
tran 5n 31.5u
let halted = time[length(time)-1]
if halted lt 31.5u
  let ends = halted + 0.3u
  delete all
  stop when time > $&ends
  resume
end
meas tran released find v(rst_n) at=12.1u
meas tran asserted when v(rst_n)=$&logic_half fall=1 td=12.2u
let delay_us = (asserted-12.2u)*1e6
meas tran level_released find v(rst_n) at=26.2u
meas tran level_asserted when v(rst_n)=$&logic_half fall=1 td=26.25u
let level_delay_us = (level_asserted-26.25u)*1e6
print delay_us level_delay_us
rusage time
write step.raw v(vcore) v(thr_l1) v(rst_n)
.endc
.end
