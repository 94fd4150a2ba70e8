fskd noise_mirror: ramp current noise of the mirror and Td jitter
* ------------------------------------------------------------------
* noise_mirror.sp  ramp leg current noise and Td jitter estimate
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply, reference and range
* ------------------------------------------------------------------
vdd       vdd      0  {vdd}
iref      iref     0  dc 4u ac 1
rref      iref     0  100meg
cref      iref     0  200f
vrange    range_5m 0  dc 0
vrst      rst      0  dc 0

* ------------------------------------------------------------------
* Ramp held at mid-swing, current sensed
* ------------------------------------------------------------------
* hsense turns the ramp current into isense at 1 V/A without noise of
* its own, because .noise takes only a voltage as its output.
vsense    ramp     rampdc  dc 0
vhold     rampdc   0  dc 0.2 ac 0
hsense    isense   0  vsense 1

* ------------------------------------------------------------------
* Mirror, bias leg load and wire loads, as in fskd_top
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay

xwramp    ramp  0 cparasitic c=20f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xwibias   ibias 0 cparasitic c=5f
xwrst     rst   0 cparasitic c=5f

.control
* KLU breaks .noise, so the sparse solver is forced.
option sparse

* ------------------------------------------------------------------
* Ramp current and capacitance on both ranges
* ------------------------------------------------------------------
op
let level = v(vdd)
let iramp = abs(i(vsense))
set level = "$&level"
set iramp = "$&iramp"

alter iref acmag = 0
alter vhold acmag = 1
ac lin 1 1meg 1meg
let cramp = abs(imag(i(vsense)))/(2*pi*1meg)
set cramp10 = "$&cramp"
alter vrange dc = $level
ac lin 1 1meg 1meg
let cramp = abs(imag(i(vsense)))/(2*pi*1meg)
set cramp5 = "$&cramp"
alter vrange dc = 0
alter vhold acmag = 0
alter iref acmag = 1

* ramp time to vref = 0.4 V at constant slope I/C
let window10 = 0.4*$cramp10/$iramp
let window5 = 0.4*$cramp5/$iramp
set window10 = "$&window10"
set window5 = "$&window5"

* ------------------------------------------------------------------
* Output current noise over 1 kHz to 10 GHz
* ------------------------------------------------------------------
noise v(isense) iref dec 50 1k 10g 1
print all > noise_summary.txt
setplot previous

* poly resistor sources, summed as power: XRF of fskd_bias (x0) and XRC
* (x39) and XRF (x12) of fskd_delay under Magic's names in their extraction
let biasrf = 0*frequency
let biasrf = biasrf + "onoise_n.xbias.x0.nr1_body 1/f noise"^2
let biasrf = biasrf + "onoise_n.xbias.x0.nr1_body thermal noise"^2
let biasrf = biasrf + "onoise_n.xbias.x0.nr1_end 1 parasitic shot noise"^2
let biasrf = biasrf + "onoise_n.xbias.x0.nr1_end 1 resistance thermal noise"^2
let biasrf = biasrf + "onoise_n.xbias.x0.nr1_end 2 parasitic shot noise"^2
let biasrf = biasrf + "onoise_n.xbias.x0.nr1_end 2 resistance thermal noise"^2
let delayrc = 0*frequency
let delayrc = delayrc + "onoise_n.xdelay.x39.nr1_body 1/f noise"^2
let delayrc = delayrc + "onoise_n.xdelay.x39.nr1_body thermal noise"^2
let delayrc = delayrc + "onoise_n.xdelay.x39.nr1_end 1 parasitic shot noise"^2
let delayrc = delayrc + "onoise_n.xdelay.x39.nr1_end 1 resistance thermal noise"^2
let delayrc = delayrc + "onoise_n.xdelay.x39.nr1_end 2 parasitic shot noise"^2
let delayrc = delayrc + "onoise_n.xdelay.x39.nr1_end 2 resistance thermal noise"^2
let delayrf = 0*frequency
let delayrf = delayrf + "onoise_n.xdelay.x12.nr1_body 1/f noise"^2
let delayrf = delayrf + "onoise_n.xdelay.x12.nr1_body thermal noise"^2
let delayrf = delayrf + "onoise_n.xdelay.x12.nr1_end 1 parasitic shot noise"^2
let delayrf = delayrf + "onoise_n.xdelay.x12.nr1_end 1 resistance thermal noise"^2
let delayrf = delayrf + "onoise_n.xdelay.x12.nr1_end 2 parasitic shot noise"^2
let delayrf = delayrf + "onoise_n.xdelay.x12.nr1_end 2 resistance thermal noise"^2

