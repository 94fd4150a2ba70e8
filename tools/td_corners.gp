# ------------------------------------------------------------------
# td_corners.gp  Td samples per corner against the limits
# ------------------------------------------------------------------
# Called by tools/plots.tcl with data10, data5, samples and out set.

# limits of the td_10m and td_5m rows (ns)
low10  = 105
high10 = 145
low5   = 210
high5  = 290

set terminal pngcairo size 800,500 font ",10" noenhanced
set output out

# samples spread across each corner's column
spread(corner, sample) = corner + (samples > 1 ? 0.5 * ((sample - 1.0) / (samples - 1) - 0.5) : 0)

set multiplot layout 1,2 margins 0.08,0.98,0.12,0.84 spacing 0.08,0 \
    title sprintf("Td per corner, mismatch run of %d fixed-seed samples per corner\ndelay element, comparator and bias extracted, other blocks schematic", samples)
set xrange [-0.5:2.5]
set xtics ("tt" 0, "slow" 1, "fast" 2) scale 0
set grid ytics
set offsets 0, 0, 4, 4
set key at screen 0.98, screen 0.98 top right reverse Left samplen 2
set ylabel "Td (ns)"

set title "10 MHz range"
plot data10 using (spread($1, $3)):4 with points pt 7 ps 0.6 lc rgb "#1f4e79" title "sample", \
     low10  with lines dt 2 lw 1.5 lc rgb "#b71c1c" title "limit", \
     high10 with lines dt 2 lw 1.5 lc rgb "#b71c1c" notitle

set title "5 MHz range"
unset key
set offsets 0, 0, 8, 8
plot data5 using (spread($1, $3)):4 with points pt 7 ps 0.6 lc rgb "#1f4e79" title "sample", \
     low5  with lines dt 2 lw 1.5 lc rgb "#b71c1c" title "limit", \
     high5 with lines dt 2 lw 1.5 lc rgb "#b71c1c" notitle
unset multiplot
