# gnuplot -c tools/plots/ac.gp DATA PNG CAPTION "CORNERS"
set terminal pngcairo size 640,420 font "sans,9" noenhanced
set output ARG2
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font "sans,8"
set logscale x
set format x "%.0s%cHz"
set xrange [1e8:3e11]
set yrange [-20:10]
set xlabel "frequency"
set ylabel "gain, differential pins to output (dB)"
set grid
set key bottom left maxrows 4
corners = ARG4
plot for [index = 0:2 * words(corners) - 1] ARG1 index index using 1:2 with lines \
    linecolor index / 2 + 1 dashtype index % 2 + 1 linewidth 1.5 \
    title sprintf("%s, path %s", word(corners, index / 2 + 1), index % 2 ? "b" : "a")
