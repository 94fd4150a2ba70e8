# ------------------------------------------------------------------
# sampling_margin.gp  sampling margin per corner and bench
# ------------------------------------------------------------------
# Called by tools/plots.tcl with nominal, mismatch, samples and out set.
# samples is 0 when the mismatch runs are left out.

# least margin that the margin rows hold (ns)
floor = 5

set terminal pngcairo size 800,500 font ",10" noenhanced
set output out

# benches side by side in each corner's column, samples beside their bench
offset(bench)         = 0.25 * (bench - 1)
spread(bench, sample) = offset(bench) + 0.06 + (samples > 1 ? 0.1 * (sample - 1.0) / (samples - 1) : 0)
colour(bench)         = bench == 0 ? 0x1f4e79 : bench == 1 ? 0x2e7d32 : 0xe65100

if (samples > 0) {
    set title sprintf("Sampling margin per corner, nominal circuit and %d fixed-seed mismatch samples\nof ber5m and ber2m5 at slow and fast", samples)
} else {
    set title "Sampling margin per corner, nominal circuit only\nmismatch samples left out"
}
set xrange [-0.5:2.5]
set yrange [*<0:*]
set xtics ("tt" 0, "slow" 1, "fast" 2) scale 0
set grid ytics
set key outside right top reverse Left samplen 1
set ylabel "sampling margin (ns)"

if (samples > 0) {
    plot nominal  using ($3 + offset($1)):5:(colour($1)) with points pt 7 ps 1.4 lc rgb variable notitle, \
         NaN with points pt 7 ps 1.4 lc rgb "#1f4e79" title "demod", \
         NaN with points pt 7 ps 1.4 lc rgb "#2e7d32" title "ber5m", \
         NaN with points pt 7 ps 1.4 lc rgb "#e65100" title "ber2m5", \
         mismatch using ($3 + spread($1, $5)):6:(colour($1)) with points pt 6 ps 0.6 lc rgb variable notitle, \
         NaN with points pt 6 ps 0.6 lc rgb "black" title "mismatch sample", \
         floor with lines dt 2 lw 1.5 lc rgb "#b71c1c" title sprintf("%g ns row limit", floor)
} else {
    plot nominal  using ($3 + offset($1)):5:(colour($1)) with points pt 7 ps 1.4 lc rgb variable notitle, \
         NaN with points pt 7 ps 1.4 lc rgb "#1f4e79" title "demod", \
         NaN with points pt 7 ps 1.4 lc rgb "#2e7d32" title "ber5m", \
         NaN with points pt 7 ps 1.4 lc rgb "#e65100" title "ber2m5", \
         floor with lines dt 2 lw 1.5 lc rgb "#b71c1c" title sprintf("%g ns row limit", floor)
}
