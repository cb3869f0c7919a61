.subckt latch VDDA VSS in p1e p1eb strobe dec decb

* vaz sample and hold
* the switch gate has its own fast driver. a slow p1e edge lets the switch charge go mostly
* to vaz while in is pulled down, and the dummy no longer cancels it.
xn1 p1en p1e VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp1 p1en p1e VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn2 sample p1en VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ sub-ns fall on the switch gate
xp2 sample p1en VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ twice the nmos
xn3 vaz sample in VSS sg13_hv_nmos w=0.6u l=0.45u ng=2 $ two fingers so the dummy is exactly one
xn4 vaz p1eb vaz VSS sg13_hv_nmos w=0.3u l=0.45u $ half-size dummy
xc1 VSS vaz cap_cmim w=12u l=12u $ 218 fF, reversed to keep the series resistor off the floating node

* evaluate gating
* the strongarm is held in reset while p1e is high, so vaz is sampled in the state that precedes
* the decision. the slow rise of p1ed covers a p1e fall that comes a few ns before the strobe fall.
xn5 p1ed p1e VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fast fall when p1e rises
xp3 p1ed p1e p1es VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum switch
xp4 p1es VSS VDDA VDDA sg13_hv_pmos w=0.3u l=10u $ about 3 uA for a rise near 10 ns
xc2 p1ed VSS cap_cmim w=3.5u l=3.5u $ 18 fF delay capacitor
xn6 evalb strobe gates VSS sg13_hv_nmos w=1u l=0.45u $ series pair, doubled
xn7 gates p1ed VSS VSS sg13_hv_nmos w=1u l=0.45u $ series pair, doubled
xp5 evalb strobe VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ drives the tail and reset gates
xp6 evalb p1ed VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ drives the tail and reset gates

* preamp
* a strongarm placed directly on in and vaz kicks both with about the same charge, but the two
* nodes differ in capacitance and source impedance, so the kicks differ by several mV. this
* static stage with equal output capacitors turns the kickback into a common-mode step.
xp7 ptail VSS VDDA VDDA sg13_hv_pmos w=0.3u l=30u $ about 1 uA; 30 um keeps it under 2 uA at VDDA 3.63 V, ss and -40 C
xp8 pa in ptail ptail sg13_hv_pmos w=2u l=1u $ 2 um2 for matching, narrow for low gate-drain coupling
xp9 pb vaz ptail ptail sg13_hv_pmos w=2u l=1u $ matches the in side
xn8 pa pa VSS VSS sg13_hv_nmos w=0.5u l=8u $ long diode load, gain of 2 to 3
xn9 pb pb VSS VSS sg13_hv_nmos w=0.5u l=8u $ matches the in side
xc3 pa VSS cap_cmim w=8.1u l=8.1u $ 100 fF absorbs the strongarm kickback
xc4 pb VSS cap_cmim w=8.1u l=8.1u $ matches the in side

* strongarm
xp10 tail evalb VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ fast tail charge
xp11 xa pb tail VDDA sg13_hv_pmos w=2u l=0.5u $ 1 um2, offset divided by the preamp gain
xp12 xb pa tail VDDA sg13_hv_pmos w=2u l=0.5u $ matches the a side
xp13 outa outb xa VDDA sg13_hv_pmos w=1u l=0.4u $ regeneration
xp14 outb outa xb VDDA sg13_hv_pmos w=1u l=0.4u $ regeneration
xn10 outa outb VSS VSS sg13_hv_nmos w=1u l=0.45u $ regeneration
xn11 outb outa VSS VSS sg13_hv_nmos w=1u l=0.45u $ regeneration
xn12 tail evalb VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fixes the input pair state in reset
xn13 xa evalb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum reset
xn14 xb evalb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum reset
xn15 outa evalb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum reset
xn16 outb evalb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum reset

* output isolation
* each strongarm output drives an idle inverter, so its load does not depend on the held decision.
xn17 seta outa VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp15 seta outa VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn18 setb outb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp16 setb outb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum

* decision hold
xn19 hold seta nanda VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair
xn20 nanda holdb VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair
xp17 hold seta VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xp18 hold holdb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn21 holdb setb nandb VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair
xn22 nandb hold VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair
xp19 holdb setb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xp20 holdb hold VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum

* outputs
xn23 dec holdb VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ crossing gate and probe
xp21 dec holdb VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ crossing gate and probe
xn24 decb hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ same as dec
xp22 decb hold VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ same as dec

.ends latch
