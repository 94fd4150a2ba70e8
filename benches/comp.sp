fskd comp: delay from the ramp's crossing to the trip of the drawn comparator
* ------------------------------------------------------------------
* comp.sp  trip delay of fskd_comp alone on both ranges
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and bias diodes
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
xmbp     vbp  vbp  vdd vdd  sg13_lv_pmos w=4u l=2u
ibp      vbp  0    dc 4u
xmbn     vbn  vbn  0   0    sg13_lv_nmos w=2u l=2u
ibn      vdd  vbn  dc 4u

* ------------------------------------------------------------------
* Reference and range
* ------------------------------------------------------------------
vrefsrc  vrefsrc  0  0.4
rvref    vrefsrc  inn  10k

* Range switches while the ramp is held at 0 V.
vrange   rangedrv 0  pwl(0 0 400n 0 401n {vdd})
rrange   rangedrv range_5m  1k

* ------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------
* 10 MHz slope (0.4 V in 118 ns) from 100 ns, 5 MHz slope (0.4 V in
* 236 ns) from 600 ns. Each ramp runs on to 0.55 V and is then reset.
vinp     inp  0  pwl(0 0 100n 0 262.25n 0.55 263.25n 0 600n 0 924.5n 0.55 925.5n 0)

* ------------------------------------------------------------------
* Block and its load
* ------------------------------------------------------------------
xcomp    vdd 0 inp inn vbn vbp range_5m out  fskd_comp
xload    outn out vdd 0  sg13g2_inv_1
xcout    out  0 cparasitic c=10f

.save v(inp) v(out) v(vdd)
.tran 0.05n 1000n 0 0.05n

* ------------------------------------------------------------------
* Trip delays
* ------------------------------------------------------------------
* A measure that finds no crossing keeps the -1 set before it, and its
* figure is then left out. So is a figure whose out was not low at the
* crossing, since its first rise would then be no trip.
.control
run
meas tran vlevel  find v(vdd) at=10n
let half = vlevel/2
let cross10 = -1
let trip10  = -1
let cross5  = -1
let trip5   = -1
let out10   = vlevel
let out5    = vlevel
meas tran cross10 when v(inp)=0.4 rise=1 from=100n to=262n
meas tran trip10  when v(out)=$&half rise=1 from=100n to=262n
meas tran cross5  when v(inp)=0.4 rise=1 from=600n to=924n
meas tran trip5   when v(out)=$&half rise=1 from=600n to=924n
if cross10 > 0
  meas tran out10 find v(out) at=$&cross10
end
if cross5 > 0
  meas tran out5 find v(out) at=$&cross5
end
if cross10 > 0 and trip10 > cross10 and out10 < half
  let trip_ns = (trip10 - cross10)*1e9
  echo "trip_ns = $&trip_ns"
end
if cross5 > 0 and trip5 > cross5 and out5 < half
  let trip5_ns = (trip5 - cross5)*1e9
  echo "trip5_ns = $&trip5_ns"
end
.endc
.end
