* ------------------------------------------------------------------
* fskd_limiter.spice  stand-in with a known 40 % duty cycle
* ------------------------------------------------------------------
* The carrier is 100 mV peak, and sin(18 deg) = 0.309, so a threshold of
* 30.9 mV holds the output high for 40 % of each cycle. Taking the wrong
* edge would read 60 %.
.subckt fskd_limiter vdd vss rf_in vbn lim o2p o2n vcm
Blim lim vss v = v(rf_in) > 0.0309 ? v(vdd) : 0
.ends fskd_limiter
