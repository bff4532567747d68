if (!exists("data")) data = "build/plots/wake.dat"
if (!exists("output")) output = "doc/plots/wake.png"

# blocks: trace and held samples of each corner in turn
stats data using 2 nooutput
if (STATS_blocks != 6) exit error data . ": expected a trace and held samples for 3 corners"

set terminal pngcairo size 640,440 font "DejaVu Sans,10" noenhanced
set output output
colours = "#0072B2 #009E73 #D55E00"
band = 0.4

set multiplot
set lmargin 10
set rmargin 3
set xrange [0:*]
set grid xtics ytics
set mxtics 5

set size 1,0.5
set origin 0,0.5
set bmargin 0
set tmargin 1
set format x ""
set ylabel "OUT on the ADC capacitor (mV)"
set yrange [0:800]
set ytics 200
set key top left Left reverse box opaque
plot for [i=0:2] data index 2*i using 1:2 with lines linewidth 1.5 \
        linecolor rgb word(colours, i + 1) title columnheader(2), \
    for [i=0:2] data index 2*i+1 using 1:2 with points pointtype 7 pointsize 0.8 \
        linecolor rgb word(colours, i + 1) notitle

set size 1,0.5
set origin 0,0
set tmargin 0
set bmargin 3.5
set format x "%g"
set xlabel "time from PWRDN release (us)"
set ylabel "held sample error (mV)"
set yrange [-1:1]
set ytics ("-0.5" -0.5, "0" 0, "0.5" 0.5)
set key bottom left Left reverse box opaque
set object 1 rectangle from graph 0, first -band to graph 1, first band \
    fillcolor rgb "#dddddd" fillstyle solid noborder behind
plot for [i=0:2] data index 2*i+1 using 1:3 with linespoints linewidth 1.5 pointtype 7 pointsize 0.8 \
        linecolor rgb word(colours, i + 1) notitle, \
    NaN with boxes fillcolor rgb "#dddddd" fillstyle solid noborder title "0.1 % of full scale"
unset multiplot
