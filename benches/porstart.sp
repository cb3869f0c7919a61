Power-on reset start-up with VDDA held at its ramp's end

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/por.spice

.param vdd=2.97 vddl=1.2 tramp=100u tend=500u
.csparam tend={tend}

va vdda 0 pwl(0 0 {tramp} {vdd})
vl vddl 0 pwl(0 0 {tramp} {vddl})

xdut vdda vddl 0 por_l por

* the sequencer's two por inverters and the wire to them
xwire por_l 0 cparasitic c=10f
xinv1 por_a por_l vddl 0 sg13g2_inv_1
xinv2 por_b por_l vddl 0 sg13g2_inv_1

* half of VDDL for the crossing
ehalf half 0 vddl 0 0.5

* no operating point: at VDDA = 0 most nodes have no conducting path
.tran 50n {tend} 0 200n uic

.control
run
meas tran release_vdda_v find v(vdda) when v(por_l)=v(half) fall=1
* released means por_l low through the last 50 us of the hold
let late = time gt tend-50u
let high = late and (v(por_l) gt 0.1*v(vddl))
let released = vecmax(high) lt 0.5
print released
.endc

.end
