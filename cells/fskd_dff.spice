* ------------------------------------------------------------------
* fskd_dff.spice  Falling-edge flip-flop with inverted output
* ------------------------------------------------------------------

.subckt fskd_dff vdd vss d clk q

* ------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------
XMCN1  clk_n   clk     vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMCP1  clk_n   clk     vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMCN2  clk_p   clk_n   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMCP2  clk_p   clk_n   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------
* Master, transparent while clk is high
* ------------------------------------------------------------------
XMMP1  m1      d       mp1  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMMP2  mp1     clk_n   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMMN1  m1      d       mn1  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMMN2  mn1     clk_p   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMMN3  m2      m1      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMMP3  m2      m1      vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* master keeper
* Uneven keeper sizes steer the operating point to m1 low (data low), so
* the master never starts on its metastable point.
XMKP1  m1      m2      kp1  vdd  sg13_lv_pmos w=0.15u l=0.13u  $ weak: idle skew
XMKP2  kp1     clk_p   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u
XMKN1  m1      m2      kn1  vss  sg13_lv_nmos w=0.6u  l=0.13u  $ strong: idle skew
XMKN2  kn1     clk_n   vss  vss  sg13_lv_nmos w=0.6u  l=0.13u

* ------------------------------------------------------------------
* Slave, transparent while clk is low
* ------------------------------------------------------------------
XMSP1  s1      m1      sp1  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMSP2  sp1     clk_p   vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMSN1  s1      m1      sn1  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMSN2  sn1     clk_n   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMSN3  s2      s1      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMSP3  s2      s1      vdd  vdd  sg13_lv_pmos w=0.6u  l=0.13u

* slave keeper
XMHP1  s1      s2      hp1  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMHP2  hp1     clk_n   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMHN1  s1      s2      hn1  vss  sg13_lv_nmos w=0.15u l=0.13u
XMHN2  hn1     clk_p   vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------
XMON1  q       s1      vss  vss  sg13_lv_nmos w=0.6u  l=0.13u
XMOP1  q       s1      vdd  vdd  sg13_lv_pmos w=1.2u  l=0.13u

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
XCW1   clk_n   vss  cparasitic c=2f
XCW2   clk_p   vss  cparasitic c=2f
XCW3   m1      vss  cparasitic c=1f
XCW4   s1      vss  cparasitic c=1f

.ends fskd_dff
