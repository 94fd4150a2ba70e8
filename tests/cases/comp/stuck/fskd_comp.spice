* ------------------------------------------------------------------
* fskd_comp.spice  stand-in that never trips
* ------------------------------------------------------------------
.subckt fskd_comp vdd vss inp inn vbn vbp range_5m out
Bout out vss v = 0
.ends fskd_comp
