* ------------------------------------------------------------------
* fskd_comp.spice  stand-in with known trip delays
* ------------------------------------------------------------------
* The bench's ramps rise 0.4 V in 118 ns and in 236 ns, so a threshold
* 16.949 mV above vref trips 5 ns after the 10 MHz crossing and 10 ns
* after the 5 MHz one. Swapped ramps would read 10 and 5 ns.
.subckt fskd_comp vdd vss inp inn vbn vbp range_5m out
Bout out vss v = v(inp) > v(inn) + 0.016949 ? v(vdd) : 0
.ends fskd_comp
