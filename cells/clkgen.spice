.subckt clkgen VDDA VSS clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb

* input buffer
xn0 clkn clk VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum, keeps the load on the 1k source low
xp0 clkn clk VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ twice the nmos for a mid-rail trip
xn1 clkp clkn VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ drives the delay, the strobe predriver and ckb
xp1 clkp clkn VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ twice the nmos

* crossing clocks
xn2 ck clkn VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ 10 fF load, edges near 1 ns
xp2 ck clkn VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ twice the nmos
xn3 ckb clkp VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ same as ck
xp3 ckb clkp VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ same as ck

* strobe driver
xn4 strobep clkp VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ predriver
xp4 strobep clkp VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ predriver
xn5 strobe strobep VSS VSS sg13_hv_nmos w=1u l=0.45u $ 60 fF load
xp5 strobe strobep VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ 60 fF load

* phase delay
xn6 delay clkp starvn VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum switch
xn7 starvn VDDA VSS VSS sg13_hv_nmos w=0.3u l=20u $ about 5 uA, sets the p2 fall after strobe
xp6 delay clkp starvp VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum switch
xp7 starvp VSS VDDA VDDA sg13_hv_pmos w=0.3u l=5u $ about 6 uA, sets the p1 fall after p1e
xc0 delay VSS cap_cmim w=9.5u l=9.5u $ 136 fF delay capacitor
xn8 ckd delay VSS VSS sg13_hv_nmos w=0.3u l=4u $ long to limit crowbar on the slow ramp
xp8 ckd delay VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ long to limit crowbar on the slow ramp
xn9 ckdn ckd VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ sharpens the edge, drives the p1 gate
xp9 ckdn ckd VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ sharpens the edge

* non-overlap core
xn10 p2i ckd VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ nor pull-down
xn11 p2i feed1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ nor pull-down
xp10 p2s ckd VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ series pull-up, doubled
xp11 p2i feed1 p2s VDDA sg13_hv_pmos w=1u l=0.4u $ series pull-up, doubled
xn12 p1i ckdn VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ nor pull-down
xn13 p1i feed2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ nor pull-down
xp12 p1s ckdn VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ series pull-up, doubled
xp13 p1i feed2 p1s VDDA sg13_hv_pmos w=1u l=0.4u $ series pull-up, doubled

* phase drivers
xn14 p1n p1i VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ predriver, also clocks the flop
xp14 p1n p1i VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ predriver
xn15 p1 p1n VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ 150 fF load in about 2 ns
xp15 p1 p1n VDDA VDDA sg13_hv_pmos w=3u l=0.4u $ 150 fF load in about 2 ns
xn16 p2n p2i VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ predriver
xp16 p2n p2i VDDA VDDA sg13_hv_pmos w=1u l=0.4u $ predriver
xn17 p2 p2n VSS VSS sg13_hv_nmos w=1.5u l=0.45u $ 150 fF load in about 2 ns
xp17 p2 p2n VDDA VDDA sg13_hv_pmos w=3u l=0.4u $ 150 fF load in about 2 ns

* gap delays
xn18 hold1 p1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ fast discharge when p1 rises
xp18 hold1 p1 VDDA VDDA sg13_hv_pmos w=0.3u l=10u $ about 3 uA, slow rise sets the gap
xc1 hold1 VSS cap_cmim w=5.5u l=5.5u $ 45 fF gap capacitor
xn19 feed1 hold1 VSS VSS sg13_hv_nmos w=0.3u l=2u $ long to limit crowbar on the slow ramp
xp19 feed1 hold1 VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ long to limit crowbar on the slow ramp
xn20 hold2 p2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ same as the p1 side
xp20 hold2 p2 VDDA VDDA sg13_hv_pmos w=0.3u l=10u $ same as the p1 side
xc2 hold2 VSS cap_cmim w=5.5u l=5.5u $ same as the p1 side
xn21 feed2 hold2 VSS VSS sg13_hv_nmos w=0.3u l=2u $ same as the p1 side
xp21 feed2 hold2 VDDA VDDA sg13_hv_pmos w=0.3u l=2u $ same as the p1 side

* early phase 1
xn22 p1e p1n VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ nor pull-down, 40 fF load
xn23 p1e clkn VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ nor pull-down, 40 fF load
xp22 nore p1n VDDA VDDA sg13_hv_pmos w=2u l=0.4u $ series pull-up, doubled
xp23 p1e clkn nore VDDA sg13_hv_pmos w=2u l=0.4u $ series pull-up, doubled
xn24 p1eb p1e VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ follows p1e so the dummies close after the switches open
xp24 p1eb p1e VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ 20 fF load

