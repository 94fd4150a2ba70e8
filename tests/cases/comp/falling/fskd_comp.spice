* ------------------------------------------------------------------
* fskd_comp.spice  stand-in whose output falls at the crossing
* ------------------------------------------------------------------
* out is high before the crossing and rises again when the ramp resets,
* so no trip may be read.
.subckt fskd_comp vdd vss inp inn vbn vbp range_5m out
Bout out vss v = v(inp) > v(inn) ? 0 : v(vdd)
.ends fskd_comp
