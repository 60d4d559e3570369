# gnuplot -c tools/plots/dc.gp DATA PNG CAPTION FROM_MV TO_MV TITLE_A TITLE_B
set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output ARG2
from = ARG4 + 0
to = ARG5 + 0
set multiplot layout 2, 1
set label 1 ARG3 at screen 0.01, 0.02 font "sans,8"
set grid
set key top left
set xlabel "differential input at the pins (mV)"
set ylabel "differential output (mV)"
set arrow 1 from from, graph 0 to from, graph 1 nohead dashtype 3
set arrow 2 from to, graph 0 to to, graph 1 nohead dashtype 3
plot ARG1 index 0 using 1:2 with lines linewidth 1.5 title "path a", \
    ARG1 index 1 using 1:2 with lines dashtype 2 linewidth 1.5 title "path b"
unset label 1
unset arrow 1
unset arrow 2
set bmargin 5
set xrange [from:to]
set ylabel "from the line (% of 600 mV)"
plot ARG1 index 2 using 1:2 with lines linewidth 1.5 title ARG6, \
    ARG1 index 3 using 1:2 with lines dashtype 2 linewidth 1.5 title ARG7
unset multiplot
