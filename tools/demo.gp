# ------------------------------------------------------------------
# demo.gp  carrier, ckin, clk and data of the demod run
# ------------------------------------------------------------------
# Called with wave (the run's wave.txt) and out (the PNG) set.

set terminal pngcairo size 1000,700 font ",10" noenhanced
set output out
set multiplot layout 4,1 margins 0.08,0.97,0.08,0.96 spacing 0,0.02
set xrange [0:6.7]
unset xtics
set grid

set ylabel "rf_in (mV)"
plot wave using ($1*1e6):($2*1e3) with lines lw 1 lc rgb "#1f4e79" notitle
set ylabel "ckin (V)"
plot wave using ($1*1e6):3 with lines lw 1 lc rgb "#2e7d32" notitle
set ylabel "clk (V)"
plot wave using ($1*1e6):4 with lines lw 1 lc rgb "#b71c1c" notitle
set xtics
set xlabel "time (us)"
set ylabel "data (V)"
plot wave using ($1*1e6):5 with lines lw 1 lc rgb "#4a148c" notitle
unset multiplot