* hysteresis flop, master
xn25 master p1n hyst VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp25 master p1i hyst VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate
xn26 mastern master VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp26 mastern master VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn27 masterk mastern VSS VSS sg13_hv_nmos w=0.3u l=1u $ weak keeper
xp27 masterk mastern VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ weak keeper
xn28 master p1i masterk VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp28 master p1n masterk VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate

* hysteresis flop, slave
xn29 honb p1i mastern VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp29 honb p1n mastern VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate
xn30 hon honb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp30 hon honb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn31 honk hon VSS VSS sg13_hv_nmos w=0.3u l=1u $ weak keeper
xp31 honk hon VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ weak keeper
xn32 honb p1n honk VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp32 honb p1i honk VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate

* hysteresis switch drives
xn33 hs p1n nandhs VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair, 30 fF load
xn34 nandhs honb VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair, 30 fF load
xp33 hs p1n VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ 30 fF load
xp34 hs honb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ 30 fF load
xn35 hc p2n VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ 30 fF load
xn36 hc hon VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ 30 fF load
xp35 nors p2n VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u $ series pair, 30 fF load
xp36 hc hon nors VDDA sg13_hv_pmos w=1.2u l=0.4u $ series pair, 30 fF load

* group a flop, master
xn37 amaster p1n thr0 VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp37 amaster p1i thr0 VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate
xn38 amastern amaster VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp38 amastern amaster VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn39 amasterk amastern VSS VSS sg13_hv_nmos w=0.3u l=1u $ weak keeper
xp39 amasterk amastern VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ weak keeper
xn40 amaster p1i amasterk VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp40 amaster p1n amasterk VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate

* group a flop, slave
xn41 aparkb p1i amastern VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp41 aparkb p1n amastern VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate
xn42 apark aparkb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum
xp42 apark aparkb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ minimum
xn43 aparkk apark VSS VSS sg13_hv_nmos w=0.3u l=1u $ weak keeper
xp43 aparkk apark VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ weak keeper
xn44 aparkb p1n aparkk VSS sg13_hv_nmos w=0.3u l=0.45u $ minimum gate
xp44 aparkb p1i aparkk VDDA sg13_hv_pmos w=0.3u l=0.4u $ minimum gate

* group a switch drives
xn45 aref p1n nandaref VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair, 30 fF load
xn46 nandaref aparkb VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ series pair, 30 fF load
xp45 aref p1n VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ 30 fF load
xp46 aref aparkb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ 30 fF load
xn47 avss p2n VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ 30 fF load
xn48 avss apark VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ 30 fF load
xp47 noravss p2n VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u $ series pair, 30 fF load
xp48 avss apark noravss VDDA sg13_hv_pmos w=1.2u l=0.4u $ series pair, 30 fF load

* group b flop, master
xn49 bmaster p1n thr1 VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp49 bmaster p1i thr1 VDDA sg13_hv_pmos w=0.3u l=0.4u $ same as group a
xn50 bmastern bmaster VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp50 bmastern bmaster VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ same as group a
xn51 bmasterk bmastern VSS VSS sg13_hv_nmos w=0.3u l=1u $ same as group a
xp51 bmasterk bmastern VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ same as group a
xn52 bmaster p1i bmasterk VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp52 bmaster p1n bmasterk VDDA sg13_hv_pmos w=0.3u l=0.4u $ same as group a

* group b flop, slave
xn53 bparkb p1i bmastern VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp53 bparkb p1n bmastern VDDA sg13_hv_pmos w=0.3u l=0.4u $ same as group a
xn54 bpark bparkb VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp54 bpark bparkb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ same as group a
xn55 bparkk bpark VSS VSS sg13_hv_nmos w=0.3u l=1u $ same as group a
xp55 bparkk bpark VDDA VDDA sg13_hv_pmos w=0.3u l=1u $ same as group a
xn56 bparkb p1n bparkk VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp56 bparkb p1i bparkk VDDA sg13_hv_pmos w=0.3u l=0.4u $ same as group a

* group b switch drives
xn57 bref p1n nandbref VSS sg13_hv_nmos w=0.6u l=0.45u $ same as group a
xn58 nandbref bparkb VSS VSS sg13_hv_nmos w=0.6u l=0.45u $ same as group a
xp57 bref p1n VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ same as group a
xp58 bref bparkb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u $ same as group a
xn59 bvss p2n VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xn60 bvss bpark VSS VSS sg13_hv_nmos w=0.3u l=0.45u $ same as group a
xp59 norbvss p2n VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u $ same as group a
xp60 bvss bpark norbvss VDDA sg13_hv_pmos w=1.2u l=0.4u $ same as group a

.ends clkgen
