Power-on reset on a VDDA ramp up and down

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/por.spice

.param vdd=3.3 vddl=1.2 tramp=100u thold=20u

va vdda 0 pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {2*tramp+thold} 0)
vl vddl 0 {vddl}

xdut vdda vddl 0 por_l por

* reset input of the logic and a short wire
xwire por_l 0 cparasitic c=10f
xload reset_buffered por_l vddl 0 sg13g2_buf_1

* start from all nodes at 0 V without an operating point. at VDDA = 0 and -40 C most
* nodes have no conducting path and the operating point does not converge.
.tran {tramp/2000} {2*tramp+thold} 0 {tramp/500} uic

.meas tran release_vdda_v find v(vdda) when v(por_l)={vddl/2} fall=1
.meas tran reassert_vdda_v find v(vdda) when v(por_l)={vddl/2} rise=1 td={tramp+thold}
.meas tran por_hyst_mv param='(release_vdda_v-reassert_vdda_v)*1000'
.meas tran idd_ua avg par('-1e6*i(va)') from={tramp+thold/2} to={tramp+thold}
.meas tran iddl_ua avg par('-1e6*i(vl)') from={tramp+thold/2} to={tramp+thold}

.end
