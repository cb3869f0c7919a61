resaz whole circuit, falling and rising thresholds with the sequencer driving hysteresis
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* rail: released at 1.110 V, then 5.4 mV a clock to 1.0885 V and 0.5 mV a clock to 1.0715 V.
* the control block replaces the rest once reset is asserted
vcore core_src 0 pwl(0 1.110 13u 1.110 17u 1.0885 51u 1.0715 53u 1.0715)
rcore core_src vcore 1

* threshold code 00, the chip register's reset value
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.csparam logic_half={vddl/2}

* once RST_N falls the rail holds for two clocks, while the hysteresis that reset sets reaches
* the hysteresis unit, rises 8 mV in two clocks, less than the 10 mV least hysteresis, and then
* 0.5 mV a clock to 1.110 V. the run ends when RST_N is released, or at the end of either
* window without a change. linearize would pad a stopped run, so the raw file holds the
* simulator's own time points
.control
stop when time > 17u when v(rst_n) < $&logic_half
stop when time > 52u
tran 5n 130u
let fall_end = time[length(time)-1]
if fall_end lt 52u
  let fall_rail = v(vcore)[length(time)-1]
  let hold_end = fall_end + 2u
  let fast_end = hold_end + 2u
  let fast_rail = fall_rail + 8m
  let rise_end = fast_end + (1.110 - fast_rail) / 0.5m * 1u
  alter @vcore[pwl] = [ 0 $&fall_rail $&hold_end $&fall_rail $&fast_end $&fast_rail $&rise_end 1.110 ]
  delete all
  stop when time > $&hold_end when v(rst_n) > $&logic_half
  stop when time > $&rise_end
  resume
end
rusage time
write hyst.raw v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
.endc
.end
