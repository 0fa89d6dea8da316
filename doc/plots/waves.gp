# ============================================================================
# waves.gp    write and read waveforms of the column at ss
# ============================================================================
# usage: gnuplot -e "waves='WAVES'; png='PNG'" doc/plots/waves.gp

set terminal pngcairo size 900,640 font "sans,10"
set output png
set multiplot layout 3,1 margins 0.09,0.97,0.08,0.94 spacing 0,0.04
set xrange [60:260]
set yrange [-0.1:1.55]
set ylabel "V"
set key outside right top
set grid
set format x ""

set title "Column bench at ss, 1.4 V, -40 C (extracted column): write 0, write 1, three reads"
plot waves using ($1*1e9):2 with lines lw 1.5 title "wl3", \
     waves using ($1*1e9):4 with lines lw 1.5 title "wl12"

set title ""
plot waves using ($1*1e9):6 with lines lw 1.5 title "bl", \
     waves using ($1*1e9):8 with lines lw 1.5 title "blb", \
     waves using ($1*1e9):10 with lines lw 1.5 title "cvdd"

set format x "%g"
set xlabel "time (ns)"
plot waves using ($1*1e9):12 with lines lw 1.5 title "sae", \
     waves using ($1*1e9):14 with lines lw 1.5 title "dout"
unset multiplot
