fskd model: ramp under a supply step
* ------------------------------------------------------------------
* char_step.sp  10 MHz ramp with a supply step
* ------------------------------------------------------------------
* The ramp is released at 400 ns and read 100 ns later. tstep is the step's
* time from the release; a step long before the release has left the ramp
* at vss but not yet the mirror's gate filter.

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
vrange    range_5m 0  0

* ------------------------------------------------------------------
* Bias, delay element and comparator
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd 0 ramp vref vbn vbp trip        fskd_comp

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
.tran 0.05n 520n 0 0.05n

.control
run
meas tran vstart  find v(vdd) at=10n
meas tran vend    find v(vdd) at=519n
let half = vstart/2
meas tran release when v(rst)=$&half fall=1
let tread = release + 100e-9
meas tran vread   find v(ramp) at=$&tread
let step_v = vend - vstart
let release_ns = release*1e9
let ramp_v = vread
echo "step_v = $&step_v"
echo "release_ns = $&release_ns"
echo "ramp_v = $&ramp_v"
.endc
.end
