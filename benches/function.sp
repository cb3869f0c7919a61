resaz whole circuit, rail falling through the threshold and back
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* rail through 1 ohm: 1.2 V, from 12 us down to 1.04 V and back, 40 mV a clock
vcore core_src 0 pwl(0 1.2 12u 1.2 16u 1.04 19u 1.04 23u 1.2)
rcore core_src vcore 1

* threshold code 00, the chip register's reset value
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.control
tran 5n 31u
rusage time
linearize v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
write function.raw v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
.endc
.end
