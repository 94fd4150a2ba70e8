* ------------------------------------------------------------------
* fskd_timer.inc  timer bench fixture: bias, delay, comparator, latch
* ------------------------------------------------------------------
* The deck that includes this defines vdd, range_5m, the iref sink
* and the carrier edges (ckin).

* ------------------------------------------------------------------
* References from the chip's bandgap
* ------------------------------------------------------------------
rref      iref     0  100meg
cref      iref     0  200f
vrefsrc   vrefsrc  0  0.4
rvref     vrefsrc  vref  10k

* ------------------------------------------------------------------
* Timer and sampler
* ------------------------------------------------------------------
xbias     vdd 0 ibias vbn vbp                 fskd_bias
xdelay    vdd 0 iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd 0 ramp vref vbn vbp range_5m trip fskd_comp
xmonoflop vdd 0 ckin trip vdd clk rst         fskd_monoflop
xdff      vdd 0 ckin clk data                 fskd_dff

* ------------------------------------------------------------------
* Wire loads between blocks, as in fskd_top
* ------------------------------------------------------------------
xwramp    ramp  0 cparasitic c=20f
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
