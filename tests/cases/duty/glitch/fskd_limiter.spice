* ------------------------------------------------------------------
* fskd_limiter.spice  stand-in with an extra pulse every cycle
* ------------------------------------------------------------------
.subckt fskd_limiter vdd vss rf_in vbn lim o2p o2n vcm
Blim lim vss v = (v(rf_in) > 0.0309) || (v(rf_in) < -0.09) ? v(vdd) : 0
.ends fskd_limiter
