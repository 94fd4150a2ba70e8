* ------------------------------------------------------------------
* fskd_limiter.spice  AC-coupled limiter with replica-biased loads
* ------------------------------------------------------------------
.subckt fskd_limiter vdd vss rf_in vbn lim o2p o2n vcm

* ------------------------------------------------------------------
* Input coupling and bias
* ------------------------------------------------------------------
* inn is AC-grounded through a cap equal to the signal cap, so noise
* on vcm reaches both gates alike and stays common-mode.
* Each cap is written as the four 18 um units that the layout draws,
* because the kit's MIM cell stops at 30 um, and each resistor as the
* eight 40 um segments of its folded body.
XCIPa inp   rf_in cap_cmim w=18u l=18u          $ four units, 1.95 pF: about 20x the gate cap
XCIPb inp   rf_in cap_cmim w=18u l=18u
XCIPc inp   rf_in cap_cmim w=18u l=18u
XCIPd inp   rf_in cap_cmim w=18u l=18u
XCINa inn   vss   cap_cmim w=18u l=18u          $ equal to XCIP
XCINb inn   vss   cap_cmim w=18u l=18u
XCINc inn   vss   cap_cmim w=18u l=18u
XCINd inn   vss   cap_cmim w=18u l=18u

XRBPa inp   rbp1  vss rhigh w=0.5u l=40u b=0    $ eight segments, 1.04 MOhm: tau 2.1 us, 1.3 us at fast
XRBPb rbp1  rbp2  vss rhigh w=0.5u l=40u b=0
XRBPc rbp2  rbp3  vss rhigh w=0.5u l=40u b=0
XRBPd rbp3  rbp4  vss rhigh w=0.5u l=40u b=0
XRBPe rbp4  rbp5  vss rhigh w=0.5u l=40u b=0
XRBPf rbp5  rbp6  vss rhigh w=0.5u l=40u b=0
XRBPg rbp6  rbp7  vss rhigh w=0.5u l=40u b=0
XRBPh rbp7  vcm   vss rhigh w=0.5u l=40u b=0
XRBNa inn   rbn1  vss rhigh w=0.5u l=40u b=0    $ equal to XRBP
XRBNb rbn1  rbn2  vss rhigh w=0.5u l=40u b=0
XRBNc rbn2  rbn3  vss rhigh w=0.5u l=40u b=0
XRBNd rbn3  rbn4  vss rhigh w=0.5u l=40u b=0
XRBNe rbn4  rbn5  vss rhigh w=0.5u l=40u b=0
XRBNf rbn5  rbn6  vss rhigh w=0.5u l=40u b=0
XRBNg rbn6  rbn7  vss rhigh w=0.5u l=40u b=0
XRBNh rbn7  vcm   vss rhigh w=0.5u l=40u b=0

* ------------------------------------------------------------------
* Replica half-cell
* ------------------------------------------------------------------
* vcm = vdd - Vsg at the load current density (1 uA per um). It is the
* gate bias of every current-source load and the input common mode of
* every stage, so output levels follow vdd and process.
* The pair and its replica are written as the 4 um fingers that share
* one common-centroid row.
XMRP  vcm   vcm   vdd   vdd sg13_lv_pmos w=4u   l=0.5u         $ same density as the loads
XMRNa vcm   vcm   trep  vss sg13_lv_nmos w=4u   l=1.5u         $ four fingers, copy of the stage 1 input device
XMRNb vcm   vcm   trep  vss sg13_lv_nmos w=4u   l=1.5u
XMRNc vcm   vcm   trep  vss sg13_lv_nmos w=4u   l=1.5u
XMRNd vcm   vcm   trep  vss sg13_lv_nmos w=4u   l=1.5u
XMRT  trep  vbn   vss   vss sg13_lv_nmos w=2u   l=2u           $ one unit, 4 uA

* ------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------
XM1Pa o1n   inp   tail1 vss sg13_lv_nmos w=4u   l=1.5u         $ four fingers, 24 um2: pair offset near 1.1 mV sigma
XM1Pb o1n   inp   tail1 vss sg13_lv_nmos w=4u   l=1.5u
XM1Pc o1n   inp   tail1 vss sg13_lv_nmos w=4u   l=1.5u
XM1Pd o1n   inp   tail1 vss sg13_lv_nmos w=4u   l=1.5u
XM1Na o1p   inn   tail1 vss sg13_lv_nmos w=4u   l=1.5u
XM1Nb o1p   inn   tail1 vss sg13_lv_nmos w=4u   l=1.5u
XM1Nc o1p   inn   tail1 vss sg13_lv_nmos w=4u   l=1.5u
XM1Nd o1p   inn   tail1 vss sg13_lv_nmos w=4u   l=1.5u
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
XM2Pa o2n   o1p   tail2 vss sg13_lv_nmos w=2u   l=0.5u         $ two fingers, small: light load on stage 1
XM2Pb o2n   o1p   tail2 vss sg13_lv_nmos w=2u   l=0.5u
XM2Na o2p   o1n   tail2 vss sg13_lv_nmos w=2u   l=0.5u
XM2Nb o2p   o1n   tail2 vss sg13_lv_nmos w=2u   l=0.5u
XM2T1 tail2 vbn   vss   vss sg13_lv_nmos w=2u   l=2u           $ two units, 8 uA
XM2T2 tail2 vbn   vss   vss sg13_lv_nmos w=2u   l=2u

XL2DP o2p   o2p   vdd   vdd sg13_lv_pmos w=1u   l=0.5u
XL2SP o2p   vcm   vdd   vdd sg13_lv_pmos w=3u   l=0.5u
XL2DN o2n   o2n   vdd   vdd sg13_lv_pmos w=1u   l=0.5u
XL2SN o2n   vcm   vdd   vdd sg13_lv_pmos w=3u   l=0.5u

* ------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------
XM3Pa o3n   o2p   tail3 vss sg13_lv_nmos w=2u   l=0.5u         $ two fingers
XM3Pb o3n   o2p   tail3 vss sg13_lv_nmos w=2u   l=0.5u
XM3Na o3p   o2n   tail3 vss sg13_lv_nmos w=2u   l=0.5u
XM3Nb o3p   o2n   tail3 vss sg13_lv_nmos w=2u   l=0.5u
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

.ends fskd_limiter
