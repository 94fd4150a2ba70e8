fskd td: monoflop time Td on both ranges
* ------------------------------------------------------------------
* td.sp  monoflop time on the 10 MHz and 5 MHz ranges
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
iref     iref     0  dc 4u
rref     iref     0  100meg
vrefsrc  vrefsrc  0  0.4
rvref    vrefsrc  vref  10k

* Range switches while the timer is idle, after the third pulse.
vrange   rangedrv 0  pwl(0 0 1000n 0 1001n {vdd})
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
.tran 0.1n 2000n 0 0.2n

.control
run
meas tran vlevel  find v(vdd) at=10n
let half = vlevel/2
meas tran rise10 when v(clk)=$&half rise=2
meas tran fall10 when v(clk)=$&half fall=2
meas tran rise5  when v(clk)=$&half rise=5
meas tran fall5  when v(clk)=$&half fall=5
let td10 = (fall10 - rise10)*1e9
let td5  = (fall5 - rise5)*1e9
echo "td10_ns = $&td10"
echo "td5_ns = $&td5"
.endc
.end
