fskd limiter_delay: rf_in crossing to lim crossing of the drawn limiter
* ------------------------------------------------------------------
* limiter_delay.sp  delay of fskd_limiter alone at 10 MHz
* ------------------------------------------------------------------
.include ../cells/fskd_schmitt.spice

* ------------------------------------------------------------------
* Supply, bias diode and carrier
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
xmbn     vbn  vbn  0   0    sg13_lv_nmos w=2u l=2u
ibn      vdd  vbn  dc 4u

* The sine starts at zero, so the coupling caps need no settling.
vrf      src      0  dc 0 sin(0 0.1 10meg)
rs       src      rf_in  1k

* ------------------------------------------------------------------
* Block and its load in fskd_top
* ------------------------------------------------------------------
xlim     vdd 0 rf_in vbn lim o2p o2n vcm  fskd_limiter
xsch     vdd 0 lim ckin                   fskd_schmitt
xwlim    lim   0 cparasitic c=5f
xwckin   ckin  0 cparasitic c=15f
xload1   load1 ckin vdd 0  sg13g2_inv_1
xload2   load2 ckin vdd 0  sg13g2_inv_1

.save v(rf_in) v(lim) v(vdd)
.tran 0.05n 1.2u 0 0.05n

* ------------------------------------------------------------------
* Delays over eight cycles
* ------------------------------------------------------------------
* Each window opens a quarter period ahead of its rf_in crossing. A
* measure that finds no crossing keeps its old value, so every one is
* reset first, and the figure is printed as text when one is missing.
.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2
let rsum = 0
let fsum = 0
let found = 0
let k = 0
while k < 8
  let trise = 0.3u + (k + 0.75)*100n
  let tfall = 0.3u + (k + 0.25)*100n
  let dr = -1
  let df = -1
  meas tran dr trig v(rf_in) val=0 td=$&trise rise=1 targ v(lim) val=$&half td=$&trise rise=1
  meas tran df trig v(rf_in) val=0 td=$&tfall fall=1 targ v(lim) val=$&half td=$&tfall fall=1
  if dr > 0 and df > 0 and dr < 50n and df < 50n
    let found = found + 1
  end
  let rsum = rsum + dr
  let fsum = fsum + df
  let k = k + 1
end
let rise_ns = rsum/8*1e9
let fall_ns = fsum/8*1e9
let delay_ns = (rise_ns + fall_ns)/2
if found = 8
  echo "delay_ns = $&delay_ns"
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
else
  echo "delay_ns = none, $&found of 8 cycles measured"
end
.endc
.end
