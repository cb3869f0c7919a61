load base.".vars"
load "doc/plots/style.gp"
set output base.".png"

set title "Threshold code lowered and raised with VCORE at 1.0 V"
set xlabel "time (µs)"
set ylabel "V"
set xrange [8:29]
set yrange [-0.05:1.45]
set key bottom left Left reverse

set label 1 "code 11 (0.900 V)" at first 15.5, graph 0.93 left
set label 2 "code 00 (1.080 V)" at first 25.5, graph 0.93 left
set label 3 sprintf("RST_N asserted %.2f µs later", delay) at first 25.0, graph 0.6 right noenhanced

plot base.".dat" using 1:2 with lines lw 1.5 lc rgb "#2060a0" title "VCORE", \
     "" using 1:3 with lines lw 1.5 dt 2 lc rgb "#40a040" title "thr_l1 and thr_l0" noenhanced, \
     "" using 1:4 with lines lw 1.5 lc rgb "#c03020" title "RST_N" noenhanced
