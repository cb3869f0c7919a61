resaz whole circuit, falling and rising thresholds with the sequencer driving hysteresis
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* rail: released at 1.110 V, windows of 0.5 mV a clock from 1.090 to 1.070 V and from
* 1.080 to 1.110 V, joined at 5 mV a clock
vcore core_src 0 pwl(0 1.110 24u 1.110 28u 1.090 68u 1.070 70u 1.080 130u 1.110)
rcore core_src vcore 1

xdut vdda vddl 0 clk vcore vref ibias rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.control
tran 5n 131u
linearize v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
write hyst.raw v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
.endc
.end
