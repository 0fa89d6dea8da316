# ============================================================================
# model.gp    access time and minimum supply at every corner
# ============================================================================
# usage: gnuplot -e "model='DATA'; png='PNG'" doc/plots/model.gp

set terminal pngcairo size 1000,440 font "sans,9"
set output png
set multiplot layout 1,2 title "Model bench at every corner (model against extracted column)"
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.85 border -1
set grid ytics
set key top left
set xtics rotate by -25

set title "Access time"
set ylabel "ns"
set yrange [0:9]
plot model using 2:xtic(1) title "model", \
     ''    using 3 title "transistors"

set title "Minimum supply, writes and reads of both polarities"
set ylabel "V"
set yrange [0:1.5]
plot model using 4:xtic(1) title "transistors, 50 mV steps" lc rgb "#4c72b0"
unset multiplot
