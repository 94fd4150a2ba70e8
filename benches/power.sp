fskd power: supply power at 5 Mbps on the 10 MHz range
* ------------------------------------------------------------------
* power.sp  whole circuit, 32-bit PRBS-7, clean supply
* ------------------------------------------------------------------

.include ../tests/cases/stim/power.inc
.include ../cells/fskd_top.spice
.include fskd_fixture.inc

* The load buffers sit on vload, so vdd carries the IP and the iref sink.
vdd     vdd    0  {vdd}
vload   vload  0  {vdd}
iref    iref   0  dc 4u
vrange  range_5m 0  0

.save v(clk) v(data) v(xdut.ckin) i(vdd) v(vdd)
.tran 0.5n 7700n 0 0.2n

.control
run
meas tran isupply avg i(vdd) from=900n to=7700n
meas tran vsupply avg v(vdd) from=900n to=7700n
let p_uw = -isupply*vsupply*1e6
echo "p_uw = $&p_uw"
linearize v(clk) v(data) v(xdut.ckin)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(clk) v(data) v(xdut.ckin)
.endc
.end
