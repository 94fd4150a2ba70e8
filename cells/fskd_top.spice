* ------------------------------------------------------------------
* fskd_top.spice  FSK demodulator, blocks and planned wiring
* ------------------------------------------------------------------
* Not a listed cell: benches include it, so each block keeps its own view.

.subckt fskd_top vdd vss rf_in iref vref range_5m clk data cd

* ------------------------------------------------------------------
* Clock regenerator
* ------------------------------------------------------------------
xlimiter  vdd vss rf_in vbn lim o2p o2n vcm     fskd_limiter
xschmitt  vdd vss lim ckin                      fskd_schmitt

* ------------------------------------------------------------------
* Carrier detect
* ------------------------------------------------------------------
xcd       vdd vss o2p o2n vbn cd                fskd_cd

* ------------------------------------------------------------------
* Monoflop timer
* ------------------------------------------------------------------
xbias     vdd vss ibias vbn vbp                 fskd_bias
xdelay    vdd vss iref ibias rst range_5m ramp  fskd_delay
xcomp     vdd vss ramp vref vbn vbp range_5m trip fskd_comp
xmonoflop vdd vss ckin trip cd clk rst          fskd_monoflop

* ------------------------------------------------------------------
* Data sampler
* ------------------------------------------------------------------
xdff      vdd vss ckin clk data                 fskd_dff

* ------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------
xwlim     lim   vss cparasitic c=5f   $ 50 um, limiter to Schmitt
xwramp    ramp  vss cparasitic c=20f  $ 200 um, delay element to comparator
xwckin    ckin  vss cparasitic c=15f  $ 150 um, to monoflop and flip-flop
xwvbn     vbn   vss cparasitic c=20f  $ 200 um, bias to limiter and comparator
xwvbp     vbp   vss cparasitic c=5f   $ 50 um, bias to comparator
xwibias   ibias vss cparasitic c=5f   $ 50 um
xwtrip    trip  vss cparasitic c=5f   $ 50 um
xwrst     rst   vss cparasitic c=5f   $ 50 um
xwclk     clk   vss cparasitic c=10f  $ 100 um, monoflop to flip-flop and pin
xwdata    data  vss cparasitic c=5f   $ 50 um
xwo2p     o2p   vss cparasitic c=5f   $ 50 um, limiter to carrier detect
xwo2n     o2n   vss cparasitic c=5f   $ 50 um, equal to o2p
xwcd      cd    vss cparasitic c=10f  $ 100 um, to monoflop and pin
.ends fskd_top
