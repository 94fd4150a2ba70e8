fskd td: monoflop time Td on both ranges
* ------------------------------------------------------------------
* td.sp  monoflop time on the 10 MHz and 5 MHz ranges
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

.save v(clk) v(vdd)

* With a 0.2 ns largest step one sample at fast and 0 C stopped on a time
* step too small at a comparator trip; 0.1 ns let it finish.
.tran 0.1n 2000n 0 0.1n

.control
run
meas tran vlevel  find v(vdd) at=10n
let half = vlevel/2
meas tran rise10 when v(clk)=$&half rise=2
meas tran fall10 when v(clk)=$&half fall=2
meas tran rise5  when v(clk)=$&half rise=5
meas tran fall5  when v(clk)=$&half fall=5
let td10 = (fall10 - rise10)*1e9
let td5  = (fall5 - rise5)*1e9
echo "td10_ns = $&td10"
echo "td5_ns = $&td5"
.endc
.end
