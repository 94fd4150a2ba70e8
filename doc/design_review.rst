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
     - ``duty`` bench (ckin duty cycle at 2.5, 5 and 10 MHz, 30 samples)
       and ``limiter`` bench (skew, ripple edges and edge move) at tt, slow
       and fast; ``make mismatch``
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

2. Review of the first cut
==========================

The first cut was read as a design review once it had landed, and three
cases written apart from the project were simulated on it. The table gives
each finding, its fix and the run that covers it. DR-1's fix is replaced by
DR-9.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-9
     - departs from the specification
     - C2 had six units against five in C1, while C1 and C2 must be equal.
       With C2 cut to five units alone, Td5 at the fast corner fell to
       205.0 to 209.7 ns over 30 samples, because 2 Td10 - Td5 is about
       20 ns at every corner.
     - C2 equals C1 (five units each). Both arrays use 222 fF units, centred
       on the extracted block, so the worst ends are Td10 at slow
       and Td5 at fast.
     - ``td`` (rows td_10m and td_5m) at tt, slow and fast with 30 samples,
       on the extracted delay element
   * - DR-10
     - hides window erosion
     - The bit-error rows are pass or fail, so a sampling window that shrinks
       to a few ns shows nothing until a bit fails.
     - The bit counter prints margin_ns, the least time from the sampling
       edge of clk to the nearest ckin edge, and an own row holds it at
       5 ns or more.
     - rows demod_margin, ber_5m_margin and ber_2m5_margin at every corner;
       counter tests with a known margin in both orders
   * - DR-11
     - unverified matching
     - The limiter's offset moves every ckin edge and had no mismatch run.
     - A short duty-cycle bench runs with 30 fixed-seed samples at every
       corner in CI, and ber5m and ber2m5 run with 10 samples outside CI.
     - ``duty`` rows with samples; ``make mismatch``

3. Review of the changed plan
=============================

The changed plan (equal C2, five-bit preamble, capacitance on the ``iref``
pin, margin row, frame end, the drawn block's corners) was reviewed once
more by hand. The first finding was simulated on the first cut and held.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - breaks td_step_10m
     - The ``iref`` pin must follow a vdd step, so 200 fF on it draws 20 fC
       through the mirror's diode leg, which the ramp leg copies. A step at
       the ramp's start moved Td10 by 3.00 to 3.22 %, and tdstep never
       landed a step there.
     - The ramp and bias legs take the mirror gate through an rhigh filter of
       about 1 us with the bypass on the filtered side, and the resistor sits
       over an NWell on vdd. tdstep lands steps at the ramp's start and in its
       middle, both ways, on both ranges.
     - ``tdstep`` (rows td_step_10m and td_step_5m) at every corner; every
       bench puts 200 fF on ``iref``; ``powerup``
   * - DR-13
     - erodes sampling margin
     - The duty rows came from the old Td extremes. After centring, a 0-bit
       with a 43 % f0 duty at 10 MHz is read as 1 at slow, and a 1-bit with
       a 54 % f1 duty at 2.5 MHz as 0 at fast.
     - Duty bounds re-derived from the centred Td: f0 duty at 10 MHz at
       least 48 %, f1 duty at 2.5 MHz at most 52.5 %.
     - ``duty`` rows with 30 samples at every corner; margin rows
   * - DR-14
     - erodes Td margin
     - The centring relation left out that the floating C2 path counts
       twice. The ramp's route to the comparator was loaded only inside
       fskd_delay, where the layout replaces wire loads, so the drawn block
       would simulate about 2 ns short.
     - 2 Td10 - Td5 = t_fix + (Cp + 2 Cf) VREF / IREF. The range switch is
       placed beside C2 on a short strap, and a 20 fF ramp route load sits
       in fskd_top and the timer fixture.
     - ``td`` on the extracted delay element
   * - DR-15
     - case may not run
     - A carrier that enters mid-bit on a rising half-wave may give no first
       rising ckin edge, so demod starts aligned and passes without the
       misaligned case.
     - The carrier enters on a negative half-wave 50 ns before a mid-bit
       edge of six idle 0-bits, and the counter fails when the first
       preamble 1-bit gets a clock.
     - ``demod`` at every corner; counter tests
   * - DR-16
     - row without figure
     - A limiter bench with 10 and 5 MHz carriers only leaves the 2.5 MHz
       duty row without a figure, and a carrier that starts at zero leaves
       a decaying offset that is the same in every sample.
     - The duty bench keeps the 2.5 MHz carrier and starts every carrier at
       its positive peak.
     - ``duty`` rows with samples

4. Second review of the plan
============================

A second review of the plan worked three cases by hand against the plan and
the specification. Each held for the plan, and each is handled as the table
shows.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - frame lost after power-up
     - With a four-bit preamble, a monoflop that idles on mid-bit edges of
       0-bits is still busy when the first preamble 1-bit arrives, so the
       word logic sees three 1-bits and does not lock.
     - Every pattern has five 1-bits of preamble, and the word logic keeps
       its four-bit lock rule. The datasheet states the five bits.
     - ``demod`` with its misaligned start at every corner, and the word
       logic's testbench with aligned and misaligned starts (row
       logic_bench)
   * - R2-2
     - second frame misframed
     - The word logic had no end of frame, so a second pattern without a
       reset between them is delivered shifted.
     - The word logic delivers a fixed number of words a frame, then drops
       ``locked`` and searches for the next preamble.
     - the word logic's testbench with two frames back to back and with
       idle bits between (row logic_bench), and the planted fault
       frame_one_word_late
   * - R2-3
     - supply step misses td_step on chip
     - The bench's ``iref`` sink had no capacitance, which hid the charge
       that the pin draws on a vdd step.
     - 200 fF from ``iref`` to vss in every bench, given in the datasheet
       as the most allowed on the pin, and the gate filter of DR-12.
     - ``tdstep`` at every corner

