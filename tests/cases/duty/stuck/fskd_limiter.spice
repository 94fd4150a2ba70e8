* ------------------------------------------------------------------
* fskd_limiter.spice  stand-in whose output never moves
* ------------------------------------------------------------------
.subckt fskd_limiter vdd vss rf_in vbn lim o2p o2n vcm
Blim lim vss v = 0
.ends fskd_limiter
