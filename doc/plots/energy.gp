# ============================================================================
# energy.gp    write energy breakdown of both columns
# ============================================================================
# usage: gnuplot -e "energy='DATA'; png='PNG'" doc/plots/energy.gp

set terminal pngcairo size 760,460 font "sans,10"
set output png
set title "Write energy a column at tt, 1.8 V, 25 C (extracted columns, 16 flipping writes)"
set style data histograms
set style histogram rowstacked
set style fill solid 0.85 border -1
set boxwidth 0.55
set ylabel "fJ a write"
set yrange [0:*]
set key outside right top
set grid ytics
plot energy using 2:xtic(1) title "bitline restore", \
     ''     using 3 title "write driver and CVDD", \
     ''     using 4 title "cell flip", \
     ''     using 5 title "data inverter", \
     ''     using 6 title "sense amplifier", \
     ''     using 7 title "control lines"
