fskd limiter: ckin skew, delay and edges under supply ripple
* ------------------------------------------------------------------
* limiter.sp  ckin skew, delay and ripple edges
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, bias and carrier
* ------------------------------------------------------------------
Vsup   vclean 0      dc {vdd}
Vrip   vdd    vclean dc 0 pulse(0 {vstep} 100n 1n 1n 134.5n 271n)
Vidut  vdd    vdut   dc 0

Ibn    0      vbn    dc 4u
XMB    vbn    vbn    0 0 sg13_lv_nmos w=2u l=2u

Vrf    src    0      dc 0 sin(0 0.1 5meg)
Rs     src    rf_in  1k

* ------------------------------------------------------------------
* Limiter, Schmitt trigger and loads
* ------------------------------------------------------------------
Xlim   vdut 0 rf_in vbn lim o2p o2n vcm  fskd_limiter
Xsch   vdut 0 lim ckin       fskd_schmitt

XCWL   lim    0 cparasitic c=5f
XCWC   ckin   0 cparasitic c=10f
XLD1   load1 ckin vdd 0 sg13g2_inv_1
XLD2   load2 ckin vdd 0 sg13g2_inv_1

.control
save v(rf_in) v(ckin) v(vdd) v(xlim.inp) v(xlim.inn) i(vidut)

* ------------------------------------------------------------------
* 5 MHz carrier, supply ripple
* ------------------------------------------------------------------
tran 0.1n 4.15u 0 0.1n
let ck = v(ckin) - v(vdd)/2

* rising edges in the window
let n = length(time)
let inwin = (time[1,n-1] ge 0.15u) * (time[1,n-1] le 4.15u)
let ckhigh = ck gt 0
let rfhigh = v(rf_in) gt 0
let ckrises = ((ckhigh[1,n-1] - ckhigh[0,n-2]) gt 0) * inwin
let rfrises = ((rfhigh[1,n-1] - rfhigh[0,n-2]) gt 0) * inwin
let extra = abs(mean(ckrises)*length(ckrises) - mean(rfrises)*length(rfrises))

* delays of every carrier cycle
let rdelay = vector(20)
let fdelay = vector(20)
let j = 0
while j < 20
  let tstart = 0.15u + j*200n
  meas tran dr trig v(rf_in) val=0 td=$&tstart rise=1 targ ck val=0 td=$&tstart rise=1
  meas tran df trig v(rf_in) val=0 td=$&tstart fall=1 targ ck val=0 td=$&tstart fall=1
  let rdelay[j] = dr
  let fdelay[j] = df
  let j = j + 1
end

* ------------------------------------------------------------------
* 5 MHz carrier, clean supply
* ------------------------------------------------------------------
* The input high-pass starts with an offset of about 1.5 mV that decays
* with its 2 us time constant. Each ripple edge move is therefore taken
* against the same cycle of this run, and the skew against the gate
* crossing, so that the decaying offset biases neither.
alter @vrip[pulse] = [ 0 0 100n 1n 1n 134.5n 271n ]
tran 0.1n 4.15u 0 0.1n
let ck = v(ckin) - v(vdd)/2
let gate = v(xlim.inp) - v(xlim.inn)

let shift = 0
let j = 0
while j < 20
  let tstart = 0.15u + j*200n
  meas tran dr trig v(rf_in) val=0 td=$&tstart rise=1 targ ck val=0 td=$&tstart rise=1
  meas tran df trig v(rf_in) val=0 td=$&tstart fall=1 targ ck val=0 td=$&tstart fall=1
  let shift = max(shift, abs(dr - tran1.rdelay[j])/1n)
  let shift = max(shift, abs(df - tran1.fdelay[j])/1n)
  let j = j + 1
end

meas tran gr trig gate val=0 td=3.75u rise=1 targ ck val=0 td=3.75u rise=1
meas tran gf trig gate val=0 td=3.75u fall=1 targ ck val=0 td=3.75u fall=1
meas tran isupply avg i(vidut) from=0.15u to=4.15u
let skew = (gr - gf)/1n
let tpd = (dr + df)/2n
let current = isupply/1u

echo "skew_ns = $&skew"
echo "tpd_ns = $&tpd"
echo "ripple_extra_edges = $&tran1.extra"
echo "ripple_shift_ns = $&shift"
echo "i_ua = $&current"
.endc
.end
