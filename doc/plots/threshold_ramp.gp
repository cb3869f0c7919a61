load base.".vars"
load "doc/plots/style.gp"
set output base.".png"

set title "Decisions on the falling rail, 2 mV and then 0.5 mV a clock"
set xlabel "VCORE at the strobe (V)"
set ylabel "decision"
set format x "%.3f"
set xtics 0.004
set yrange [-0.25:1.45]
set ytics ("0, rail low" 0, "1, rail high" 1)
set key bottom right

set arrow 1 from threshold, graph 0 to threshold, graph 1 nohead dt 2 lw 1.5 lc rgb "#c03020"
set label 1 sprintf("falling threshold %.4f V", threshold) at threshold, 0.5 offset 0.8, 0 left tc rgb "#c03020"
set arrow 2 from low, graph 0 to low, graph 1 nohead lc rgb "#808080"
set arrow 3 from high, graph 0 to high, graph 1 nohead lc rgb "#808080"
set label 2 "limit" at low, graph 0.95 offset 0.5, 0 left tc rgb "#808080"
set label 3 "limit" at high, graph 0.95 offset -0.5, 0 right tc rgb "#808080"

plot base.".dat" using 2:($4 == 1 ? $3 : 1/0) with points pt 6 ps 0.9 lc rgb "#808080" title "dec, first pass", \
     base.".dat" using 2:($4 == 2 ? $3 : 1/0) with points pt 7 ps 0.7 lc rgb "#2060a0" title "dec, second pass"
