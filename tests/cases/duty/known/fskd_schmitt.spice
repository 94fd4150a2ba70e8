* ------------------------------------------------------------------
* fskd_schmitt.spice  stand-in that passes lim to ckin
* ------------------------------------------------------------------
.subckt fskd_schmitt vdd vss in out
Bout out vss v = v(in)
.ends fskd_schmitt
