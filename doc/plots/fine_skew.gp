if (!exists("data")) data = "build/plots/fine_skew.dat"
if (!exists("output")) output = "doc/plots/fine_skew.png"

stats data using 2 nooutput
if (STATS_blocks != 8 || STATS_records != 256) exit error data . ": expected 3 corners and 5 crossings of 32 codes"

set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output output
set xlabel "FINE code"
set ylabel "delay from IN to RST_G (ns)"
set xrange [-0.5:31.5]
set xtics 0,4,31
set mxtics 4
set grid xtics ytics
set key top left Left reverse box opaque
colours = "#0072B2 #009E73 #D55E00 #CC79A7 #56B4E9 #E69F00 #000000 #999999"

# corners solid, crossings dashed
dash(i) = i < 3 ? 1 : 2
plot for [i=0:7] data index i using 1:2 with linespoints linewidth 1.5 pointtype 7 pointsize 0.5 \
    dashtype dash(i) linecolor rgb word(colours, i + 1) title columnheader(2)
