fskd cd_quiet: no clock or data from input noise alone
* ------------------------------------------------------------------
* cd_quiet.sp  no carrier, seeded noise at rf_in
* ------------------------------------------------------------------

.include ../cells/fskd_top.spice
.include fskd_fixture.inc

vdd     vdd    0  {vdd}
vload   vload  0  {vdd}
iref    iref   0  dc 4u
vrange  range_5m 0  0

* ------------------------------------------------------------------
* Input noise
* ------------------------------------------------------------------
* The fixture's source is 0.1*sin(phase), which is 0.1*phase for a phase
* this small, so phase carries the noise divided by 0.1 V. ngspice has no
* transient device noise, so a seeded Gaussian source with 1 ns steps
* stands in for it. Each level lasts 2 us: the limiter's input noise from
* .noise at fast (170 uV rms), three times it, and 2 mV rms, which
* toggles ckin at every corner so that the gate itself is exercised.
vunit   unit   0  dc 0 trrandom(2 1n 0 1 0)
bphase  phase  0  v=v(unit)*(time < 2050n ? 170u/0.1 : time < 4050n ? 510u/0.1 : 2m/0.1)

.save v(clk) v(data) v(cd) v(vdd) v(xdut.ckin) v(rf_in)
* The noise holds each value for 1 ns, and ngspice lands a step on every
* change, so a largest step of 1 ns leaves every value its own points
* (compared with 0.2 ns in failure note 9.2).
.tran 0.5n 6050n 0 1n

.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2
let window = (time ge 50n)
let points = length(time)

* ------------------------------------------------------------------
* Edges over the stretch
* ------------------------------------------------------------------
let clk_high = v(clk) gt half
let data_high = v(data) gt half
let ckin_high = v(xdut.ckin) gt half
let later = window[1,points-1]
let clk_steps = (clk_high[1,points-1] - clk_high[0,points-2]) * later
let data_steps = (data_high[1,points-1] - data_high[0,points-2]) * later
let ckin_steps = (ckin_high[1,points-1] - ckin_high[0,points-2]) * later
let clk_pulses = floor(mean(clk_steps gt 0.5)*(points-1) + 0.5)
let data_changes = floor(mean(abs(data_steps) gt 0.5)*(points-1) + 0.5)
let ckin_edges = floor(mean(abs(ckin_steps) gt 0.5)*(points-1) + 0.5)
echo "clk_pulses = $&clk_pulses"
echo "data_changes = $&data_changes"
echo "ckin_edges = $&ckin_edges"

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------
meas tran cdmax max v(cd) from=50n to=6050n
meas tran noise_low rms v(rf_in) from=50n to=2050n
meas tran noise_mid rms v(rf_in) from=2050n to=4050n
meas tran noise_high rms v(rf_in) from=4050n to=6050n
let cd_high_pct = cdmax/vlevel*100
let rf_low_uv = noise_low/1u
let rf_mid_uv = noise_mid/1u
let rf_high_uv = noise_high/1u
echo "cd_high_pct = $&cd_high_pct"
echo "rf_low_uv = $&rf_low_uv"
echo "rf_mid_uv = $&rf_mid_uv"
echo "rf_high_uv = $&rf_high_uv"
.endc
.end
