if (!exists("data")) data = "build/plots/model.dat"
if (!exists("output")) output = "doc/plots/model.png"

stats data using 2 nooutput
if (STATS_blocks != 3) exit error data . ": expected 3 corners"

set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output output
colours = "#0072B2 #009E73 #D55E00"
set xlabel "skew from the laser edge (ns)"
set ylabel "held output on the ADC capacitor (mV)"
set grid xtics ytics
set key top right Left reverse box opaque

# colour for the corner, line style for the view
plot for [i=0:2] data index i using 1:2 with linespoints linewidth 1.5 pointtype 7 pointsize 0.5 \
        linecolor rgb word(colours, i + 1) title columnheader(2), \
    for [i=0:2] data index i using 1:3 with lines linewidth 1.5 dashtype 2 \
        linecolor rgb word(colours, i + 1) notitle, \
    NaN with linespoints linewidth 1.5 pointtype 7 pointsize 0.5 linecolor rgb "black" title "transistors", \
    NaN with lines linewidth 1.5 dashtype 2 linecolor rgb "black" title "model"
