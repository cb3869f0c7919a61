resaz whole circuit, rail falling through the threshold and back
.include ../cells/resaz.spice
.include sg13g2_stdcell.spice
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3 vddl=1.2
.param tramp=10u

* supplies ramp together, then hold
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddl vddl 0 pwl(0 0 {tramp} {vddl})

* reference and bias as a bandgap gives them: up with VDDA, held from VDDA = 1.2 V on
vref vref_src 0 pwl(0 0 {tramp*1.2/vdd} 0.6)
rref vref_src vref 1k
ibias vdda ibias pwl(0 0 {tramp*1.2/vdd} 1u)
rbias vdda ibias 50meg

* clock from 0 to VDDA
vunit unit 0 pulse(0 1 0.5u 5n 5n 495n 1u)
bclk clk_src 0 v=v(unit)*v(vdda)
rclk clk_src clk 1k

* rail through 1 ohm: 1.2 V, down to 1.04 V and back
vcore core_src 0 pwl(0 1.2 24u 1.2 32u 1.04 36u 1.04 44u 1.2)
rcore core_src vcore 1

xdut vdda vddl 0 clk vcore vref ibias rst_n resaz
xload rst_buf rst_n vddl 0 sg13g2_buf_1

.control
tran 5n 54u
linearize v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
write function.raw v(vcore) v(xdut.strobe) v(xdut.dec) v(rst_n) v(vddl)
.endc
.end
