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
XMN   vbp   vbn   vss   vss  sg13_lv_nmos w=2u   l=2u
XMP   vbp   vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u     $ unit for 4 uA tails
XCP   vbp   vdd   cap_cmim w=12u  l=12u

* wiring
XCW1  ibias vss   cparasitic c=5f
XCW2  vbp   vss   cparasitic c=5f

.ends fskd_bias
