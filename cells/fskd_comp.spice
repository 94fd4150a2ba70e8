* ------------------------------------------------------------------
* fskd_comp.spice  PMOS-input ramp comparator
* ------------------------------------------------------------------
.subckt fskd_comp vdd vss inp inn vbn vbp out

* tail, three bias units
XMTa  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u     $ 12 uA: gm sets the delay on a slow ramp
XMTb  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u
XMTc  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u

* input pair and mirror
* The pair sits in its own well tied to tail, so a vdd step does not couple through the
* well into the ramp and vref.
XM1   o1n   inp   tail  tail sg13_lv_pmos w=5u   l=1u     $ 35 fF less on the ramp than 10u, Td sigma 0.65 %
XM2   o1    inn   tail  tail sg13_lv_pmos w=5u   l=1u
XM3   o1n   o1n   vss   vss  sg13_lv_nmos w=4u   l=1.6u   $ short: fast mirror pole, slow corner gains most
XM4   o1    o1n   vss   vss  sg13_lv_nmos w=4u   l=1.6u

* second stage
* M5 is kept small so that o1 carries little capacitance. Its trip point is not ratioed
* to the mirror, and the first-stage gain divides the resulting offset.
XM5   o2    o1    vss   vss  sg13_lv_nmos w=1u   l=1u
XM6   o2    vbp   vdd   vdd  sg13_lv_pmos w=2u   l=2u     $ 2 uA, only while tripped

* output inverter
XMN7  out   o2    vss   vss  sg13_lv_nmos w=1u   l=0.13u
XMP7  out   o2    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u

* reference filter
XCR   inn   vss   cap_cmim w=18u  l=18u                   $ 0.5 pF: 5 ns with the 10 kOhm source

* wiring
XCW1  tail  vss   cparasitic c=3f
XCW2  o1    vss   cparasitic c=2f
XCW3  o2    vss   cparasitic c=2f

.ends fskd_comp
