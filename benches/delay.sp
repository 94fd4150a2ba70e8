fskd delay: ramp time of the drawn delay element on both ranges
* ------------------------------------------------------------------
* delay.sp  ramp time to 0.4 V of fskd_delay alone
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, reference current and range
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
iref     iref     0  dc 4u
rref     iref     0  100meg
cref     iref     0  200f

* Range switches while the ramp is held in reset.
vrange   rangedrv 0  pwl(0 0 600n 0 601n {vdd})
rrange   rangedrv range_5m  1k

* ------------------------------------------------------------------
* Reset through a kit inverter, released at 200 ns and 800 ns
* ------------------------------------------------------------------
vrstin   rstin    0  pwl(0 0 200n 0 201n {vdd} 500n {vdd} 501n 0 800n 0 801n {vdd})
xrst     rst rstin vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------
* Block and its loads
* ------------------------------------------------------------------
xdelay   vdd 0 iref ibias rst range_5m ramp  fskd_delay

* bias leg into an NMOS diode of the size of fskd_bias's
xmbias   ibias ibias 0 0  sg13_lv_nmos w=2u l=2u

* route to the comparator and one PMOS input of its pair, at half its tail current
xwramp   ramp  0 cparasitic c=20f
xmin     0 ramp tail tail  sg13_lv_pmos w=5u l=1u
itail    vdd   tail  dc 6u

.save v(ramp) v(rst) v(vdd)
.tran 0.1n 1300n 0 0.2n

.control
run
meas tran vlevel  find v(vdd) at=10n
let half = vlevel/2
meas tran start10 when v(rst)=$&half fall=1
meas tran cross10 when v(ramp)=0.4 rise=1
meas tran start5  when v(rst)=$&half fall=2
meas tran cross5  when v(ramp)=0.4 rise=2
let tramp10_ns = (cross10 - start10)*1e9
let tramp5_ns  = (cross5 - start5)*1e9
echo "tramp10_ns = $&tramp10_ns"
echo "tramp5_ns = $&tramp5_ns"
.endc
.end
