fskd duty: ckin duty cycle of the limiter and Schmitt trigger
* ------------------------------------------------------------------
* duty.sp  ckin duty cycle at the three carriers
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, bias and carrier
* ------------------------------------------------------------------
Vsup   vdd    0      dc {vdd}

Ibn    0      vbn    dc 4u
XMB    vbn    vbn    0 0 sg13_lv_nmos w=2u l=2u

* The transient operating point takes the sine at t = 0, its peak,
* which would leave the coupling caps 100 mV off their steady charge.
* Vstart holds the source at its mean for that point and lets it step
* to the peak in 1 ps.
Vrf    src    mean   dc 0 sin(0 0.1 10meg 0 0 90)
Vstart mean   0      dc 0 pwl(0 -0.1 1p 0)
Rs     src    rf_in  1k

* ------------------------------------------------------------------
* Limiter, Schmitt trigger and loads
* ------------------------------------------------------------------
Xlim   vdd 0 rf_in vbn lim o2p o2n vcm  fskd_limiter
Xsch   vdd 0 lim ckin       fskd_schmitt

XCWL   lim    0 cparasitic c=5f
XCWC   ckin   0 cparasitic c=10f
XLD1   load1 ckin vdd 0 sg13g2_inv_1
XLD2   load2 ckin vdd 0 sg13g2_inv_1

.control
save v(ckin) v(vdd)

* ------------------------------------------------------------------
* Second whole cycle of each carrier
* ------------------------------------------------------------------
* The coupling caps start settled, so this cycle is within 0.01 % of a
* much later one. A ckin period off the carrier's by more than 1 % means
* a missing or extra edge, and the figure is printed as text so that
* the row fails.
set figures = ( duty10m_pct duty5m_pct duty2m5_pct )
let k = 0
foreach freq 10meg 5meg 2.5meg
  let k = k + 1
  let period = 1/$freq
  let tstop = 3.25*period
  alter @vrf[sin] = [ 0 0.1 $freq 0 0 90 ]
  tran 0.1n $&tstop 0 0.1n

  let ck = v(ckin) - v(vdd)/2
  meas tran rise1 when ck=0 td=$&period rise=1
  meas tran fall1 when ck=0 td=$&rise1 fall=1
  meas tran rise2 when ck=0 td=$&fall1 rise=1
  let measured = rise2 - rise1
  let duty = 100*(fall1 - rise1)/measured
  if abs(measured/period - 1) < 0.01
    echo "$figures[$&k] = $&duty"
  else
    echo "$figures[$&k] = none, ckin period $&measured s"
  end
end
.endc
.end
