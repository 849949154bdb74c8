# gnuplot -e "data='RESIDUALS'; png='doc/linearity.png'; run='LABEL'" plot/linearity.gp

set terminal pngcairo size 640,400 font "sans,9"
set output png

set xlabel "charge (% of full scale)"
set ylabel "held output minus the fitted line (% of full-scale output)"
set xrange [-2:102]
set grid lc rgb "#dddddd"
set key center top box opaque font ",8"
set label 1 run at screen 0.01, 0.025 font ",7" tc rgb "#555555" noenhanced
set bmargin 5

plot data using 2:(strcol(1) eq "hg" ? $3 : NaN) with linespoints lw 1.5 pt 7 ps 0.8 lc rgb "#1f77b4" \
        title "high gain, full scale 200 fC", \
     data using 2:(strcol(1) eq "lg" ? $3 : NaN) with linespoints lw 1.5 pt 5 ps 0.8 lc rgb "#d62728" \
        title "low gain, full scale 1600 fC"
