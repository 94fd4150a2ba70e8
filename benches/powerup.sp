fskd powerup: first good bit after the supply rises
* ------------------------------------------------------------------
* powerup.sp  supply ramp with the carrier already on
* ------------------------------------------------------------------

.include ../tests/cases/stim/powerup.inc
.include ../cells/fskd_top.spice
.include fskd_fixture.inc

* The bandgap's current starts once the supply is up, so the sink never
* drags iref below ground while the mirror is still off.
vdd     vdd    0  pwl(0 0 100n {vdd})
vload   vload  0  pwl(0 0 100n {vdd})
iref    iref   0  pwl(0 0 100n 0 200n 4u)
vrange  range_5m 0  0

.save v(clk) v(data) v(xdut.ckin)
.tran 0.5n 13300n 0 0.1n uic

.control
run
linearize v(clk) v(data) v(xdut.ckin)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(clk) v(data) v(xdut.ckin)
.endc
.end