5. Review of the timer and front-end plan
=========================================

The findings on the plan for the drawn comparator and bias, the wider Td
margins, the carrier detect and the sweeps to failure are listed below with
the rows and tests that cover them. DR-18 and DR-20 belong to the timer,
DR-17 and DR-19 to the carrier detect, DR-21 to the sweeps of the input
range and the supply ripple.

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-17
     - breaks ber_5m, loses a frame
     - A carrier detect that rises 2 us after the carrier holds ``clk``
       through the five-bit preamble of ber5m, whose carrier starts with the
       preamble, and a gate on ``ckin`` that opens mid-bit can fire ``clk``
       late and read a false 0.
     - ``cd`` rises within 150 ns of a 100 mV carrier and falls within 2 us,
       and it gates the set pulse alone through a latch transparent while
       ``ckin`` is low. The locked benches keep their carrier starting with
       the preamble.
     - ``cd_rise``, ``cd_fall``, ``cd_lead`` and ``cd_held`` at every
       corner, ``cd_quiet_clk`` and ``cd_quiet_data`` with 10 samples;
       ber_5m, ber_2m5 and demod with their benches unchanged
   * - DR-18
     - breaks model_td
     - A range delay between the comparator and the latch lies in neither
       block run of the model, so the model's Td5 comes out about 15 ns
       short at every corner.
     - The range delay sits inside fskd_comp ahead of ``out``, which gains
       a ``range_5m`` port, and the model takes the comparator's delay on
       each range.
     - ``model_td`` and ``td_step_5m`` at every corner
   * - DR-19
     - wrong words, lost frame
     - fskd_sync is clocked by ``clk`` alone, so a carrier that fades inside
       a word freezes its counters with ``locked`` high, and the next frame
       completes the old words.
     - ``cd`` clears fskd_sync asynchronously beside ``rst_n``, and the flow
       times the clear's release against the first ``clk`` edge.
     - ``logic_bench`` with its fade scenario (a carrier lost inside the
       third word, then a new frame) and the planted fault
       cd_clear_ignored; the flow's recovery check of ``cd`` at one
       set-path delay before ``clk`` (``flow_slack_slow``,
       ``flow_slack_fast``)
   * - DR-20
     - misdirects the step search
     - The split-mirror schematic alone already gives 2.02 % at fast against
       0.83 %, so the doubling of the supply-step move arises before
       extraction, and removing wiring from the extracted netlist cannot
       find it.
     - Bisect on the pair of schematics at fast and at the ss/bcs crossing,
       one leg at a time, compare the instance parameters of halves and
       whole devices, check the halves' source node, and confirm on the
       extracted netlist.
     - the supply-step cause table of the failure notes (``tools/step_cause.tcl``);
       ``tdstep`` at every corner
   * - DR-21
     - figures outside the ratings
     - Square ripple from vdd to vdd + vstep leaves the 1.08 to 1.32 V range
       above 120 mV at tt and 240 mV at slow and fast, and the input gates
       pass 1.32 V near a 0.5 V carrier at fast.
     - The ripple sweep stays inside the supply range, and the carrier sweep
       ends at the first bit error or where a device first sees more than
       1.32 V, measured in the same run.
     - ``make sweep-carrier`` and ``make sweep-ripple`` at 3acb6e6
       (datasheet section 12): every run's bit errors, least margin and
       largest device voltage, failures too; each carrier range ends
       below at a bit failure and above at 800 mV, where a device sees
       1.38 to 1.62 V, and every ripple stays inside 1.08 to 1.32 V

6. Review of the pin descriptions
=================================

.. list-table::
   :header-rows: 1
   :widths: 6 14 40 40 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-22
     - misleads a user
     - The ``iref`` range came from whole 40 um mirror devices; a negated
       carrier's first rising edge falls half a cycle into each bit.
     - Range withdrawn; each bit starts on a rising ``rf_in`` zero crossing.
     - no bench
