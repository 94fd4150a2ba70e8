fskd model: carrier detect attack, release and threshold
* ------------------------------------------------------------------
* char_cd.sp  cd after a carrier's start and loss, and its threshold
* ------------------------------------------------------------------

.param ramp = 0

vdd       vdd      0  {vdd}

* ------------------------------------------------------------------
* Bias from the delay element's 4 uA leg
* ------------------------------------------------------------------
iibias    vdd      ibias  dc 4u
xbias     vdd 0 ibias vbn vbp  fskd_bias

* ------------------------------------------------------------------
* Carrier from 1 kOhm
* ------------------------------------------------------------------
* ramp = 0: 100 mV at 10 MHz from 3 us to 6 us, from the settled point.
* ramp = 1: a peak that grows by 2.5 mV a microsecond from 1 us, slow
* against the attack, so that cd rises at its threshold.
vtime     time     0  pwl(0 0 100u 100u)
bcarrier  src      0  v = (1 - {ramp}) * 0.1 * sin(2*pi*10e6*(v(time)-3u)) * (v(time) > 3u) * (v(time) < 6u)
+                       + {ramp} * 2.5e3 * max(v(time) - 1u, 0) * sin(2*pi*10e6*v(time))
rs        src      rf_in  1k

* ------------------------------------------------------------------
* Limiter, carrier detect, Schmitt trigger and loads
* ------------------------------------------------------------------
xlimiter  vdd 0 rf_in vbn lim o2p o2n vcm  fskd_limiter
xschmitt  vdd 0 lim ckin                   fskd_schmitt
xcd       vdd 0 o2p o2n vbn cd             fskd_cd
xwlim     lim   0 cparasitic c=5f
xwckin    ckin  0 cparasitic c=15f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xwcd      cd    0 cparasitic c=10f
xwo2p     o2p   0 cparasitic c=5f
xwo2n     o2n   0 cparasitic c=5f
xload1    load1 ckin vdd 0  sg13g2_inv_1
xload2    load2 ckin vdd 0  sg13g2_inv_1

.save v(src) v(cd) v(vdd)

.control
tran 0.1n 9u 0 0.1n
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2
meas tran t_on  when v(cd)=$&half rise=1
meas tran t_off when v(cd)=$&half fall=1
let rise_ns = (t_on - 3u)*1e9
let fall_ns = (t_off - 6u)*1e9
echo "cd_rise_ns = $&rise_ns"
echo "cd_fall_ns = $&fall_ns"

* The threshold run stops once cd is three quarters up, past the
* half-level crossing that it measures, rather than running on to 25 us.
alterparam ramp = 1
reset
let stop_v = 0.75*vlevel
stop when v(cd) > $&stop_v
tran 0.5n 25u 0 0.5n
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2
meas tran t_on when v(cd)=$&half rise=1
let cd_peak_v = 2.5e3*(t_on - 1u)
echo "cd_peak_v = $&cd_peak_v"
.endc
.end
