fskd demod: clock and data from a short 5 Mbps pattern
* ------------------------------------------------------------------
* demod.sp  whole circuit, 20-bit pattern, clean supply
* ------------------------------------------------------------------

.include ../tests/cases/stim/demod.inc
.include ../cells/fskd_top.spice
.include fskd_fixture.inc

vdd     vdd    0  {vdd}
vload   vload  0  {vdd}
iref    iref   0  dc 4u
vrange  range_5m 0  0

.save v(clk) v(data) v(rf_in) v(xdut.ckin)
.tran 0.5n 6700n 0 0.2n

.control
run
linearize v(rf_in) v(xdut.ckin) v(clk) v(data)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(clk) v(data) v(xdut.ckin)
wrdata wave.txt v(rf_in) v(xdut.ckin) v(clk) v(data)
.endc
.end
