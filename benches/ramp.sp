fskd ramp: ramp time, comparator delay and recovery
* ------------------------------------------------------------------
* ramp.sp  ramp, comparator and reset timing on both ranges
* ------------------------------------------------------------------

.include fskd_timer.inc

* ------------------------------------------------------------------
* Supply, reference current and range
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
iref     iref     0  dc 4u

* Range switches while the timer is idle, after the third pulse.
vrange   rangedrv 0  pwl(0 0 1000n 0 1001n {vdd})
rrange   rangedrv range_5m  1k

* ------------------------------------------------------------------
* Carrier edges at 2.5 MHz through a kit inverter
* ------------------------------------------------------------------
vck      ckdrv    0  pulse({vdd} 0 20n 1n 1n 199n 400n)
xckin    ckin ckdrv vdd 0  sg13g2_inv_1

.save v(clk) v(rst) v(ramp) v(trip) v(vref) v(vdd)
.tran 0.1n 2000n 0 0.2n

.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2

* ------------------------------------------------------------------
* Pulse 2 on the 10 MHz range, pulse 5 on the 5 MHz range
* ------------------------------------------------------------------
meas tran start10 when v(rst)=$&half fall=2
meas tran cross10 when v(ramp)=v(vref) rise=2
meas tran trip10  when v(trip)=$&half rise=2
meas tran reset10 when v(rst)=$&half rise=2
meas tran clear10 when v(trip)=$&half fall=2
meas tran start5  when v(rst)=$&half fall=5
meas tran cross5  when v(ramp)=v(vref) rise=5
meas tran trip5   when v(trip)=$&half rise=5
meas tran reset5  when v(rst)=$&half rise=5
meas tran clear5  when v(trip)=$&half fall=5

let tramp10_ns = (cross10 - start10)*1e9
let tramp5_ns  = (cross5 - start5)*1e9
let tcomp10_ns = (trip10 - cross10)*1e9
let tcomp5_ns  = (trip5 - cross5)*1e9
let trec10_ns  = (clear10 - reset10)*1e9
let trec5_ns   = (clear5 - reset5)*1e9
echo "tramp10_ns = $&tramp10_ns"
echo "tramp5_ns = $&tramp5_ns"
echo "tcomp10_ns = $&tcomp10_ns"
echo "tcomp5_ns = $&tcomp5_ns"
echo "trec10_ns = $&trec10_ns"
echo "trec5_ns = $&trec5_ns"
.endc
.end
