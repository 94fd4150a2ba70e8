fskd noise_limiter: limiter noise at the input zero crossing and ckin jitter
* ------------------------------------------------------------------
* noise_limiter.sp  limiter noise and ckin edge jitter estimate
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, bias and source
* ------------------------------------------------------------------
Vsup   vdd    0      dc {vdd}

Ibn    0      vbn    dc 4u
XMB    vbn    vbn    0 0 sg13_lv_nmos w=2u l=2u

* Zero input is the carrier's zero crossing, where the edge is decided.
Vrf    src    0      dc 0 ac 1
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
* KLU breaks .noise, so the sparse solver is forced.
option sparse

* ------------------------------------------------------------------
* Operating point and gain at both carriers
* ------------------------------------------------------------------
op
let limdc = v(lim)
echo "lim_v = $&limdc"

ac lin 1 5meg 5meg
let gain5 = abs(v(lim))
set gain5 = "$&gain5"
ac lin 1 10meg 10meg
let gain10 = abs(v(lim))
set gain10 = "$&gain10"
echo "gain5m = $gain5"
echo "gain10m = $gain10"

* ------------------------------------------------------------------
* Output noise over 1 kHz to 10 GHz
* ------------------------------------------------------------------
* The figures refer the whole output noise to the source through the
* gain at the carrier. ngspice's own input-referred total divides each
* frequency by its own gain, which blows up outside the passband.
noise v(lim) vrf dec 20 1k 10g 1
print all > noise_summary.txt

let vnout = onoise_total
let vn5 = vnout/$gain5
let vn10 = vnout/$gain10
let jitter5 = vn5/(2*pi*5e6*0.1)
let jitter10 = vn10/(2*pi*10e6*0.1)

* ------------------------------------------------------------------
* Share of the rhigh bias resistors
* ------------------------------------------------------------------
* The OSDI device totals of this summary are wrong in ngspice 45, so
* each resistor is summed from its own sources. The names are the
* sixteen segments of XRBP and XRBN as Magic numbers them in the
* extracted limiter. A segment that is renamed leaves an unknown vector,
* which stops the run rather than dropping its noise.
let rhigh = 0
foreach segment x8 x9 x14 x15 x17 x20 x21 x31 x43 x51 x52 x55 x56 x57 x63 x68
  let rhigh = rhigh + "onoise_total_n.xlim.{$segment}.nr1_body 1/f noise"^2
  let rhigh = rhigh + "onoise_total_n.xlim.{$segment}.nr1_body thermal noise"^2
  let rhigh = rhigh + "onoise_total_n.xlim.{$segment}.nr1_end 1 parasitic shot noise"^2
  let rhigh = rhigh + "onoise_total_n.xlim.{$segment}.nr1_end 1 resistance thermal noise"^2
  let rhigh = rhigh + "onoise_total_n.xlim.{$segment}.nr1_end 2 parasitic shot noise"^2
  let rhigh = rhigh + "onoise_total_n.xlim.{$segment}.nr1_end 2 resistance thermal noise"^2
end
let share = 100*rhigh/vnout^2
let source = 100*onoise_total_rs^2/vnout^2

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let vnout_mv = vnout/1m
let vn5m_uv = vn5/1u
let vn10m_uv = vn10/1u
let jitter5m_ps = jitter5/1p
let jitter10m_ps = jitter10/1p
echo "vnout_mv = $&vnout_mv"
echo "vn5m_uv = $&vn5m_uv"
echo "vn10m_uv = $&vn10m_uv"
echo "jitter5m_ps = $&jitter5m_ps"
echo "jitter10m_ps = $&jitter10m_ps"
echo "rhigh_share_pct = $&share"
echo "source_share_pct = $&source"
.endc
.end
