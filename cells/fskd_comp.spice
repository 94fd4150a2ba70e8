* ------------------------------------------------------------------
* fskd_comp.spice  PMOS-input ramp comparator
* ------------------------------------------------------------------
.subckt fskd_comp vdd vss inp inn vbn vbp range_5m out

* tail, six bias units
XMTa  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u     $ 24 uA: the delay falls as o1's slew current rises
XMTb  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u
XMTc  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u
XMTd  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u
XMTe  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u
XMTf  tail  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u

* input pair and mirror
* The pair sits in its own well tied to tail, so a vdd step does not couple through the
* well into the ramp and vref.
XM1   o1n   inp   tail  tail sg13_lv_pmos w=10u  l=0.5u   $ 70 mV less Vgs than 5u/1u keeps the tail's drop at slow; same gate area, 5 fF less on the ramp
XM2   o1    inn   tail  tail sg13_lv_pmos w=10u  l=0.5u
XM3   o1n   o1n   vss   vss  sg13_lv_nmos w=4u   l=1.6u   $ short: fast mirror pole, slow corner gains most
XM4   o1    o1n   vss   vss  sg13_lv_nmos w=4u   l=1.6u

* second stage
* M5 is kept small so that o1 carries little capacitance. Its trip point is not ratioed
* to the mirror, and the first-stage gain divides the resulting offset.
XM5   o2    o1    vss   vss  sg13_lv_nmos w=1u   l=1u
XM6   o2    vbp   vdd   vdd  sg13_lv_pmos w=2u   l=2u     $ 2 uA, only while tripped

* range delay
* On the 5 MHz range the trip waits while XCD charges from one bias unit to
* the threshold of XMY, so that both arrays can be sized for the 10 MHz
* window. The delay scales with the MIM and the reference current like Td.
XMD1  dsrc  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u     $ bias unit, 4 uA
XMD2  dly   o2    dsrc  vdd  sg13_lv_pmos w=1u   l=0.13u
XMD3  dly   o2    vss   vss  sg13_lv_nmos w=1u   l=0.13u  $ clears XCD before the next ramp
XCD   dly   vss   cap_cmim w=9u   l=9u                    $ 130 fF: 15 ns to the threshold of XMY
XMY   hold  dly   vss   vss  sg13_lv_nmos w=1u   l=0.5u   $ threshold near Vtn, little supply dependence
XMY1  ysrc  vbp   vdd   vdd  sg13_lv_pmos w=4u   l=2u     $ bias unit, flows only while dly is high
XMY2  hold  rangen ysrc vdd  sg13_lv_pmos w=1u   l=0.13u
XMY3  hold  rangen vss  vss  sg13_lv_nmos w=1u   l=0.13u  $ holds hold low on the 10 MHz range
XMRN  rangen range_5m vss vss sg13_lv_nmos w=0.5u l=0.13u
XMRP  rangen range_5m vdd vdd sg13_lv_pmos w=1u   l=0.13u

* output gate
* out = NOR(o2, hold), the 10 MHz path through one stage as before
XMN7  out   o2    vss   vss  sg13_lv_nmos w=1u   l=0.13u
XMN8  out   hold  vss   vss  sg13_lv_nmos w=1u   l=0.13u
XMP7  pu    o2    vdd   vdd  sg13_lv_pmos w=4u   l=0.13u
XMP8  out   hold  pu    vdd  sg13_lv_pmos w=4u   l=0.13u

* reference filter
XCR   inn   vss   cap_cmim w=18u  l=18u                   $ 0.5 pF: 5 ns with the 10 kOhm source

.ends fskd_comp
