fskd tdstep: Td against a supply step
* ------------------------------------------------------------------
* tdstep.sp  monoflop time through 100 mV supply steps
* ------------------------------------------------------------------

.include fskd_timer.inc

* ------------------------------------------------------------------
* Supply steps
* ------------------------------------------------------------------
* Pulse k starts at 20 + 400 (k - 1) ns. Each range takes a step 2 ns into
* its ramp (pulses 3 and 13, the other way on 9 and 19) and one mid-ramp
* (pulses 5 and 15, the other way on 7 and 17).
vdd      vdd      0  pwl(0 {vdd}
+                        822n  {vdd}        823n  {vdd+vstep}
+                        1680n {vdd+vstep}  1681n {vdd}
+                        2480n {vdd}        2481n {vdd+vstep}
+                        3222n {vdd+vstep}  3223n {vdd}
+                        4822n {vdd}        4823n {vdd+vstep}
+                        5740n {vdd+vstep}  5741n {vdd}
+                        6540n {vdd}        6541n {vdd+vstep}
+                        7222n {vdd+vstep}  7223n {vdd})
iref     iref     0  dc 4u

* Range switches while the timer is idle, after the tenth pulse.
vrange   rangedrv 0  pwl(0 0 3900n 0 3901n {vdd})
rrange   rangedrv range_5m  1k

* ------------------------------------------------------------------
* Carrier edges at 2.5 MHz through a kit inverter
* ------------------------------------------------------------------
vck      ckdrv    0  pulse({vdd} 0 20n 1n 1n 199n 400n)
xckin    ckin ckdrv vdd 0  sg13g2_inv_1

.save v(clk) v(vdd)
.tran 0.1n 8000n 0 0.2n

.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2

* pulse widths, 10 MHz range 2 to 10 and 5 MHz range 12 to 20
let width = vector(21)
foreach n 2 3 4 5 6 7 8 9 10 12 13 14 15 16 17 18 19 20
  meas tran up   when v(clk)=$&half rise=$n
  meas tran down when v(clk)=$&half fall=$n
  let width[$n] = down - up
end

* largest move against the last pulse before the first step
let dtd10 = 0
foreach n 3 4 5 6 7 8 9 10
  let move = abs(width[$n] - width[2]) / width[2] * 100
  if move gt dtd10
    let dtd10 = move
  end
end
let dtd5 = 0
foreach n 13 14 15 16 17 18 19 20
  let move = abs(width[$n] - width[12]) / width[12] * 100
  if move gt dtd5
    let dtd5 = move
  end
end
let k = 2
while k < 21
  let wns = width[k]*1e9
  echo "w $&k $&wns"
  let k = k + 1
end
echo "dtd10_pct = $&dtd10"
echo "dtd5_pct = $&dtd5"
.endc
.end
