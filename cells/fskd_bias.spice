* ------------------------------------------------------------------
* fskd_bias.spice  NMOS and PMOS bias references for the tails
* ------------------------------------------------------------------
.subckt fskd_bias vdd vss ibias vbn vbp

* NMOS reference
* No current flows in XRF, so vbn equals the diode voltage and XRF only filters it.
XMD   ibias vbn   vss   vss  sg13_lv_nmos w=2u   l=2u     $ unit shared with the limiter tails
XRF   ibias vbn   vss   rppd w=0.5u l=5u b=0
XCN   vbn   vss   cap_cmim w=12u  l=12u

* PMOS reference
* XMNC holds the drain of XMN at the diode voltage of XMD, so that XMN copies
* ibias at every corner: without it XMN sat at vbp, 0.5 V above XMD at fast, and
* gave 14 % more current. XD1 and XD2 repeat XMD and XMNC, so vcn sits one
* XMNC gate voltage above vbn.
XMN   xn    vbn   vss   vss  sg13_lv_nmos w=2u   l=2u     $ same unit as XMD
XMNC  vbp   vcn   xn    vss  sg13_lv_nmos w=2u   l=1u     $ cascode, shorter than XMN for headroom at slow
XMP2  vcn   vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u     $ one tail unit feeds the cascode bias
XD2   vcn   vcn   xd    vss  sg13_lv_nmos w=2u   l=1u     $ copy of XMNC
XD1   xd    xd    vss   vss  sg13_lv_nmos w=2u   l=2u     $ copy of XMD

* start-up
* XMNC takes its gate from a leg that XMP2 feeds, so with no current anywhere the
* leg would wait for leakage. XSU conducts while xn is low, and once XMNC holds
* xn at vbn its gate-source voltage is near zero. It sits in parallel with XMNC,
* so the current into vbp is XMN's current either way.
XSU   vbp   vbn   xn    vss  sg13_lv_nmos w=2u   l=1u     $ same cell as XMNC
XMP   vbp   vbp   vdd   vdd  sg13_lv_pmos w=3.8u l=2u     $ 5 % narrower than a tail unit: the tails sit at 0.13 to 0.48 V drop, the diode at 0.4 to 0.6 V
XCP   vbp   vdd   cap_cmim w=12u  l=12u

.ends fskd_bias
