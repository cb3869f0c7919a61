.subckt xdown VDDA VDDL VSS a ab y

* pull-downs
xna yb a VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum length, driven from VDDA it overpowers the lv pmos about tenfold
xnb yy ab VSS VSS sg13_hv_nmos w=1u l=0.45u $ as xna

* cross-coupled pair
xpa yb yy VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u $ small so the pull-downs win at 1.08 V with margin
xpb yy yb VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u $ as xpa

* output inverter
xpo y yb VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u $ drives a flop clock input and wire, as a buf_1 output
xno y yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ as a buf_1 output

.ends xdown
