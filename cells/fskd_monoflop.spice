* ------------------------------------------------------------------
* fskd_monoflop.spice  Edge-set SR latch for the bit clock
* ------------------------------------------------------------------

.subckt fskd_monoflop vdd vss ckin trip cd clk rst

* ------------------------------------------------------------------
* Input stages
* ------------------------------------------------------------------
XMIN1  ck_n    ckin    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMIP1  ck_n    ckin    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMIN2  ck      ck_n    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMIP2  ck      ck_n    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMTN1  trip_n  trip    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMTP1  trip_n  trip    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------
* Edge delay, sets the set pulse width
* ------------------------------------------------------------------
XMDN1  ckd     ck_n    vss  vss  sg13_lv_nmos w=0.3u  l=1u     $ long L: pulse about 1 ns
XMDP1  ckd     ck_n    vdd  vdd  sg13_lv_pmos w=0.6u  l=1u
XMDN2  ckd_n   ckd     vss  vss  sg13_lv_nmos w=0.3u  l=1u
XMDP2  ckd_n   ckd     vdd  vdd  sg13_lv_pmos w=0.6u  l=1u

* ------------------------------------------------------------------
* Carrier gate
* ------------------------------------------------------------------
* cd is latched while ckin is low and held while it is high, so a cd edge
* never lands inside a set pulse. The latch closes on ckin one inverter
* ahead of ck, which starts the pulse.
XMGP1  gp1     cd      vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ minimum length, twice the NMOS width
XMGP2  en_n    ckin    gp1  vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ as XMGP1, in series with it
XMGN1  en_n    ck_n    gn1  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ minimum: en_n drives one inverter
XMGN2  gn1     cd      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ as XMGN1, in series with it
XMGN3  en      en_n    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ minimum: en drives two gates and the keeper
XMGP3  en      en_n    vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ twice XMGN3 for equal edges

* keeper, on while ckin is high
* Uneven keeper sizes steer the operating point to en high, so it never
* starts on its metastable point. Every rising ckin edge follows a low
* phase, which loads cd before the first set pulse.
XMKP1  kp1     en      vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak: idle skew
XMKP2  en_n    ck_n    kp1  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ as XMKP1, in series with it
XMKN1  en_n    ckin    kn1  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ strong: idle skew
XMKN2  kn1     en      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ as XMKN1, in series with it

* ------------------------------------------------------------------
* Set pulse
* ------------------------------------------------------------------
* The pulse is gated by trip and the held cd, never by the latch state,
* because that would end it one gate delay into the set and leave clk a
* runt at 1.08 V.
XMSP1  set_n   ck      vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMSP2  set_n   ckd_n   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMSP3  set_n   trip_n  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMSP4  set_n   en      vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMSN1  set_n   ck      s1   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMSN2  s1      ckd_n   s2   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMSN3  s2      trip_n  s3   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMSN4  s3      en      vss  vss  sg13_lv_nmos w=1.2u  l=0.13u  $ wide: keeps the set edge of the three-stack

* ------------------------------------------------------------------
* NAND latch
* ------------------------------------------------------------------
* Uneven sizes steer the operating point to the idle state (q low). With
* equal sizes it converged to the metastable point at several corners.
XMLP1  q       set_n   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMLP2  q       q_n     vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak: idle skew
XMLN1  q       set_n   l1   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMLN2  l1      q_n     vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XMLP3  q_n     trip_n  vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMLP4  q_n     q       vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ strong: idle skew
XMLN3  q_n     trip_n  l2   vss  sg13_lv_nmos w=0.3u  l=0.13u  $ weak: idle skew
XMLN4  l2      q       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------
XMBN1  clk_n   q       vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMBP1  clk_n   q       vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMBN2  clk     clk_n   vss  vss  sg13_lv_nmos w=1u    l=0.13u  $ about 40 fF on clk
XMBP2  clk     clk_n   vdd  vdd  sg13_lv_pmos w=2u    l=0.13u
XMBN3  rst_n   q_n     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMBP3  rst_n   q_n     vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMBN4  rst     rst_n   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XMBP4  rst     rst_n   vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
XCW1   ck_n    vss  cparasitic c=2f
XCW2   ckd     vss  cparasitic c=1f
XCW3   ckd_n   vss  cparasitic c=2f
XCW4   set_n   vss  cparasitic c=2f
XCW5   q       vss  cparasitic c=2f
XCW6   q_n     vss  cparasitic c=2f
XCW7   trip_n  vss  cparasitic c=3f
XCW8   clk_n   vss  cparasitic c=1f
XCW9   rst_n   vss  cparasitic c=1f
XCW10  en_n    vss  cparasitic c=1f
XCW11  en      vss  cparasitic c=1f

.ends fskd_monoflop
