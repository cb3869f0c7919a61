resaz whole circuit, supply current over whole clocks with reset released
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.include supplies.spice

vcore core_src 0 1.2
rcore core_src vcore 1

* threshold code 00, the chip register's reset value
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

* the bias source and its 50 Mohm come from VDDA too, so their current counts
.tran 5n 19u
.meas tran released find v(rst_n) at=12.9u
.meas tran ia avg i(vdda) from=13u to=19u
.meas tran il avg i(vddl) from=13u to=19u
.meas tran idd_ua param='-(ia+il)*1e6'
.end
