load base.".vars"
load "doc/plots/style.gp"
set output base.".png"

set title "Preamp noise density before autozero, referred to the rail"
set xlabel "frequency (Hz)"
set ylabel "noise density at the rail (nV/√Hz)"
set logscale xy
set xrange [1e3:1e10]
set format x "10^{%L}"
set format y "10^{%L}"
set key bottom left

set label 1 sprintf("trip noise %.1f µV rms (estimate): kT/C of the array %.1f µV rms\nand the preamp noise left after autozero", total, ktc) at graph 0.97, graph 0.92 right

plot base.".dat" using 1:2 with lines lw 1.5 lc rgb "#2060a0" \
       title sprintf("phase 1, autozero: noise at top × %.4g", ratio), \
     "" using 1:3 with lines lw 1.5 lc rgb "#c03020" \
       title sprintf("phase 2, compare: noise at out / open-loop gain %.4g × %.4g", gain, ratio)
