fskd cd: carrier detect attack and release
* ------------------------------------------------------------------
* cd.sp  carrier on, off and on again at 10 MHz
* ------------------------------------------------------------------

.include ../cells/fskd_top.spice
.include fskd_fixture.inc

vdd     vdd    0  {vdd}
vload   vload  0  {vdd}
iref    iref   0  dc 4u
vrange  range_5m 0  0

* ------------------------------------------------------------------
* Carrier phase
* ------------------------------------------------------------------
* Each burst starts and ends at a zero crossing, so the input high-pass
* is left with no step. The first burst starts on a rising half-wave and
* the second on a falling one, after 19.5 cycles on (39 pi) and 3 us off.
vphase  phase  0  pwl(0 0  200n 0  2150n 122.522113  5150n 122.522113  5650n 153.938040)

.save v(cd) v(vdd) v(xdut.ckin)
.tran 0.5n 5650n 0 0.2n

.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2

* ------------------------------------------------------------------
* Attack and release
* ------------------------------------------------------------------
meas tran up1  when v(cd)=$&half rise=1
meas tran down when v(cd)=$&half fall=1
meas tran up2  when v(cd)=$&half rise=2
let rise1 = (up1 - 200n)/1n
let rise2 = (up2 - 5150n)/1n
let rise_ns = max(rise1, rise2)
let fall_ns = (down - 2150n)/1n
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

* The second burst starts on a falling half-wave, so its first rising ckin
* edge comes about 50 ns later. cd must lead that edge for the monoflop to
* fire on it.
meas tran edge2 when v(xdut.ckin)=$&half rise=1 td=5150n
let lead_ns = (edge2 - up2)/1n
echo "lead_ns = $&lead_ns"

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------
meas tran idle max v(cd) from=10n to=200n
let settled = up1 + 20n
meas tran held min v(cd) from=$&settled to=2150n
let idle_pct = idle/vlevel*100
let held_pct = held/vlevel*100
echo "idle_pct = $&idle_pct"
echo "held_pct = $&held_pct"
.endc
.end
