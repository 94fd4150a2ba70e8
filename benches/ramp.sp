fskd ramp bench: delay element, comparator and bias
* ------------------------------------------------------------------
* ramp.sp  Ramp time, recovery and supply step
* ------------------------------------------------------------------
* Four copies run side by side: 10 MHz clean (a), 10 MHz with the step (b),
* 5 MHz clean (c) and 5 MHz with the step (d). i_ua is the vdd current of copy a,
* including the 4 uA that leaves through iref. The bench gates of a and c run from
* vlog, so their current is left out.

.param tfall   = 50n
.param hold10  = 150n
.param hold5   = 300n
.param tstep10 = 'tfall + 60n'
.param tstep5  = 'tfall + 120n'

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
Vdda  vdda  0 {vdd}
Vddb  vddb  0 pwl(0 {vdd} {tstep10} {vdd} {tstep10 + 1n} {vdd + vstep})
Vddc  vddc  0 {vdd}
Vddd  vddd  0 pwl(0 {vdd} {tstep5} {vdd} {tstep5 + 1n} {vdd + vstep})
Vlog  vlog  0 {vdd}

Vref  vref0 0 0.4
Vlo   lo    0 0
Vhi   hi    0 {vdd}

Vgo10 go10  0 pulse(0 {vdd} {tfall} 1n 1n {hold10} 1)
Vgo5  go5   0 pulse(0 {vdd} {tfall} 1n 1n {hold5} 1)

* ------------------------------------------------------------------
* One copy: bias, delay element and comparator as in the IP
* ------------------------------------------------------------------
.subckt ramp_copy vdd vlogic vref0 range go trip rst ramp
Iref  iref  0     dc 4u
Rref  iref  0     100meg
Rvref vref0 vref  10k
Xbias vdd 0 ibias vbn vbp fskd_bias
Xdel  vdd 0 iref ibias rst range ramp fskd_delay
Xcomp vdd 0 ramp vref vbn vbp trip fskd_comp
Xdrv  rst go vlogic 0 sg13g2_inv_1
Xload tripb trip vlogic 0 sg13g2_inv_1
XCL   trip 0 cparasitic c=5f
.ends ramp_copy

Xa vdda vlog vref0 lo go10 tripa rsta rampa ramp_copy
Xb vddb vddb vref0 lo go10 tripb rstb rampb ramp_copy
Xc vddc vlog vref0 hi go5  tripc rstc rampc ramp_copy
Xd vddd vddd vref0 hi go5  tripd rstd rampd ramp_copy

* ------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------
.control
save v(vdda) v(vddb) v(rsta) v(rstb) v(rstc) v(rstd) v(tripa) v(tripb) v(tripc) v(tripd) i(vdda)
tran 0.05n 420n 0 0.1n

* edges at half of the supply that the copy has at that time
let half  = v(vdda)[0]/2
let halfs = v(vddb)[length(v(vddb)) - 1]/2
meas tran ta_rst  when v(rsta)=$&half  fall=1
meas tran ta_trip when v(tripa)=$&half rise=1
meas tran tb_rst  when v(rstb)=$&half  fall=1
meas tran tb_trip when v(tripb)=$&halfs rise=1
meas tran tc_rst  when v(rstc)=$&half  fall=1
meas tran tc_trip when v(tripc)=$&half rise=1
meas tran td_rst  when v(rstd)=$&half  fall=1
meas tran td_trip when v(tripd)=$&halfs rise=1
meas tran ta_set  when v(rsta)=$&half  rise=1
meas tran ta_clr  when v(tripa)=$&half fall=1
meas tran tc_set  when v(rstc)=$&half  rise=1
meas tran tc_clr  when v(tripc)=$&half fall=1
meas tran ia avg i(vdda) from=20n to=400n

let tramp10_ns = (ta_trip - ta_rst)*1e9
let tramp5_ns  = (tc_trip - tc_rst)*1e9
let trec10_ns  = (ta_clr - ta_set)*1e9
let trec5_ns   = (tc_clr - tc_set)*1e9
let dtd10_pct  = abs((tb_trip - tb_rst) - (ta_trip - ta_rst))/(ta_trip - ta_rst)*100
let dtd5_pct   = abs((td_trip - td_rst) - (tc_trip - tc_rst))/(tc_trip - tc_rst)*100
let i_ua       = -ia*1e6
echo "tramp10_ns = $&tramp10_ns"
echo "tramp5_ns = $&tramp5_ns"
echo "trec10_ns = $&trec10_ns"
echo "trec5_ns = $&trec5_ns"
echo "dtd10_pct = $&dtd10_pct"
echo "dtd5_pct = $&dtd5_pct"
echo "i_ua = $&i_ua"
.endc
.end
