.include clkgen.spice
.include sampler.spice
.include preamp.spice
.include latch.spice
.include por.spice
.include xdown.spice
.include lvlup.spice
.include seq.spice

.subckt resaz VDDA VDDL VSS clk vcore vref ibias thr_l0 thr_l1 rst_n
xclock VDDA VSS clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb clkgen
xarray VSS vcore vref top p1 p2 hs hc aref avss bref bvss sampler
xamp VDDA VSS ibias vref top out p1e p1eb preamp
xcomp VDDA VSS out p1e p1eb strobe dec decb latch
xdecl VDDA VDDL VSS dec decb dec_l xdown
xclkl VDDA VDDL VSS ckb ck clk_l xdown
xreset VDDA VDDL VSS por_l por
xlogic VDDL VSS clk_l dec_l por_l rst_n hyst_l seq
xhyst VDDA VDDL VSS hyst_l hyst lvlup
xthr0 VDDA VDDL VSS thr_l0 thr0 lvlup
xthr1 VDDA VDDL VSS thr_l1 thr1 lvlup

* wire loads, 0.1 fF/um of Metal2 over the lengths expected beside the array
xw1 p1 VSS cparasitic c=15f $ clkgen to the switch row, 150 um
xw2 p2 VSS cparasitic c=15f $ clkgen to the switch row, 150 um
xw3 hs VSS cparasitic c=15f $ same run as p1
xw4 hc VSS cparasitic c=15f $ same run as p2
xw5 p1e VSS cparasitic c=10f $ to the preamp and latch switches, 100 um
xw6 p1eb VSS cparasitic c=10f $ beside p1e
xw7 strobe VSS cparasitic c=5f $ clkgen to latch, 50 um
xw8 out VSS cparasitic c=5f $ preamp to latch, 50 um
xw9 dec VSS cparasitic c=5f $ latch to crossing, 50 um
xw10 decb VSS cparasitic c=5f $ beside dec
xw11 ck VSS cparasitic c=10f $ clkgen to crossing, 100 um
xw12 ckb VSS cparasitic c=10f $ beside ck
xw13 dec_l VSS cparasitic c=5f $ crossing to the sequencer, 50 um
xw14 clk_l VSS cparasitic c=10f $ crossing to the sequencer's flops, 100 um
xw15 por_l VSS cparasitic c=10f $ por to the sequencer, 100 um
xw16 hyst_l VSS cparasitic c=5f $ sequencer to lvlup, 50 um
xw17 hyst VSS cparasitic c=10f $ lvlup to clkgen, 100 um
xw18 rst_n VSS cparasitic c=20f $ to the block edge, 200 um
xw19 aref VSS cparasitic c=15f $ same run as p1
xw20 avss VSS cparasitic c=15f $ same run as p2
xw21 bref VSS cparasitic c=15f $ same run as p1
xw22 bvss VSS cparasitic c=15f $ same run as p2
xw23 thr_l0 VSS cparasitic c=20f $ from the block edge to lvlup, 200 um
xw24 thr_l1 VSS cparasitic c=20f $ beside thr_l0
xw25 thr0 VSS cparasitic c=10f $ lvlup to clkgen, 100 um
xw26 thr1 VSS cparasitic c=10f $ beside thr0
.ends resaz
