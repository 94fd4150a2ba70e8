fskd monoflop and flip-flop bench

* ------------------------------------------------------------------
* latch.sp  Monoflop and flip-flop bit sequence
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* a supply step lands while idle (190 ns) and returns mid-pulse (280 ns)
VDDC   vddc    0  pwl(0 {vdd} 190n {vdd} 191n {vdd+vstep} 280n {vdd+vstep} 281n {vdd})
VDDB   vddb    0  pwl(0 {vdd} 190n {vdd} 191n {vdd+vstep} 280n {vdd+vstep} 281n {vdd})

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* Both sources are inverted by the kit inverters, so they idle high.
* ckin edges (ns): 0-bit at 20, 1-bit at 220, 0-bit at 420, 1-bit at 620,
* a rise at 810 while trip is high, 1-bit at 900
VCK    ck_src  0  pwl(0 {vdd}
+                     20n {vdd}  21n 0   70n 0   71n {vdd}
+                     120n {vdd} 121n 0  170n 0  171n {vdd}
+                     220n {vdd} 221n 0  320n 0  321n {vdd}
+                     420n {vdd} 421n 0  470n 0  471n {vdd}
+                     520n {vdd} 521n 0  570n 0  571n {vdd}
+                     620n {vdd} 621n 0  720n 0  721n {vdd}
+                     810n {vdd} 811n 0  860n 0  861n {vdd}
+                     900n {vdd} 901n 0  1000n 0 1001n {vdd})

* trip 130 ns after each bit, and once from 800 to 830 ns with the latch idle
VTR    tr_src  0  pwl(0 {vdd}
+                     150n {vdd}  151n 0  160n 0  161n {vdd}
+                     350n {vdd}  351n 0  360n 0  361n {vdd}
+                     550n {vdd}  551n 0  560n 0  561n {vdd}
+                     750n {vdd}  751n 0  760n 0  761n {vdd}
+                     800n {vdd}  801n 0  830n 0  831n {vdd}
+                     1030n {vdd} 1031n 0 1040n 0 1041n {vdd})

XDCK   ckin    ck_src  vddb  0  sg13g2_inv_1
XDTR   trip    tr_src  vddb  0  sg13g2_inv_1

* ------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------
XMONO  vddc 0 ckin trip vddc clk rst  fskd_monoflop
XDFF   vddc 0 ckin clk data      fskd_dff

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
XLCK   clk_out  clk   vddb  0  sg13g2_buf_1
CLCK   clk      0     20f
XLDT   data_out data  vddb  0  sg13g2_buf_1
CLDT   data     0     20f
XLRST  0        rst   0     0  sg13_lv_nmos w=4u l=0.13u
CLRST  rst      0     5f

.control
save v(vddc) v(ckin) v(trip) v(clk) v(rst) v(data) v(xmono.set_n) v(xmono.q_n) i(vddc)
tran 0.1n 1100n

let half = v(vddc)[0] / 2

* ------------------------------------------------------------------
* Idle state at t = 0
* ------------------------------------------------------------------
meas tran clk_start  find v(clk) at=0
meas tran rst_start  find v(rst) at=0

* ------------------------------------------------------------------
* Clock count, 5 expected
* ------------------------------------------------------------------
let clk_bit = v(clk) gt half
let n = length(clk_bit)
let now = clk_bit[1,n-1]
let before = clk_bit[0,n-2]
let rising = now * (1 - before)
let clk_pulses = mean(rising) * (n - 1)
echo "clk_pulses = $&clk_pulses"

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------
* the pulse at 220 ns sees the supply step, so it is left out here
meas tran clk_high1  min v(clk) from=40n  to=145n
meas tran clk_high2  min v(clk) from=440n to=545n
meas tran clk_high3  min v(clk) from=640n to=745n
meas tran clk_high4  min v(clk) from=920n to=1025n
compose highs values $&clk_high1 $&clk_high2 $&clk_high3 $&clk_high4
let clk_high_v = vecmin(highs)
echo "clk_high_v = $&clk_high_v"
meas tran clk_low1   max v(clk) from=0n   to=19n
meas tran clk_low2   max v(clk) from=170n to=219n
meas tran clk_low3   max v(clk) from=360n to=419n
meas tran clk_low4   max v(clk) from=780n to=899n
compose lows values $&clk_low1 $&clk_low2 $&clk_low3 $&clk_low4
let clk_low_v = vecmax(lows)
echo "clk_low_v = $&clk_low_v"

* ------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------
meas tran tset   trig v(ckin) val=$&half rise=1 targ v(clk) val=$&half rise=1
meas tran treset trig v(trip) val=$&half rise=1 targ v(clk) val=$&half fall=1
meas tran tpulse trig v(xmono.set_n) val=$&half fall=1 targ v(xmono.set_n) val=$&half rise=1
meas tran tlatch trig v(xmono.set_n) val=$&half fall=1 targ v(xmono.q_n) val=$&half fall=1
let tset_ns = tset * 1e9
let treset_ns = treset * 1e9
let pulse_ns = tpulse * 1e9
let latch_ns = tlatch * 1e9
echo "tset_ns = $&tset_ns"
echo "treset_ns = $&treset_ns"
echo "pulse_ns = $&pulse_ns"
echo "latch_ns = $&latch_ns"

* ------------------------------------------------------------------
* Data samples
* ------------------------------------------------------------------
* expected data: 0 1 0 1 1
meas tran q1  find v(data) at=165n
meas tran q2  find v(data) at=365n
meas tran q3  find v(data) at=565n
meas tran q4  find v(data) at=765n
meas tran q5  find v(data) at=1045n
let data_errors = (q1 gt half) + (q2 lt half) + (q3 gt half) + (q4 lt half) + (q5 lt half)
echo "data_errors = $&data_errors"

* ------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------
meas tran iavg  avg i(vddc) from=0 to=1100n
let i_ua = -iavg * 1e6
echo "i_ua = $&i_ua"
.endc

.end
