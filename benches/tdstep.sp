fskd tdstep: Td against a supply step
* ------------------------------------------------------------------
* tdstep.sp  monoflop time through 100 mV supply steps
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply steps mid-ramp of pulses 3, 5, 9 and 11
* ------------------------------------------------------------------
vdd      vdd      0  pwl(0 {vdd} 880n {vdd} 881n {vdd+vstep} 1680n {vdd+vstep} 1681n {vdd}
+                        3345n {vdd} 3346n {vdd+vstep} 4145n {vdd+vstep} 4146n {vdd})
iref     iref     0  dc 4u
rref     iref     0  100meg
vrefsrc  vrefsrc  0  0.4
rvref    vrefsrc  vref  10k

vrange   rangedrv 0  pwl(0 0 2300n 0 2301n {vdd})
rrange   rangedrv range_5m  1k

* ------------------------------------------------------------------
* Carrier edges at 2.5 MHz through a kit inverter
* ------------------------------------------------------------------
vck      ckdrv    0  pulse({vdd} 0 20n 1n 1n 199n 400n)
xckin    ckin ckdrv vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------
* Timer and sampler
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd 0 ramp vref vbn vbp trip        fskd_comp
xmonoflop vdd 0 ckin trip clk rst             fskd_monoflop
xdff      vdd 0 ckin clk data                 fskd_dff

xwckin    ckin  0 cparasitic c=15f
xwvbn     vbn   0 cparasitic c=20f
xwvbp     vbp   0 cparasitic c=5f
xwibias   ibias 0 cparasitic c=5f
xwtrip    trip  0 cparasitic c=5f
xwrst     rst   0 cparasitic c=5f
xwclk     clk   0 cparasitic c=10f
xwdata    data  0 cparasitic c=5f

* ------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------
xloadclk  clkout  clk  vdd 0  sg13g2_buf_1
xloaddata dataout data vdd 0  sg13g2_buf_1
xcclk     clk  0 cparasitic c=20f
xcdata    data 0 cparasitic c=20f

.save v(clk) v(vdd)
.tran 0.1n 4800n 0 0.2n

.control
run
meas tran vlevel find v(vdd) at=10n
let half = vlevel/2

* pulse widths, 10 MHz range 2 to 6 and 5 MHz range 8 to 12
let width = vector(13)
foreach n 2 3 4 5 6 8 9 10 11 12
  meas tran up   when v(clk)=$&half rise=$n
  meas tran down when v(clk)=$&half fall=$n
  let width[$n] = down - up
end

let dtd10 = 0
foreach n 3 4 5 6
  let move = abs(width[$n] - width[2]) / width[2] * 100
  if move gt dtd10
    let dtd10 = move
  end
end
let dtd5 = 0
foreach n 9 10 11 12
  let move = abs(width[$n] - width[8]) / width[8] * 100
  if move gt dtd5
    let dtd5 = move
  end
end
echo "dtd10_pct = $&dtd10"
echo "dtd5_pct = $&dtd5"
.endc
.end
