# ------------------------------------------------------------------
# model_margin.gp  per-bit sampling margin of the long model records
# ------------------------------------------------------------------
# Called with folder (build/model_ber) and out (the PNG) set.

set terminal pngcairo size 800,500 font ",10" noenhanced
set output out
set multiplot layout 1,2 title "Model: sampling margin of each bit, 10220 bits of PRBS-9, ripple and seeded noise jitter"
set style fill solid 0.6 noborder
set boxwidth 0.45 absolute
set logscale y
set yrange [0.8:20000]
set ylabel "bits"
set xlabel "sample to nearest ckin edge (ns)"
set grid ytics lc rgb "#dddddd"
set key top right
set arrow from 5, graph 0 to 5, graph 1 nohead dt 2 lc rgb "#c62828"

bin(x) = 0.5 * floor(x / 0.5)
margin(before, after) = before < after ? before : after
colours = "#1f4e79 #2e7d32 #ef6c00"
corners = "tt slow fast"

set title "5 Mbps, 10 MHz range"
set xrange [0:50]
plot for [i=1:3] folder."/".word(corners, i)."/margins_5m.txt" using (bin(margin($2, $3))):(1) \
    smooth frequency with boxes lc rgb word(colours, i) title word(corners, i)

set title "2.5 Mbps, 5 MHz range"
set xrange [0:70]
plot for [i=1:3] folder."/".word(corners, i)."/margins_2m5.txt" using (bin(margin($2, $3))):(1) \
    smooth frequency with boxes lc rgb word(colours, i) title word(corners, i)
unset multiplot
