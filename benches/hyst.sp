resaz whole circuit, falling and rising thresholds with the sequencer driving hysteresis
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* rail: released at 1.110 V, windows of 0.5 mV a clock from 1.090 to 1.071 V and from
* 1.080 to 1.110 V, joined at up to 5 mV a clock
vcore core_src 0 pwl(0 1.110 13u 1.110 17u 1.090 55u 1.071 57u 1.080 117u 1.110)
rcore core_src vcore 1

xdut vdda vddl 0 clk vcore vref ibias rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.csparam logic_half={vddl/2}

* the run ends when RST_N is released in the rising window, or runs out the ramp without a
* release. linearize would pad a stopped run out to the tran's end, so the raw file holds the
* simulator's own time points
.control
stop when time > 57u when v(rst_n) > $&logic_half
tran 5n 118u
rusage time
write hyst.raw v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
.endc
.end
