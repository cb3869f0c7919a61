load base.".vars"
load "doc/plots/style.gp"
set output base.".png"

set title sprintf("Power-up: VDDA, VDDL and VCORE ramping together in %g µs", ramp)
set xlabel "time (µs)"
set ylabel "V"
set yrange [-0.05:1.45]
set key bottom right Left reverse

set label 1 sprintf("first release at VCORE = %.3f V", release) at first 6, graph 0.42 left
set label 2 sprintf("VDDA ramps to %.2f V (not saved)", vdda) at first 6, graph 0.35 left

plot base.".dat" using 1:2 with lines lw 1.5 lc rgb "#2060a0" title "VCORE", \
     "" using 1:4 with lines lw 1.5 dt 2 lc rgb "#40a040" title "VDDL", \
     "" using 1:3 with lines lw 1.5 lc rgb "#c03020" title "RST_N" noenhanced
