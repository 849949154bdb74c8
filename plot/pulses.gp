# gnuplot -e "folder='RUN_FOLDER'; png='doc/pulses.png'; run='LABEL'" plot/pulses.gp

set terminal pngcairo size 640,400 font "sans,9"
set output png

set xlabel "time from the hit (ns)"
set ylabel "out minus baseline (mV)"
set xrange [-20:200]
set yrange [-1050:50]
set grid lc rgb "#dddddd"
set key right center box opaque font ",8" maxrows 4 noenhanced
set label 1 run at screen 0.01, 0.025 font ",7" tc rgb "#555555" noenhanced
set bmargin 5

high = "20 50 100 200"
low = "160 400 800 1600"
colours = "#1f77b4 #2ca02c #ff7f0e #d62728"

plot for [index = 1:4] sprintf("%s/pulse_hg_%s.txt", folder, word(high, index)) using 2:4 \
        with lines lw 1.5 dt 1 lc rgb word(colours, index) title sprintf("high gain, %s fC", word(high, index)), \
     for [index = 1:4] sprintf("%s/pulse_lg_%s.txt", folder, word(low, index)) using 2:4 \
        with lines lw 1.5 dt 2 lc rgb word(colours, index) title sprintf("low gain, %s fC", word(low, index))
