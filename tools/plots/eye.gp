# gnuplot -c tools/plots/eye.gp DATA PNG CAPTION STEP_PS
set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output ARG2
step = ARG4 + 0
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font "sans,8"
set xrange [-step:step]
set xlabel "time from the symbol centre (ps)"
set ylabel "differential output (mV)"
set grid front
plot ARG1 using 1:2 with lines linewidth 1 linecolor rgb "#D00000A0" notitle
