.subckt lvlup VDDA VDDL VSS a y

* input inverter
xpi ab a VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u $ drives the 4 um hv gate
xni ab a VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum

* pull-downs
xna na a VSS VSS sg13_hv_nmos w=4u l=0.45u $ wide, its gate only reaches VDDL (1.08 V at slow)
xnb nb ab VSS VSS sg13_hv_nmos w=4u l=0.45u $ as xna

* cross-coupled pair
xpa na nb VDDA VDDA sg13_hv_pmos w=0.3u l=4u $ long and narrow so the pull-downs win against 3.63 V of drive
xpb nb na VDDA VDDA sg13_hv_pmos w=0.3u l=4u $ as xpa

* output inverter
xpo y na VDDA VDDA sg13_hv_pmos w=1u l=0.45u $ restores a sharp edge into the flop input
xno y na VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ as xpo

.ends lvlup
