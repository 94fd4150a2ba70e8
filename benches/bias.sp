fskd bias: unit tail currents from the drawn bias block
* ------------------------------------------------------------------
* bias.sp  PMOS and NMOS unit tail currents of fskd_bias alone
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and the delay element's bias leg
* ------------------------------------------------------------------
vdd      vdd      0  {vdd}
ibias    vdd      ibias  dc 4u

* ------------------------------------------------------------------
* Block
* ------------------------------------------------------------------
xbias    vdd 0 ibias vbn vbp  fskd_bias

* ------------------------------------------------------------------
* Unit tails
* ------------------------------------------------------------------
* Drains are held where the real tails sit at tt in the whole circuit:
* the comparator's tail with both inputs at vref (0.92 V) and the
* limiter's first-stage tail (0.44 V).
xtailp   tailp vbp vdd vdd  sg13_lv_pmos w=4u l=2u
vtailp   tailp 0  0.92
xtailn   tailn vbn 0   0    sg13_lv_nmos w=2u l=2u
vtailn   tailn 0  0.44

.control
op
let itail_p_ua = i(vtailp)*1e6
let itail_n_ua = -i(vtailn)*1e6
echo "itail_p_ua = $&itail_p_ua"
echo "itail_n_ua = $&itail_n_ua"
.endc
.end
