* ------------------------------------------------------------------
* fskd_limiter.spice  AC-coupled limiter with replica-biased loads
* ------------------------------------------------------------------
.subckt fskd_limiter vdd vss rf_in vbn lim

* ------------------------------------------------------------------
* Input coupling and bias
* ------------------------------------------------------------------
* inn is AC-grounded through a cap equal to the signal cap, so noise
* on vcm reaches both gates alike and stays common-mode.
XCIP  inp   rf_in cap_cmim w=36u l=36u          $ 1.95 pF, about 20x the gate cap
XCIN  inn   vss   cap_cmim w=36u l=36u          $ equal to XCIP
XRBP  inp   vcm   vss rhigh w=0.5u l=320u b=0   $ 1.04 MOhm: tau 2.1 us, 1.3 us at fast
XRBN  inn   vcm   vss rhigh w=0.5u l=320u b=0   $ equal to XRBP

* ------------------------------------------------------------------
* Replica half-cell
* ------------------------------------------------------------------
* vcm = vdd - Vsg at the load current density (1 uA per um). It is the
* gate bias of every current-source load and the input common mode of
* every stage, so output levels follow vdd and process.
XMRP  vcm   vcm   vdd   vdd sg13_lv_pmos w=4u   l=0.5u         $ same density as the loads
XMRN  vcm   vcm   trep  vss sg13_lv_nmos w=16u  l=1.5u ng=4     $ copy of the stage 1 input device
XMRT  trep  vbn   vss   vss sg13_lv_nmos w=2u   l=2u           $ one unit, 4 uA

* ------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------
XM1P  o1n   inp   tail1 vss sg13_lv_nmos w=16u  l=1.5u ng=4     $ 24 um2: pair offset near 1.1 mV sigma
XM1N  o1p   inn   tail1 vss sg13_lv_nmos w=16u  l=1.5u ng=4
XM1T1 tail1 vbn   vss   vss sg13_lv_nmos w=2u   l=2u           $ three units, 12 uA
XM1T2 tail1 vbn   vss   vss sg13_lv_nmos w=2u   l=2u
XM1T3 tail1 vbn   vss   vss sg13_lv_nmos w=2u   l=2u

* quarter diode, three quarters current source: gain near 4
XL1DP o1p   o1p   vdd   vdd sg13_lv_pmos w=1.5u l=0.5u
XL1SP o1p   vcm   vdd   vdd sg13_lv_pmos w=4.5u l=0.5u
XL1DN o1n   o1n   vdd   vdd sg13_lv_pmos w=1.5u l=0.5u
XL1SN o1n   vcm   vdd   vdd sg13_lv_pmos w=4.5u l=0.5u

* ------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------
XM2P  o2n   o1p   tail2 vss sg13_lv_nmos w=4u   l=0.5u ng=2    $ small: light load on stage 1
XM2N  o2p   o1n   tail2 vss sg13_lv_nmos w=4u   l=0.5u ng=2
XM2T1 tail2 vbn   vss   vss sg13_lv_nmos w=2u   l=2u           $ two units, 8 uA
XM2T2 tail2 vbn   vss   vss sg13_lv_nmos w=2u   l=2u

XL2DP o2p   o2p   vdd   vdd sg13_lv_pmos w=1u   l=0.5u
XL2SP o2p   vcm   vdd   vdd sg13_lv_pmos w=3u   l=0.5u
XL2DN o2n   o2n   vdd   vdd sg13_lv_pmos w=1u   l=0.5u
XL2SN o2n   vcm   vdd   vdd sg13_lv_pmos w=3u   l=0.5u

* ------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------
XM3P  o3n   o2p   tail3 vss sg13_lv_nmos w=4u   l=0.5u ng=2
XM3N  o3p   o2n   tail3 vss sg13_lv_nmos w=4u   l=0.5u ng=2
XM3T1 tail3 vbn   vss   vss sg13_lv_nmos w=2u   l=2u           $ two units, 8 uA
XM3T2 tail3 vbn   vss   vss sg13_lv_nmos w=2u   l=2u

XL3DP o3p   o3p   vdd   vdd sg13_lv_pmos w=1u   l=0.5u
XL3SP o3p   vcm   vdd   vdd sg13_lv_pmos w=3u   l=0.5u
XL3DN o3n   o3n   vdd   vdd sg13_lv_pmos w=1u   l=0.5u
XL3SN o3n   vcm   vdd   vdd sg13_lv_pmos w=3u   l=0.5u

* ------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------
* The PMOS gates sit on the stage 3 diodes, so their Vsg is referred to
* vdd. An off side rises to vdd and turns its PMOS off, so a settled
* output draws no current from the high side.
XO4P  lim   o3n   vdd   vdd sg13_lv_pmos w=2u   l=0.5u         $ 4x area: less skew from pull-up mismatch
XO4N  mir   o3p   vdd   vdd sg13_lv_pmos w=2u   l=0.5u         $ equal to XO4P
XO4D  mir   mir   vss   vss sg13_lv_nmos w=2u   l=0.5u         $ 4x area: less skew from mirror mismatch
XO4M  lim   mir   vss   vss sg13_lv_nmos w=2u   l=0.5u         $ pull-down, 1:1

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
XCW1  inp   vss cparasitic c=5f
XCW2  inn   vss cparasitic c=5f
XCW3  vcm   vss cparasitic c=10f
XCW4  o1p   vss cparasitic c=3f
XCW5  o1n   vss cparasitic c=3f
XCW6  o2p   vss cparasitic c=3f
XCW7  o2n   vss cparasitic c=3f
XCW8  o3p   vss cparasitic c=3f
XCW9  o3n   vss cparasitic c=3f
XCW10 mir   vss cparasitic c=2f

.ends fskd_limiter
