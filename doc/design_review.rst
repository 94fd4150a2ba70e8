.. ------------------------------------------------------------------
.. design_review.rst  findings of the plan's design review
.. ------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The design review of the plan, held before any design work, found the
faults below, each with a failing case worked by hand and with no
simulation. The plan was fixed for each finding, and no limit was eased.
The table gives each finding with the test or run that covers it in this
project.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - breaks td_5m
     - C2 equal to C1 makes the 5 MHz ramp 2.35 pF, because the 1.21 pF of
       the 10 MHz range holds the fixed ramp-node parasitic and the floating
       C2 path, and t_fix does not double. Td5 falls to about 208 ns at the
       fast corner.
     - C2 is sized on its own (about one unit more than C1) and the 5 MHz
       ramp is centred at 247 ns (2.47 pF).
     - ``td`` bench (td5_ns) at tt, slow and fast with 30 mismatch samples
       (rows td_5m)
   * - DR-2
     - erodes td_10m margin
     - The stated margins left out the 1 % term and rounded mismatch down.
       A 10 MOhm bench resistor across iref added 1.2 to 2.4 % of current.
     - Terms added linearly, mismatch 1.5 % at 3 sigma, t_fix 1 to 4 ns,
       100 MOhm across the iref sink, ramp centred at 122 ns.
     - ``td`` bench (td10_ns) at tt, slow and fast with 30 mismatch samples
       (rows td_10m)
   * - DR-3
     - erodes sampling margin
     - Limiter offset, rise and fall skew and ripple edge move sum to 2 to
       3 % of the period, not 1 %, and the coupling divider lowers the
       amplitude at the gates.
     - Edge budget derived from the Td extremes (about 7 ns an edge),
       coupling caps at least ten times the gate capacitance.
     - ``limiter`` bench (ckin duty cycle at 2.5, 5 and 10 MHz, skew and
       ripple edges) at tt, slow and fast. The offset term needs mismatch
       samples of ber5m, which are not run yet.
   * - DR-4
     - breaks demod and ber
     - With rst defined as latch reset and trip low, trip never falls after
       the first pulse, so the timer locks up. Latch reset with the ramp high
       was also a DC state.
     - rst is the inverse of the latch state alone, and trip low gates only
       the set path.
     - ``demod`` (20 bits in a row) and the ``monoflop`` bench, which starts
       from the ramp-high state and must fire at least three times (row
       monoflop_fires)
   * - DR-5
     - breaks demod and ber at some corner
     - A set pulse gated by the latch's own state ends one gate delay after
       the latch starts to flip, which leaves clk near 0.3 V at 1.08 V with
       30 fF of load.
     - The set pulse is gated by trip low only, lasts longer than the latch's
       set time at the slow corner, and both latch outputs are buffered.
     - ``monoflop`` bench with the full clk load at tt, slow and fast (rows
       monoflop_clk_high and monoflop_clk_low)
   * - DR-6
     - breaks every bit-error row by one
     - Data is read on the next rising clk edge, so the last pattern bit is
       never read, and a stopping carrier can make one extra clock.
     - Two more 1-bits after every pattern, the carrier on until the count
       window closes, and only pattern bits counted.
     - Tests of the bit counter (a perfect record scores 0, a record lacking
       its trailing bits scores 1)
   * - DR-7
     - first packet after power-up lost
     - The input high-pass needs a time constant of at least 1 us, so the
       coupling nodes settle after the four-bit preamble has passed.
     - The power-up time is stated in the datasheet and measured. The
       benches of the locked rows start from the settled operating point.
     - ``powerup`` bench (first_good_ns), run by ``make powerup``
   * - DR-8
     - CI time at risk
     - About 95 CPU minutes for the rows, and faults on the 30-sample td
       rows or the ber rows would rerun them at every corner.
     - 0.1 ns maximum step with breakpoints at the ripple edges, the settled
       operating point, and faults aimed at demod, the model and the drawn
       block's own row.
     - CI wall time recorded in the README
