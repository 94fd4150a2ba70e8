fskd model: limiter and Schmitt trigger edge delays
* ------------------------------------------------------------------
* char_regen.sp  rf_in crossings to ckin edges at 10 and 5 MHz
* ------------------------------------------------------------------

.param fcar = 10meg

vdd       vdd      0  {vdd}

* ------------------------------------------------------------------
* Bias from the delay element's 4 uA leg
* ------------------------------------------------------------------
iibias    vdd      ibias  dc 4u
xbias     vdd 0 ibias vbn vbp  fskd_bias

* ------------------------------------------------------------------
* Carrier of 100 mV peak from 1 kOhm
* ------------------------------------------------------------------
vrf       src      0  dc 0 sin(0 0.1 {fcar})
rs        src      rf_in  1k

* ------------------------------------------------------------------
* Limiter, Schmitt trigger, carrier detect and the ckin load
* ------------------------------------------------------------------
xlimiter  vdd 0 rf_in vbn lim o2p o2n vcm  fskd_limiter
xschmitt  vdd 0 lim ckin       fskd_schmitt
xcd       vdd 0 o2p o2n vbn cd  fskd_cd
xwcd      cd    0 cparasitic c=10f
xwo2p     o2p   0 cparasitic c=5f
xwo2n     o2n   0 cparasitic c=5f
xwlim     lim   0 cparasitic c=5f
xwckin    ckin  0 cparasitic c=15f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xload1    load1 ckin vdd 0  sg13g2_inv_1
xload2    load2 ckin vdd 0  sg13g2_inv_1

.save v(rf_in) v(ckin) v(vdd)

.control
* Eight cycles are averaged after 1 us, where the AC coupling has settled.
* Each window opens a quarter period ahead of its crossing.
foreach freq 10e6 5e6
  alterparam fcar = $freq
  reset
  tran 0.05n 3u 0 0.05n
  meas tran vlevel find v(vdd) at=10n
  let half = vlevel/2
  let rsum = 0
  let fsum = 0
  let k = 0
  while k < 8
    let trise = 1u + (k + 0.75)/$freq
    let tfall = 1u + (k + 0.25)/$freq
    meas tran dr trig v(rf_in) val=0 td=$&trise rise=1 targ v(ckin) val=$&half td=$&trise rise=1
    meas tran df trig v(rf_in) val=0 td=$&tfall fall=1 targ v(ckin) val=$&half td=$&tfall fall=1
    let rsum = rsum + dr
    let fsum = fsum + df
    let k = k + 1
  end
  let rise_ns = rsum/8*1e9
  let fall_ns = fsum/8*1e9
  echo "rise_ns_$freq = $&rise_ns"
  echo "fall_ns_$freq = $&fall_ns"
end
.endc
.end
