fskd ber2m5: 64-bit PRBS-7 at 2.5 Mbps under supply ripple
* ------------------------------------------------------------------
* ber2m5.sp  whole circuit, 5 MHz range, 271 ns supply ripple
* ------------------------------------------------------------------

.include ../tests/cases/stim/ber2m5.inc
.include ../cells/fskd_top.spice
.include fskd_fixture.inc

vdd     vdd    0  pulse({vdd} {vdd+vstep} 50n 1n 1n 134.5n 271n)
vload   vload  0  pulse({vdd} {vdd+vstep} 50n 1n 1n 134.5n 271n)
iref    iref   0  dc 4u
vrange  range_5m 0  {vdd}

.save v(clk) v(data) v(xdut.ckin)
* Largest step 0.2 ns, as in ber5m: bit errors and margins equal those
* at 0.1 ns (failure notes 7.11 and 9.1).
.tran 0.5n 28100n 0 0.2n

.control
run
linearize v(clk) v(data) v(xdut.ckin)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(clk) v(data) v(xdut.ckin)
.endc
.end
