Analog-to-logic crossing into a flop clock input

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/xdown.spice

.param vdd=3.3 vddl=1.2

va vdda 0 {vdd}
vl vddl 0 {vddl}

* separate VDDL source for the flop keeps its current out of idle_na
vlf vddlf 0 {vddl}

* complementary inputs, 2 ns edges through 1 kOhm
vina ina 0 pulse(0 {vdd} 200n 2n 2n 198n 400n)
vinb inb 0 pulse({vdd} 0 200n 2n 2n 198n 400n)
ra ina a 1k
rb inb ab 1k

xdut vdda vddl 0 a ab y xdown

* flop clock input and a short wire
xwire y 0 cparasitic c=10f
xload q qn y vddlf vddlf vddlf 0 sg13g2_dfrbp_1

.tran 0.1n 800n 0 0.5n

.meas tran rise_delay_s trig v(a) val={vdd/2} rise=1 targ v(y) val={vddl/2} rise=1
.meas tran fall_delay_s trig v(a) val={vdd/2} fall=1 targ v(y) val={vddl/2} fall=1
.meas tran delay_ns param='max(rise_delay_s,fall_delay_s)*1e9'

* static current in each state, well after the edges
.meas tran idle_low_a avg par('-i(vl)-i(va)') from=150n to=195n
.meas tran idle_high_a avg par('-i(vl)-i(va)') from=350n to=395n
.meas tran idle_na param='max(abs(idle_low_a),abs(idle_high_a))*1e9'

.end
