# gnuplot -e "data='build/enc_cdet/enc.dat'; png='doc/enc_cdet.png'; run='LABEL'" plot/enc_cdet.gp

set terminal pngcairo size 640,400 font "sans,9"
set output png

set xlabel "detector capacitance (pF)"
set ylabel "ENC (e rms)"
set xrange [0:55]
set yrange [0:*]
set grid lc rgb "#dddddd"
set key left top box opaque font ",8" noenhanced
set label 1 run at screen 0.01, 0.025 font ",7" tc rgb "#555555" noenhanced
set bmargin 5

set linetype 1 lc rgb "#1f77b4"
set linetype 2 lc rgb "#2ca02c"
set linetype 3 lc rgb "#d62728"
set linetype 4 lc rgb "#ff7f0e"
set linetype 5 lc rgb "#9467bd"

set arrow 1 from 33, graph 0 to 33, graph 1 nohead dt 3 lc rgb "#888888"
set arrow 2 from graph 0, first 2000 to graph 1, first 2000 nohead dt 3 lc rgb "#888888"
set label 2 "limit at 33 pF" at 34, first 2080 font ",8" tc rgb "#555555"

set linetype 6 lc rgb "#8c564b"

# columns in the order of make enc-cdet: the five corners in high gain, ff_cold at
# 85 C in high gain, then tt in low gain
plot for [column = 2:6] data using 1:column with linespoints lw 1.5 pt 7 ps 0.7 \
        title columnheader(column).", high gain", \
     data using 1:7 with linespoints lw 1.5 pt 9 ps 0.7 lt 6 title "ff, 3.6 V, 85 C, bcs, high gain", \
     data using 1:8 with linespoints lw 1.5 pt 5 ps 0.7 dt 2 lc rgb "black" title "tt, low gain"
