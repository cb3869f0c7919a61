resaz whole circuit, both always-on supplies and the rail ramping together
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.param tramp=100u

vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})
vcore core_src 0 pwl(0 0 {tramp} 1.2)
rcore core_src vcore 1

* a bandgap reference and bias: up with VDDA, held from VDDA = 1.2 V on
vref vref_src 0 pwl(0 0 {tramp*1.2/vdd} 0.6)
rref vref_src vref 1k
ibias vdda ibias pwl(0 0 {tramp*1.2/vdd} 1u)
rbias vdda ibias 50meg

vunit unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v=v(unit)*v(vdda)
rclk clk_src clk 1k

* threshold code 00, the chip register's reset value
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.csparam tstop={tramp+20u}
.csparam logic_half={vddl/2}

* the run ends one clock after RST_N is first released, or at tstop without a release.
* linearize would pad a stopped run, so the raw file holds the simulator's own time points
.control
stop when v(rst_n) > $&logic_half
tran 5n $&tstop
let released = time[length(time)-1]
if released lt tstop
  let ends = released + 1u
  delete all
  stop when time > $&ends
  resume
end
rusage time
write powerup.raw v(vcore) v(rst_n) v(vddl)
.endc
.end
