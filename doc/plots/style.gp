set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2 enhanced
set encoding utf8
set grid lc rgb "#d8d8d8" lw 0.8
set border lc rgb "#404040"
set key top right box lc rgb "#a0a0a0" opaque samplen 2
set bmargin 5
set tmargin 3

# the run that made the plot, under the axis
set label 100 run at screen 0.5, screen 0.025 center font ",7.5" tc rgb "#404040" noenhanced
