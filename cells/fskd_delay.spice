* ------------------------------------------------------------------
* fskd_delay.spice  Reference mirror and switched ramp capacitor
* ------------------------------------------------------------------
.subckt fskd_delay vdd vss iref ibias rst range_5m ramp

* mirror input
* The cascode gate is the iref pin itself, held 0.15 to 0.18 V below the mirror gate by
* XRC, so the pin stays above 0.3 V at 1.08 V without a stacked diode. XRC is rppd
* because rhigh spreads too far over temperature for that drop.
XM1   src1  gate  vdd   vdd  sg13_lv_pmos w=40u  l=4u     $ large area for ratio matching
XM1C  gate  iref  src1  vdd  sg13_lv_pmos w=6u   l=0.5u   $ small: little vdd coupling into ramp
XRC   gate  iref  vss   rppd w=0.5u l=80u b=0             $ 40 kOhm: 0.2 V for src1 headroom
XCG   gate  vdd   cap_cmim w=30u  l=30u                   $ mirror gate follows a vdd step
XCC   iref  vdd   cap_cmim w=20u  l=20u                   $ cascode gate follows a vdd step

* ramp leg
XM2   src2  gate  vdd   vdd  sg13_lv_pmos w=40u  l=4u
XM2C  ramp  iref  src2  vdd  sg13_lv_pmos w=6u   l=0.5u

* bias leg
XM3   src3  gate  vdd   vdd  sg13_lv_pmos w=40u  l=4u
XM3C  ibias iref  src3  vdd  sg13_lv_pmos w=6u   l=0.5u

* reset and range switches
XMR   ramp  rst   vss   vss  sg13_lv_nmos w=2u   l=0.13u  $ resets 2.4 pF in a few ns
XMS   bot   range_5m vss vss sg13_lv_nmos w=2u   l=0.13u

* C1, five units
XC1a  ramp  vss   cap_cmim w=11.8u l=11.8u                $ 211 fF unit
XC1b  ramp  vss   cap_cmim w=11.8u l=11.8u
XC1c  ramp  vss   cap_cmim w=11.8u l=11.8u
XC1d  ramp  vss   cap_cmim w=11.8u l=11.8u
XC1e  ramp  vss   cap_cmim w=11.8u l=11.8u

* C2, six units
XC2a  ramp  bot   cap_cmim w=11.8u l=11.8u
XC2b  ramp  bot   cap_cmim w=11.8u l=11.8u
XC2c  ramp  bot   cap_cmim w=11.8u l=11.8u
XC2d  ramp  bot   cap_cmim w=11.8u l=11.8u
XC2e  ramp  bot   cap_cmim w=11.8u l=11.8u
XC2f  ramp  bot   cap_cmim w=11.8u l=11.8u

* wiring
XCW1  ramp  vss   cparasitic c=20f
XCW2  bot   vss   cparasitic c=10f
XCW3  gate  vss   cparasitic c=5f
XCW4  iref  vss   cparasitic c=5f

.ends fskd_delay
