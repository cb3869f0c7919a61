Logic-to-analog crossing for the hysteresis control

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/lvlup.spice

.param vdd=3.3 vddl=1.2

va vdda 0 {vdd}
vl vddl 0 {vddl}

* standard-cell driver, on a separate VDDL source to keep its current out of idle_na
vld vddld 0 {vddl}
vin in 0 pulse(0 {vddl} 200n 2n 2n 398n 800n)
rin in ind 1k
xdrive a ind vddld 0 sg13g2_buf_1

xdut vdda vddl 0 a y lvlup

* flop data input in clkgen, about 10 fF of hv gate, and a short wire
xwire y 0 cparasitic c=5f
xgn gn y 0 0 sg13_hv_nmos w=1u l=1u
xgp gn y vdda vdda sg13_hv_pmos w=1u l=1u

.tran 0.1n 1.6u 0 0.5n

.meas tran rise_delay_s trig v(a) val={vddl/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_delay_s trig v(a) val={vddl/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran delay_ns param='max(rise_delay_s,fall_delay_s)*1e9'

* levels after each edge of two periods
.meas tran y_high1 find v(y) at=550n
.meas tran y_low1 find v(y) at=950n
.meas tran y_high2 find v(y) at=1350n
.meas tran ok param='(y_high1 > 0.9*vdd) * (y_high2 > 0.9*vdd) * (y_low1 < 0.1*vdd)'

* static current in each state, well after the edges
.meas tran idle_low_a avg par('-i(vl)-i(va)') from=100n to=190n
.meas tran idle_high_a avg par('-i(vl)-i(va)') from=500n to=590n
.meas tran idle_na param='max(abs(idle_low_a),abs(idle_high_a))*1e9'

.end
