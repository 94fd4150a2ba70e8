fskd model: latch and flip-flop delays
* ------------------------------------------------------------------
* char_latch.sp  monoflop latch and data flip-flop
* ------------------------------------------------------------------

vdd       vdd      0  {vdd}

* ------------------------------------------------------------------
* Carrier edge and trip through kit inverters
* ------------------------------------------------------------------
* ckin is low when clk falls, so the inverting flip-flop's data rises.
vck       ckdrv    0  pulse({vdd} 0 20n 0.2n 0.2n 99n 400n)
xckin     ckin ckdrv vdd 0  sg13g2_inv_1
vtrip     tripdrv  0  pulse({vdd} 0 150n 0.2n 0.2n 20n 400n)
xtrip     trip tripdrv vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------
* Latch, flip-flop and their loads as in the timer fixture
* ------------------------------------------------------------------
xmonoflop vdd 0 ckin trip vdd clk rst  fskd_monoflop
xdff      vdd 0 ckin clk data      fskd_dff

* The reset switch's gate stands for the delay element on rst.
xmrload   0 rst 0 0  sg13_lv_nmos w=2u l=0.13u
xwckin    ckin  0 cparasitic c=15f
xwtrip    trip  0 cparasitic c=5f
xwrst     rst   0 cparasitic c=5f
xwclk     clk   0 cparasitic c=10f
xwdata    data  0 cparasitic c=5f
xloadclk  clkout  clk  vdd 0  sg13g2_buf_1
xloaddata dataout data vdd 0  sg13g2_buf_1
xcclk     clk  0 cparasitic c=20f
xcdata    data 0 cparasitic c=20f

.save v(ckin) v(trip) v(clk) v(rst) v(data) v(vdd)
.tran 0.05n 300n 0 0.05n

.control
run
meas tran vlevel  find v(vdd) at=10n
let half = vlevel/2
meas tran ckrise  when v(ckin)=$&half rise=1
meas tran clkrise when v(clk)=$&half rise=1
meas tran rstfall when v(rst)=$&half fall=1
meas tran triprise when v(trip)=$&half rise=1
meas tran clkfall when v(clk)=$&half fall=1
meas tran rstrise when v(rst)=$&half rise=1
meas tran datarise when v(data)=$&half rise=1
let set_ns     = (clkrise - ckrise)*1e9
let release_ns = (rstfall - clkrise)*1e9
let latch_ns   = (clkfall - triprise)*1e9
let reset_ns   = (rstrise - triprise)*1e9
let cq_ns      = (datarise - clkfall)*1e9
echo "set_ns = $&set_ns"
echo "release_ns = $&release_ns"
echo "latch_ns = $&latch_ns"
echo "reset_ns = $&reset_ns"
echo "cq_ns = $&cq_ns"
.endc
.end
