fskd schmitt: switching thresholds of fskd_schmitt alone
* ------------------------------------------------------------------
* schmitt.sp  rising and falling thresholds of the Schmitt trigger
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and input
* ------------------------------------------------------------------
* The input rises from vss to vdd in 2 us and falls back in 2 us. At
* 0.6 V/us the output stage's delay moves a threshold by well under 1 mV.
vdd    vdd  0  {vdd}
vin    in   0  pwl(0 0 0.2u 0 2.2u {vdd} 2.6u {vdd} 4.6u 0 5u 0)

* ------------------------------------------------------------------
* Block and the ckin load of fskd_top
* ------------------------------------------------------------------
xsch   vdd 0 in out  fskd_schmitt
xcwire out 0 cparasitic c=15f
xload1 load1 out vdd 0  sg13g2_inv_1
xload2 load2 out vdd 0  sg13g2_inv_1

.save v(in) v(out) v(vdd)
.tran 1n 5u 0 1n

* ------------------------------------------------------------------
* Thresholds as shares of vdd
* ------------------------------------------------------------------
* out follows in, so its rising crossing of vdd/2 marks the upper
* threshold and its falling crossing the lower one.
.control
run
meas tran vlevel find v(vdd) at=0.1u
let half = vlevel/2
meas tran trise when v(out)=$&half rise=1 from=0.2u to=2.6u
meas tran tfall when v(out)=$&half fall=1 from=2.6u to=5u
meas tran vrise find v(in) at=$&trise
meas tran vfall find v(in) at=$&tfall
let rise_pct = 100*vrise/vlevel
let fall_pct = 100*vfall/vlevel
let hyst_mv  = (vrise - vfall)*1000
echo "vth_rise_pct = $&rise_pct"
echo "vth_fall_pct = $&fall_pct"
echo "hysteresis_mv = $&hyst_mv"
.endc
.end
