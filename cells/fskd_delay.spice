* ------------------------------------------------------------------
* fskd_delay.spice  Reference mirror and switched ramp capacitor
* ------------------------------------------------------------------
.subckt fskd_delay vdd vss iref ibias rst range_5m ramp

* ------------------------------------------------------------------
* Mirror input
* ------------------------------------------------------------------
* The cascode gate is the iref pin itself, held below the mirror gate by XRC, so the pin
* stays above 0.3 V at 1.08 V without a stacked diode. XRC is rppd because rhigh spreads
* too far over temperature for that drop.
* Every mirror device is written as the two halves that the common-centroid row draws.
* The kit's PMOS gets a lower threshold on a narrower finger, so a 20 um half sits about
* 90 mV below a 40 um device, and the mirror's drop shrinks by as much.
XM1a  src1  gate  vdd   vdd  sg13_lv_pmos w=20u  l=4u     $ large area for ratio matching
XM1b  src1  gate  vdd   vdd  sg13_lv_pmos w=20u  l=4u
XM1Ca gate  iref  src1  vdd  sg13_lv_pmos w=3u   l=0.5u   $ small: little vdd coupling into ramp
XM1Cb gate  iref  src1  vdd  sg13_lv_pmos w=3u   l=0.5u
XRC   gate  iref  vss   rppd w=0.5u l=80u b=0             $ 40 kOhm: 0.2 V for the cascode's source
XCC   iref  vdd   cap_cmim w=20u  l=20u                   $ cascode gate follows a vdd step

* ------------------------------------------------------------------
* Gate filter
* ------------------------------------------------------------------
* The iref pin's own capacitance must follow a vdd step, and its charge flows through
* the diode leg. The output legs take the mirror gate through a filter of about 1 us,
* so that only a small share of that charge reaches one ramp.
XRF   gate  gatef vdd   rhigh w=0.5u l=100u b=0           $ 270 kOhm over an NWell on vdd, so gatef has little capacitance to vss
XCG   gatef vdd   cap_cmim w=30u  l=30u                   $ bypass on the filtered side

* ------------------------------------------------------------------
* Ramp and bias legs
* ------------------------------------------------------------------
XM2a  src2  gatef vdd   vdd  sg13_lv_pmos w=20u  l=4u
XM2b  src2  gatef vdd   vdd  sg13_lv_pmos w=20u  l=4u
XM2Ca ramp  iref  src2  vdd  sg13_lv_pmos w=3u   l=0.5u
XM2Cb ramp  iref  src2  vdd  sg13_lv_pmos w=3u   l=0.5u
XM3a  src3  gatef vdd   vdd  sg13_lv_pmos w=20u  l=4u
XM3b  src3  gatef vdd   vdd  sg13_lv_pmos w=20u  l=4u
XM3Ca ibias iref  src3  vdd  sg13_lv_pmos w=3u   l=0.5u
XM3Cb ibias iref  src3  vdd  sg13_lv_pmos w=3u   l=0.5u

* ------------------------------------------------------------------
* Reset and range switches
* ------------------------------------------------------------------
XMR   ramp  rst   vss   vss  sg13_lv_nmos w=2u   l=0.13u  $ resets 2.5 pF in a few ns
XMS   bot   range_5m vss vss sg13_lv_nmos w=2u   l=0.13u  $ beside the C2 array, short strap

* ------------------------------------------------------------------
* C1 and C2, equal arrays of five units
* ------------------------------------------------------------------
* C2 has its top plate on bot and its Metal5 bottom plate on ramp. The bottom
* plate carries most of a unit's capacitance to vss, and on bot that would
* count twice in Td10 but not at all in Td5.
XC1a  ramp  vss   cap_cmim w=12.06u l=12.06u              $ 220 fF unit: centres Td10 on the extracted timer
XC1b  ramp  vss   cap_cmim w=12.06u l=12.06u
XC1c  ramp  vss   cap_cmim w=12.06u l=12.06u
XC1d  ramp  vss   cap_cmim w=12.06u l=12.06u
XC1e  ramp  vss   cap_cmim w=12.06u l=12.06u
XC2a  bot   ramp  cap_cmim w=12.06u l=12.06u
XC2b  bot   ramp  cap_cmim w=12.06u l=12.06u
XC2c  bot   ramp  cap_cmim w=12.06u l=12.06u
XC2d  bot   ramp  cap_cmim w=12.06u l=12.06u
XC2e  bot   ramp  cap_cmim w=12.06u l=12.06u

.ends fskd_delay
