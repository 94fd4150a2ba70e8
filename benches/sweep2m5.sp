fskd sweep2m5: ber2m5 pattern at a set carrier peak and ripple
* ------------------------------------------------------------------
* sweep2m5.sp  ber2m5 with carrier peak and ripple as parameters
* ------------------------------------------------------------------

.include ../tests/cases/stim/ber2m5.inc
.include ../cells/fskd_top.spice
.include fskd_fixture.inc

* ------------------------------------------------------------------
* Carrier peak
* ------------------------------------------------------------------
* The fixture's 100 mV source sits behind 1 kOhm. A current of
* (peak - 0.1 V) sin / 1 kOhm into rf_in is its Norton twin, so rf_in
* sees a source of the set peak behind the same 1 kOhm.
bpeak   0  rf_in  i=({peak}-0.1)*sin(v(phase))/1k

vdd     vdd    0  pulse({vdd} {vdd+vstep} 50n 1n 1n 134.5n 271n)
vload   vload  0  pulse({vdd} {vdd+vstep} 50n 1n 1n 134.5n 271n)
iref    iref   0  dc 4u
vrange  range_5m 0  {vdd}

.save v(clk) v(data) v(xdut.ckin) v(vdd) v(rf_in) v(xdut.xlimiter.inp) v(xdut.xlimiter.inn)
* Largest step 0.2 ns, as in ber5m: bit errors and margins equal those
* at 0.1 ns (failure notes 7.11 and 9.1). A run that stops on a time step
* too small at a corner of the supply's pulse is run again with
* --at tmax=0.1n (failure note 9.3).
.param tmax = 0.2n
.tran 0.5n 28100n 0 {tmax}

* ------------------------------------------------------------------
* Input stress
* ------------------------------------------------------------------
* The carrier reaches the input pair's gates and the coupling caps
* alone. The pair's bulk is vss and its drains stay between the rails,
* so the largest voltage across a pair device is at most the larger
* of the gate's height and vdd less its depth. The caps hold rf_in
* less the gate.
.control
run
let inp       = v(xdut.xlimiter.inp)
let inn       = v(xdut.xlimiter.inn)
let gate_high = (inp gt inn) * inp + (inp le inn) * inn
let gate_low  = (inp lt inn) * inp + (inp ge inn) * inn
let depth     = v(vdd) - gate_low
let cap_p     = abs(v(rf_in) - inp)
let stress_v  = vecmax(gate_high)
let others    = vecmax(depth)
if others > stress_v
  let stress_v = others
end
let others    = vecmax(cap_p)
if others > stress_v
  let stress_v = others
end
let others    = vecmax(abs(inn))
if others > stress_v
  let stress_v = others
end
echo "stress_v = $&stress_v"
linearize v(clk) v(data) v(xdut.ckin)
set wr_singlescale
set wr_vecnames
wrdata record.txt v(clk) v(data) v(xdut.ckin)
.endc
.end
