if (!exists("data")) data = "build/plots/noise.dat"
if (!exists("output")) output = "doc/plots/noise.png"

set datafile columnheaders

# blocks: phase terms, then device shares, each with a column for every corner
stats data index 0 using 2 nooutput
if (STATS_records != 5) exit error data . ": expected 5 phase terms"
stats data index 1 using 0 nooutput
devices = STATS_records
if (devices < 2) exit error data . ": expected device shares"

set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set output output
colours = "#0072B2 #009E73 #D55E00"
set datafile missing "-"
set style data histograms
set style histogram clustered gap 1
set style fill solid border -1
set boxwidth 1
set grid ytics
set yrange [0:80]
set xtics nomirror rotate by 45 right scale 0
set multiplot

set size 0.4,1
set origin 0,0
set lmargin 8
set rmargin 1
set bmargin 7.5
set ylabel "noise at INT, 85 C (uV rms)"
set title "by phase" offset 0,-0.5
set key top left Left reverse
set xrange [-0.6:4.6]
plot for [i=2:4] data index 0 using i:xtic(1) linecolor rgb word(colours, i - 1) title columnheader(i)

set size 0.6,1
set origin 0.4,0
set lmargin 5
set rmargin 1
unset ylabel
set xrange [-0.6:devices - 0.4]
set title "amplifier and ADC line, by device" offset 0,-0.5
plot for [i=2:4] data index 1 using i:xtic(1) linecolor rgb word(colours, i - 1) notitle
unset multiplot
