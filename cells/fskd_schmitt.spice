* ------------------------------------------------------------------
* fskd_schmitt.spice  CMOS Schmitt trigger for the squared carrier
* ------------------------------------------------------------------
.subckt fskd_schmitt vdd vss in out

* ------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------
XMN1  nlow  in    vss   vss sg13_lv_nmos w=0.5u l=0.25u   $ small: light load on lim
XMN2  sch   in    nlow  vss sg13_lv_nmos w=0.5u l=0.25u
XMN3  vdd   sch   nlow  vss sg13_lv_nmos w=0.5u l=0.25u   $ upper threshold, 0.35 V hysteresis
XMP1  phigh in    vdd   vdd sg13_lv_pmos w=1u   l=0.25u   $ twice the NMOS: centred threshold
XMP2  sch   in    phigh vdd sg13_lv_pmos w=1u   l=0.25u
XMP3  vss   sch   phigh vdd sg13_lv_pmos w=1u   l=0.25u   $ lower threshold

* ------------------------------------------------------------------
* Output inverter
* ------------------------------------------------------------------
XMN4  out   sch   vss   vss sg13_lv_nmos w=1u   l=0.13u   $ drives two inverter inputs and 10 fF
XMP4  out   sch   vdd   vdd sg13_lv_pmos w=2u   l=0.13u

.ends fskd_schmitt
