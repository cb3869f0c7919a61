* clkgen and its next-stage loads, shared by the clkgen and pm benches
.subckt clkgen_loaded VDDA VSS clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb
xclkgen VDDA VSS clk hyst thr0 thr1 p1 p1e p1eb p2 hs hc aref avss bref bvss strobe ck ckb clkgen
xl1 p1 VSS cparasitic c=150f
xl2 p2 VSS cparasitic c=150f
xl3 hs VSS cparasitic c=30f
xl4 hc VSS cparasitic c=30f
xl5 p1e VSS cparasitic c=40f
xl6 p1eb VSS cparasitic c=20f
xl7 strobe VSS cparasitic c=60f
xl8 ck VSS cparasitic c=10f
xl9 ckb VSS cparasitic c=10f
xl10 aref VSS cparasitic c=30f
xl11 avss VSS cparasitic c=30f
xl12 bref VSS cparasitic c=30f
xl13 bvss VSS cparasitic c=30f
.ends clkgen_loaded