* ------------------------------------------------------------------
* Charge noise over the ramp window
* ------------------------------------------------------------------
* var(Q) = integral of S_i(f) sin^2(pi f T)/(pi f)^2 df over the band.
* Above f T = 2 the sine is replaced by its mean square, 1/2, because
* the log grid cannot follow its period there.
let n = length(frequency)
let power = onoise_spectrum^2
let step = frequency[1,n-1] - frequency[0,n-2]
let floor = vecmin(power)

let x = pi*frequency*$window10
let weight = ((sin(x)^2)*(x lt 2*pi) + 0.5*(x ge 2*pi))/(pi*frequency)^2
let g = power*weight
let q10 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)
let g = (biasrf + delayrc + delayrf)*weight
let qpoly10 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)
let g = delayrc*weight
let qrc10 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)
let g = delayrf*weight
let qrf10 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)
let g = biasrf*weight
let qbias10 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)

let x = pi*frequency*$window5
let weight = ((sin(x)^2)*(x lt 2*pi) + 0.5*(x ge 2*pi))/(pi*frequency)^2
let g = power*weight
let q5 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)
let g = (biasrf + delayrc + delayrf)*weight
let qpoly5 = mean(step*(g[1,n-1] + g[0,n-2])/2)*(n - 1)

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* sigma_V = sqrt(var(Q))/C and sigma_Td = sigma_V/(I/C) = sqrt(var(Q))/I;
* the white estimate takes var(Q) = S_i T/2 with S_i the spectrum floor.
let iramp_ua = $iramp/1u
let window10_ns = $window10/1n
let window5_ns = $window5/1n
let si_floor_pa = sqrt(floor)/1p
let si_1k_pa = onoise_spectrum[0]/1p
let sigmav10_uv = sqrt(q10)/$cramp10/1u
let sigmav5_uv = sqrt(q5)/$cramp5/1u
let tdjitter10_ps = sqrt(q10)/$iramp/1p
let tdjitter5_ps = sqrt(q5)/$iramp/1p
let tdjitter10_white_ps = sqrt(floor*$window10/2)/$iramp/1p
let tdjitter5_white_ps = sqrt(floor*$window5/2)/$iramp/1p
let poly_share10_pct = 100*qpoly10/q10
let poly_share5_pct = 100*qpoly5/q5
let xrc_share10_pct = 100*qrc10/q10
let xrf_share10_pct = 100*qrf10/q10
let biasrf_share10_pct = 100*qbias10/q10
echo "iramp_ua = $&iramp_ua"
echo "window10_ns = $&window10_ns"
echo "window5_ns = $&window5_ns"
echo "si_floor_pa = $&si_floor_pa"
echo "si_1k_pa = $&si_1k_pa"
echo "sigmav10_uv = $&sigmav10_uv"
echo "sigmav5_uv = $&sigmav5_uv"
echo "tdjitter10_ps = $&tdjitter10_ps"
echo "tdjitter5_ps = $&tdjitter5_ps"
echo "tdjitter10_white_ps = $&tdjitter10_white_ps"
echo "tdjitter5_white_ps = $&tdjitter5_white_ps"
echo "poly_share10_pct = $&poly_share10_pct"
echo "poly_share5_pct = $&poly_share5_pct"
echo "xrc_share10_pct = $&xrc_share10_pct"
echo "xrf_share10_pct = $&xrf_share10_pct"
echo "biasrf_share10_pct = $&biasrf_share10_pct"
.endc
.end
