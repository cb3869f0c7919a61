resaz whole circuit, logic supply and rail up first, analog supply late, rail between the thresholds
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.param tramp=10u

* VDDL and the rail (1.088 V, midway between the thresholds) in the first 10 us, VDDA from 20 to 30 us
vddl vddl 0 pwl(0 0 {tramp} {vddl})
vcore core_src 0 pwl(0 0 {tramp} 1.088)
rcore core_src vcore 1
vdda vdda 0 pwl(0 0 20u 0 {20u+tramp} {vdd})
vref vref_src 0 pwl(0 0 20u 0 {20u+tramp*1.2/vdd} 0.6)
rref vref_src vref 1k
ibias vdda ibias pwl(0 0 20u 0 {20u+tramp*1.2/vdd} 1u)
rbias vdda ibias 50meg

vunit unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v=v(unit)*v(vdda)
rclk clk_src clk 1k

* threshold code 00, the chip register's reset value
vthr0 thr_l0 0 0
vthr1 thr_l1 0 0

xdut vdda vddl 0 clk vcore vref ibias thr_l0 thr_l1 rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

* a rail at 1.088 V lies below the rising threshold, so reset must never be released
.tran 5n 50u
.meas tran late_rst_max_v max v(rst_n) from=12u to=50u
.end
