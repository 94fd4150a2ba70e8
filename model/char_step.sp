fskd model: ramp under a supply step
* ------------------------------------------------------------------
* char_step.sp  5 MHz ramp with a supply step
* ------------------------------------------------------------------
* The ramp is released at 400 ns and read 50, 125 and 200 ns later, below
* vref. tstep is the step's time from the release; the default is past the
* end of the run.

.param tstep = 1

* ------------------------------------------------------------------
* Stepped supply and references as in the timer fixture
* ------------------------------------------------------------------
vdd       vdd      0  pwl(0 {vdd} {400n + tstep} {vdd} {401n + tstep} {vdd + vstep})
iref      iref     0  dc 4u
rref      iref     0  100meg
cref      iref     0  200f
vrefsrc   vrefsrc  0  0.4
rvref     vrefsrc  vref  10k
vrange    rangedrv 0  {vdd}
rrange    rangedrv range_5m  1k

* ------------------------------------------------------------------
* Bias, delay element and comparator
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd 0 ramp vref vbn vbp range_5m trip fskd_comp

vrstdrv   rstdrv   0  pulse(0 {vdd} 400n 0.2n 0.2n 1u 2u)
xrstdrv   rst rstdrv vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------
* Wire loads and the monoflop's trip input
* ------------------------------------------------------------------
xwramp    ramp  0 cparasitic c=20f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xwibias   ibias 0 cparasitic c=5f
xwtrip    trip  0 cparasitic c=5f
xwrst     rst   0 cparasitic c=5f
xtripload tripn trip vdd 0  sg13g2_inv_1

.save v(ramp) v(rst) v(vdd)
.tran 0.05n 620n 0 0.05n

.control
run
meas tran vstart  find v(vdd) at=10n
meas tran vend    find v(vdd) at=619n
let half = vstart/2
meas tran release when v(rst)=$&half fall=1
let t50  = release + 50e-9
let t125 = release + 125e-9
let t200 = release + 200e-9
meas tran ramp50  find v(ramp) at=$&t50
meas tran ramp125 find v(ramp) at=$&t125
meas tran ramp200 find v(ramp) at=$&t200
let step_v = vend - vstart
let release_ns = release*1e9
let ramp50_v = ramp50
let ramp125_v = ramp125
let ramp200_v = ramp200
echo "step_v = $&step_v"
echo "release_ns = $&release_ns"
echo "ramp50_v = $&ramp50_v"
echo "ramp125_v = $&ramp125_v"
echo "ramp200_v = $&ramp200_v"
.endc
.end
