fskd noise_comp: comparator noise at the trip point and Td jitter
* ------------------------------------------------------------------
* noise_comp.sp  comparator noise and Td jitter estimate
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, references and range
* ------------------------------------------------------------------
vdd       vdd      0  {vdd}
iref      iref     0  dc 4u
rref      iref     0  100meg
cref      iref     0  200f
vrefsrc   vrefsrc  0  0.4
rvref     vrefsrc  vref  10k
vrange    range_5m 0  dc 0

* The ramp is held by a source at the trip point, so the mirror's own
* noise is shorted here and taken by the mirror noise bench. Reset is held off
* as during a ramp, and the monoflop drives a spare reset net.
vramp     ramp     0  dc 0.4 ac 1
vrst      rst      0  dc 0
vck       ckin     0  dc 0

* ------------------------------------------------------------------
* Timer blocks and wire loads, as in fskd_top
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd 0 ramp vref vbn vbp range_5m trip fskd_comp
xmonoflop vdd 0 ckin trip vdd clk rstspare    fskd_monoflop

xwramp    ramp  0 cparasitic c=20f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xwibias   ibias 0 cparasitic c=5f
xwtrip    trip  0 cparasitic c=5f
xwrst     rst   0 cparasitic c=5f
xwclk     clk   0 cparasitic c=10f

.control
* KLU breaks .noise, so the sparse solver is forced.
option sparse

* ------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------
* The ramp level is bisected until trip sits at half the supply, so
* every stage is at its highest gain.
op
let level = v(vdd)
let half = level/2
set level = "$&level"
set half = "$&half"
set low = 0.35
set high = 0.45
repeat 40
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vramp dc = $middle
  op
  if v(trip) > $half
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let offset = ($middle - 0.4)/1m
let iramp = i(vramp)
set iramp = "$&iramp"
echo "trip_offset_mv = $&offset"
let iramp_ua = iramp/1u
echo "iramp_ua = $&iramp_ua"

* ------------------------------------------------------------------
* Low-frequency gain and ramp capacitance, 10 MHz range
* ------------------------------------------------------------------
ac lin 1 1k 1k
let gaintrip = abs(v(trip))
let gainfirst = abs(v(xcomp.o1))
set gaintrip = "$&gaintrip"
set gainfirst = "$&gainfirst"

ac lin 1 1meg 1meg
let cramp = abs(imag(i(vramp)))/(2*pi*1meg)
set cramp10 = "$&cramp"

* ------------------------------------------------------------------
* Ramp capacitance, 5 MHz range
* ------------------------------------------------------------------
alter vrange dc = $level
ac lin 1 1meg 1meg
let cramp = abs(imag(i(vramp)))/(2*pi*1meg)
set cramp5 = "$&cramp"
alter vrange dc = 0

* ------------------------------------------------------------------
* Output noise over 1 kHz to 10 GHz, first stage
* ------------------------------------------------------------------
* The first-stage output has the widest band of the chain. The ramp
* crosses the linear range in a few ps, well inside the comparator's
* delay, so this band bounds the noise from above.
noise v(xcomp.o1) vramp dec 20 1k 10g 1
let vnfirst = onoise_total/$gainfirst
set vnfirst = "$&vnfirst"

* ------------------------------------------------------------------
* Output noise over 1 kHz to 10 GHz, trip output
* ------------------------------------------------------------------
noise v(trip) vramp dec 20 1k 10g 1
print all > noise_summary.txt
let vnout = onoise_total
let vncomp = vnout/$gaintrip

* The OSDI device totals of this summary are wrong in ngspice 45, so
* each resistor is summed from its own sources. x0 is Magic's name for
* XRF of the extracted fskd_bias, x39 and x12 for XRC and XRF of fskd_delay.
let poly = 0
let poly = poly + "onoise_total_n.xbias.x0.nr1_body 1/f noise"^2
let poly = poly + "onoise_total_n.xbias.x0.nr1_body thermal noise"^2
let poly = poly + "onoise_total_n.xbias.x0.nr1_end 1 parasitic shot noise"^2
let poly = poly + "onoise_total_n.xbias.x0.nr1_end 1 resistance thermal noise"^2
let poly = poly + "onoise_total_n.xbias.x0.nr1_end 2 parasitic shot noise"^2
let poly = poly + "onoise_total_n.xbias.x0.nr1_end 2 resistance thermal noise"^2
let poly = poly + "onoise_total_n.xdelay.x39.nr1_body 1/f noise"^2
let poly = poly + "onoise_total_n.xdelay.x39.nr1_body thermal noise"^2
let poly = poly + "onoise_total_n.xdelay.x39.nr1_end 1 parasitic shot noise"^2
let poly = poly + "onoise_total_n.xdelay.x39.nr1_end 1 resistance thermal noise"^2
let poly = poly + "onoise_total_n.xdelay.x39.nr1_end 2 parasitic shot noise"^2
let poly = poly + "onoise_total_n.xdelay.x39.nr1_end 2 resistance thermal noise"^2
let poly = poly + "onoise_total_n.xdelay.x12.nr1_body 1/f noise"^2
let poly = poly + "onoise_total_n.xdelay.x12.nr1_body thermal noise"^2
let poly = poly + "onoise_total_n.xdelay.x12.nr1_end 1 parasitic shot noise"^2
let poly = poly + "onoise_total_n.xdelay.x12.nr1_end 1 resistance thermal noise"^2
let poly = poly + "onoise_total_n.xdelay.x12.nr1_end 2 parasitic shot noise"^2
let poly = poly + "onoise_total_n.xdelay.x12.nr1_end 2 resistance thermal noise"^2
let polyshare = 100*poly/vnout^2
let vrefshare = 100*onoise_total_rvref^2/vnout^2

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* slope = I / C at the trip point, from the mirror current and the ramp
* node's small-signal capacitance
let slope10 = $iramp/$cramp10
let slope5 = $iramp/$cramp5
let vncomp_uv = vncomp/1u
let vnfirst_uv = $vnfirst/1u
let tdjitter10_ps = vncomp/slope10/1p
let tdjitter5_ps = vncomp/slope5/1p
let tdjitter10_wide_ps = $vnfirst/slope10/1p
let tdjitter5_wide_ps = $vnfirst/slope5/1p
echo "gain_trip = $gaintrip"
echo "gain_first = $gainfirst"
let ramp_c10_pf = $cramp10/1p
let ramp_c5_pf = $cramp5/1p
let slope10_v_us = slope10*1u
let slope5_v_us = slope5*1u
echo "ramp_c10_pf = $&ramp_c10_pf"
echo "ramp_c5_pf = $&ramp_c5_pf"
echo "slope10_v_us = $&slope10_v_us"
echo "slope5_v_us = $&slope5_v_us"
echo "vncomp_uv = $&vncomp_uv"
echo "vnfirst_uv = $&vnfirst_uv"
echo "tdjitter10_ps = $&tdjitter10_ps"
echo "tdjitter5_ps = $&tdjitter5_ps"
echo "tdjitter10_wide_ps = $&tdjitter10_wide_ps"
echo "tdjitter5_wide_ps = $&tdjitter5_wide_ps"
echo "poly_share_pct = $&polyshare"
echo "vref_share_pct = $&vrefshare"
.endc
.end
