resaz whole circuit, rail stepping from 1.2 to 1.0 V in 1 us
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

* the step starts at 13.2 us, in phase 2 of a clock, after reset has been released
vcore core_src 0 pwl(0 1.2 13.2u 1.2 14.2u 1.0)
rcore core_src vcore 1

xdut vdda vddl 0 clk vcore vref ibias rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.tran 5n 21u
.meas tran released find v(rst_n) at=13.1u
.meas tran asserted when v(rst_n)={vddl/2} fall=last
.meas tran delay_us param='(asserted-13.2u)*1e6'
.end
