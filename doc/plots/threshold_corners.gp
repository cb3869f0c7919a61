load base.".vars"
load "doc/plots/style.gp"
set output base.".png"

set title "Falling threshold over corners and mismatch"
set ylabel "falling threshold (V)"
set format y "%.3f"
set xrange [-0.5:2.5]
set yrange [low - 0.003:high + 0.003]
set xtics ("tt" 0, "slow" 1, "fast" 2)
set grid noxtics
set key top right

set arrow 1 from graph 0, first low to graph 1, first low nohead dt 2 lw 1.5 lc rgb "#c03020"
set arrow 2 from graph 0, first high to graph 1, first high nohead dt 2 lw 1.5 lc rgb "#c03020"
set label 1 sprintf("limit %.3f V", low) at graph 0.02, first low offset 0, 0.6 left tc rgb "#c03020"
set label 2 sprintf("limit %.3f V", high) at graph 0.02, first high offset 0, -0.7 left tc rgb "#c03020"

plot base.".dat" index 0 using 1:2 with points pt 13 ps 2 lc rgb "#2060a0" title "nominal", \
     "" index 1 using 1:2 with points pt 6 ps 0.9 lc rgb "#404040" title "mismatch samples"
