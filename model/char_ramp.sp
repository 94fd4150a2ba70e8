fskd model: ramp slope, start and comparator delay
* ------------------------------------------------------------------
* char_ramp.sp  ramp and comparator of one range
* ------------------------------------------------------------------
* The reset is driven by a kit inverter and each range starts from the
* operating point, so the ramp always starts from an empty capacitor.

.param range = 0

* ------------------------------------------------------------------
* Supply and references as in the timer fixture
* ------------------------------------------------------------------
vdd       vdd      0  {vdd}
iref      iref     0  dc 4u
rref      iref     0  100meg
cref      iref     0  200f
vrefsrc   vrefsrc  0  0.4
rvref     vrefsrc  vref  10k
vrange    rangedrv 0  {range*vdd}
rrange    rangedrv range_5m  1k

* ------------------------------------------------------------------
* Bias, delay element and comparator
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd 0 ramp vref vbn vbp range_5m trip fskd_comp

* The reset rises again after the trip, to time the comparator's clearing.
vrstdrv   rstdrv   0  pulse(0 {vdd} 20n 0.2n 0.2n 380n 1000n)
xrstdrv   rst rstdrv vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------
* Wire loads and the monoflop's trip input
* ------------------------------------------------------------------
xwramp    ramp  0 cparasitic c=20f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xwibias   ibias 0 cparasitic c=5f
xwtrip    trip  0 cparasitic c=5f
xwrst     rst   0 cparasitic c=5f
xtripload tripn trip vdd 0  sg13g2_inv_1

.save v(ramp) v(rst) v(trip) v(vref) v(vdd)
.tran 0.05n 500n 0 0.05n

.control
run
meas tran vlevel  find v(vdd) at=10n
let half = vlevel/2
meas tran release when v(rst)=$&half fall=1
meas tran t100    when v(ramp)=0.1 rise=1
meas tran t300    when v(ramp)=0.3 rise=1
meas tran cross   when v(ramp)=v(vref) rise=1
meas tran tripped when v(trip)=$&half rise=1
meas tran reset   when v(rst)=$&half rise=1
meas tran cleared when v(trip)=$&half fall=1
let slope_v_per_ns = 0.2/((t300 - t100)*1e9)
let start_ns = (t100 - release)*1e9 - 0.1/slope_v_per_ns
let cross_ns = (cross - release)*1e9
let comp_ns  = (tripped - cross)*1e9
let clear_ns = (cleared - reset)*1e9
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "start_ns = $&start_ns"
echo "cross_ns = $&cross_ns"
echo "comp_ns = $&comp_ns"
echo "clear_ns = $&clear_ns"
.endc
.end
