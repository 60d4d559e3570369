# gnuplot -c tools/plots/wave.gp DATA PNG CAPTION
set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output ARG2
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font "sans,8"
set xlabel "time (ns)"
set ylabel "differential output (mV)"
set grid
set key outside top center horizontal
plot ARG1 index 0 using 1:2 with lines linewidth 1 title "output", \
    ARG1 index 1 using 1:2 with points pointtype 7 pointsize 0.5 title "symbol centres"
