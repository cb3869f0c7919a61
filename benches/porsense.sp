Power-on reset VDDL sense with VDDA steady

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/por.spice

.param vdd=3.3 vddl=1.2 tramp=20u thold=20u
.csparam tramp={tramp}
.csparam thold={thold}

va vdda 0 {vdd}
vl vddl 0 pwl(0 0 {tramp} {vddl} {tramp+thold} {vddl} {2*tramp+thold} 0)

xdut vdda vddl 0 por_l por

* reset input of the logic and a short wire
xwire por_l 0 cparasitic c=10f
xload reset_buffered por_l vddl 0 sg13g2_buf_1

* half of VDDL for the crossing measurements
ehalf half 0 vddl 0 0.5

.tran 10n {2*tramp+thold} 0 20n

.control
run
meas tran vddl_release_v find v(vddl) when v(por_l)=v(half) fall=1
* reset held below 0.5 V of VDDL, released on the plateau
let settled = (time gt tramp+thold/2) and (time lt tramp+thold)
let absent = (v(vddl) gt 0.05) and (v(vddl) lt 0.5)
let wrong_high = absent and (v(por_l) lt v(half))
let wrong_low = settled and (v(por_l) gt 0.1*v(vddl))
let sense_ok = (vecmax(wrong_high) lt 0.5) and (vecmax(wrong_low) lt 0.5)
print sense_ok
.endc

.end
