fskd monoflop: start from a high ramp, full clk load
* ------------------------------------------------------------------
* monoflop.sp  timer loop from the ramp-high state
* ------------------------------------------------------------------

.include fskd_timer.inc

* ------------------------------------------------------------------
* Supply, reference current and range
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
iref     iref     0  dc 4u
vrange   range_5m 0  0

* ------------------------------------------------------------------
* 1-bits at 5 Mbps through a kit inverter
* ------------------------------------------------------------------
vck      ckdrv    0  pulse({vdd} 0 100n 1n 1n 99n 200n)
xckin    ckin ckdrv vdd 0  sg13g2_inv_1

* The operating point is solved with the ramp held above vref, the state
* that once locked the timer up, and the ramp is let go at t = 0.
.ic v(ramp)=0.8

.save v(clk) v(vdd)
.tran 0.1n 1000n 0 0.2n

.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2

* rising clk edges over the whole run
let above = v(clk) gt half
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let fires = floor(mean(steps gt 0.5)*(points-1) + 0.5)

* lowest peak of the first three pulses and highest idle level
let lowest = vlevel
foreach n 1 2 3
  meas tran up   when v(clk)=$&half rise=$n
  meas tran down when v(clk)=$&half fall=$n
  meas tran peak max v(clk) from=$&up to=$&down
  if peak lt lowest
    let lowest = peak
  end
end
meas tran idle max v(clk) from=250n to=295n
let clk_high_pct = lowest/vlevel*100
let clk_low_pct = idle/vlevel*100
echo "fires = $&fires"
echo "clk_high_pct = $&clk_high_pct"
echo "clk_low_pct = $&clk_low_pct"
.endc
.end
