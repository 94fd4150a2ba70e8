* ------------------------------------------------------------------
* fskd_cd.spice  Carrier detect from the limiter's stage 2
* ------------------------------------------------------------------
.subckt fskd_cd vdd vss o2p o2n vbn cd

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
XMB   bias  vbn   vss   vss sg13_lv_nmos w=1u   l=4u     $ about 1 uA from the 4 uA unit
XMPD  bias  bias  vdd   vdd sg13_lv_pmos w=2u   l=0.5u   $ twice XMRA: rectifier pair draws the bias

* ------------------------------------------------------------------
* Rectifier
* ------------------------------------------------------------------
* The stage 2 outputs reach the rectifier through coupling caps, so its
* gates rest on the bias level whatever the limiter's offset and its
* outputs' common mode (15 mV rms from vcm with mismatch). Each half cycle
* of a carrier pulls one gate below its rest, so the summed current rises
* with the amplitude.
XCCP  gatep o2p   cap_cmim w=16.3u l=16.3u                $ 400 fF: differential tau 0.4 us
XCCN  gaten o2n   cap_cmim w=16.3u l=16.3u                $ equal to XCCP: equal load on o2p, o2n
XRGP  gatep mid   vss   rhigh w=0.5u l=320u b=0           $ 1 MOhm: 2.5 MHz passes
XRGN  gaten mid   vss   rhigh w=0.5u l=320u b=0           $ equal to XRGP
XRM   mid   bias  vss   rhigh w=0.5u l=160u b=0           $ 0.5 MOhm: common-mode tau 0.8 us
XMRA  det   gatep vdd   vdd sg13_lv_pmos w=1u   l=0.5u   $ same L as XMPD
XMRB  det   gaten vdd   vdd sg13_lv_pmos w=1u   l=0.5u   $ equal to XMRA

* ------------------------------------------------------------------
* Threshold
* ------------------------------------------------------------------
* The reference pair copies the rectifier with its gates on mid, and the
* sink mirrors it 7:4, so det rises once the rectifier draws 1.75 times
* the reference, which a carrier of about 10 to 23 mV peak at rf_in does.
* The mean of o2p and o2n moves when a carrier starts or ends, and the
* coupling caps pass that step to both gates. mid takes half of it, so cd
* does not hold on through the step's 0.8 us decay.
XMFA  ref   mid   vdd   vdd sg13_lv_pmos w=1u   l=0.5u   $ copy of XMRA
XMFB  ref   mid   vdd   vdd sg13_lv_pmos w=1u   l=0.5u   $ copy of XMRB
XMD1  ref   ref   vss   vss sg13_lv_nmos w=1u   l=2u     $ four diode units: long L matches
XMD2  ref   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMD3  ref   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMD4  ref   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMS1  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u     $ seven sink units: threshold ratio 7:4
XMS2  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMS3  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMS4  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMS5  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMS6  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u
XMS7  det   ref   vss   vss sg13_lv_nmos w=1u   l=2u

* ------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------
* The rectifier's excess takes det past the upper threshold within about
* 40 ns of a 100 mV carrier's start. A carrier that starts on a falling
* half-wave makes its first rising ckin edge 50 ns later, and cd must be
* up by then, or the monoflop fires first on the following edge. The
* sink's excess takes det back down within about 0.7 us of the carrier's
* end, and the cap bridges the zero crossings of a 2.5 MHz carrier.
XCD   det   vss   cap_cmim w=5.6u l=5.6u                  $ 48 fF: attack and release

* ------------------------------------------------------------------
* Schmitt trigger and output
* ------------------------------------------------------------------
* Strong NMOS and weak PMOS put both thresholds low (about 0.57 and
* 0.29 V), where the rectifier and the sink are still saturated, so the
* current ratio alone sets where cd switches.
XMN1  nlow  det   vss   vss sg13_lv_nmos w=0.5u  l=2u   $ long L: crowbar below 6 uA on slow det
XMN2  sch   det   nlow  vss sg13_lv_nmos w=0.5u  l=2u   $ equal to XMN1
XMN3  vdd   sch   nlow  vss sg13_lv_nmos w=0.15u l=2u   $ weak feedback: 0.28 V hysteresis
XMP1  phigh det   vdd   vdd sg13_lv_pmos w=0.15u l=2u   $ weak PMOS: low thresholds
XMP2  sch   det   phigh vdd sg13_lv_pmos w=0.15u l=2u   $ equal to XMP1
XMP3  vss   sch   phigh vdd sg13_lv_pmos w=0.15u l=2u   $ weak feedback

XMON  cd    sch   vss   vss sg13_lv_nmos w=1u   l=0.13u  $ drives the gate latch, pin and 30 fF
XMOP  cd    sch   vdd   vdd sg13_lv_pmos w=2u   l=0.13u  $ twice the NMOS: even edges

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
XCW1  det   vss cparasitic c=3f
XCW2  bias  vss cparasitic c=2f
XCW3  gatep vss cparasitic c=2f
XCW4  gaten vss cparasitic c=2f
XCW5  mid   vss cparasitic c=2f
XCW6  ref   vss cparasitic c=2f
XCW7  sch   vss cparasitic c=2f

.ends fskd_cd
