* ------------------------------------------------------------------
* fskd_fixture.inc  whole-circuit bench fixture around fskd_top
* ------------------------------------------------------------------
* The deck that includes this defines vdd, vload, range_5m, the iref
* sink and the carrier phase node (phase).

* ------------------------------------------------------------------
* References from the chip's bandgap
* ------------------------------------------------------------------
rref      iref     0  100meg
cref      iref     0  200f
vrefsrc   vrefsrc  0  0.4
rvref     vrefsrc  vref  10k

* ------------------------------------------------------------------
* Carrier, 100 mV peak from 1 kOhm
* ------------------------------------------------------------------
bcarrier  carrier  0  v=0.1*sin(v(phase))
rsource   carrier  rf_in  1k

* ------------------------------------------------------------------
* Demodulator
* ------------------------------------------------------------------
xdut      vdd 0 rf_in iref vref range_5m clk data cd  fskd_top

* ------------------------------------------------------------------
* Output loads on the stimulator's supply
* ------------------------------------------------------------------
xloadclk  clkout  clk  vload 0  sg13g2_buf_1
xloaddata dataout data vload 0  sg13g2_buf_1
xloadcd   cdout   cd   vload 0  sg13g2_buf_1
xcclk     clk  0  cparasitic c=20f
xcdata    data 0  cparasitic c=20f
xccd      cd   0  cparasitic c=20f
