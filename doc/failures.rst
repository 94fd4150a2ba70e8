.. ------------------------------------------------------------------
.. failures.rst  design failures met and their fixes
.. ------------------------------------------------------------------

========
Failures
========

Each note gives a failure met while the first cut was built, its cause and
its fix. Figures are from schematic runs at the corner named.

1. Monoflop
===========

1.1 Latch started on its metastable point
   With a symmetric NAND latch the operating point settled with q and q_n
   both near 0.55 V at ss, ff and at 1.32 V, and at tt it landed set or
   reset depending on the solver. The latch is now unbalanced (weak pull-up
   on the q side, strong on q_n), so every operating point found at nine
   corner, supply and temperature points with three solver settings is
   the idle state.

1.2 Flip-flop master started mid-rail
   The master's keeper was symmetric, so the operating point gave data high,
   low or mid-rail depending on corner and solver. The keeper is unbalanced
   towards m1 low, so the flip-flop always starts with data low.

2. Delay element and comparator
===============================

2.1 Comparator took 10.7 ns
   The first cut was a five-transistor stage followed by a common-source
   stage. The first stage's output sat at vss for the whole ramp and had to
   climb about 0.4 V with a current that grows only linearly with overdrive.
   The tail was raised to 12 uA and the second stage became a small 1u/1u
   device against a 2 uA load, which brought the delay to about 5.5 ns.

2.2 Hysteresis load slowed the comparator to 20 ns
   A cross-coupled load with a ratio of 1.2 flipped about 45 mV past vref,
   because regeneration on the large load nodes was slow. It was removed.

2.3 Comparator tripped early at the fast corner
   A wide short second-stage device with a clamp on the first-stage output
   put the trip point below the clamped level, so trip rose 10 to 55 ns
   before the crossing. The clamp was removed and the 1u/1u device kept.

2.4 Supply step moved Td by 1.1 to 1.4 %
   The ramp jumped about 3 mV at the step through capacitance to vdd (a
   wide 20 um cascode and the comparator pair's well). Cascodes of 6u/0.5u,
   pair bulks tied to the tail and larger gate bypass caps brought the move
   to 0.28 to 0.79 %.

2.5 iref pin at 0.19 V at the slow corner
   The rhigh resistor that sets the cascode gate dropped 0.31 V at wcs and
   0 C, below the 0.3 V that the bandgap's sink needs. A 40 kOhm rppd
   replaced it and the pin sits at 0.32 V.

2.6 Comparator offset too large
   With a 2u/1u load mirror the delay spread over twelve mismatch seeds was
   about 1.4 ns (near 4.6 mV of offset). A 2u/4u mirror cut it to about
   0.5 ns at the cost of 2 ns more mean delay.

2.7 Comparator delay above the t_fix budget
   The comparator alone takes 6.7 to 9.9 ns over corners, against 1 to 4 ns
   planned for comparator, latch and switch together. About 5 ns appears to
   be the floor at 12 uA with these node capacitances. The ramp capacitance
   was lowered to 1.146 pF and 2.397 pF at tt (C*VREF/IREF of 114.6 and
   239.7 ns) so that Td stays centred in its windows.

2.8 Charge of the iref pin reached the ramp
   With 200 fF on ``iref`` and a step 2 ns into the ramp, Td10 moved by
   2.68 % and Td5 by 2.14 % at tt (``tdstep``, mirror gate shared by all
   legs). The pin follows vdd, and its 20 fC flows through the diode leg,
   whose gate the ramp leg shared. The ramp and bias legs now take the
   gate through an rhigh filter with the bypass cap on the filtered side.

2.9 Filter resistor coupled the step into the ramp leg
   With the filter resistor's body on vss, a longer resistor made the step
   worse (1.03 % at 100 um, 1.18 % at 250 um, tt). The resistor's
   capacitance to vss divides the vdd step on the filtered gate, and the
   error lasts for the filter's time constant. The resistor now sits over an
   NWell on vdd, which gave 0.86 % and 0.77 % at tt and 1.21 % and 0.96 % at
   slow (10 and 5 MHz ranges).

3. Limiter and Schmitt trigger
==============================

3.1 Slow and skewed first cut
   The first cut took 16 to 18 ns with 1.1 ns of rise-fall skew at tt and
   2.0 ns at fast, and a ripple edge moved ckin by up to 1.1 ns. Stage 1 was
   slewing into a large second pair and a large Schmitt input. Stage 1 got a
   12 uA tail, the stage 2 pair shrank to 4u/0.5u and the Schmitt inputs to
   0.5u and 1u at 0.25 um.

3.2 Output skew at fast
   The pull-down passes one more mirror than the pull-up, and with too little
   gain ahead of it lim ramped at only 0.3 V/ns, so the mirror's delay showed
   up as 0.7 to 0.9 ns of skew. A third 8 uA pair steepened the edges.

3.3 Input time constant below 1 us at fast
   rhigh is 34 % low at bcs and 85 C, so a 770 kOhm bias resistor gave
   0.99 us. The resistor was lengthened to 1.04 MOhm, which gives 1.27 us.

3.4 Output polarity inverted
   The third stage inverted lim, and the bench's delay probe caught it. The
   output PMOS gates were swapped.

3.5 Bench biased by the carrier start
   A sine that starts at 0 V leaves 1.5 to 2.3 mV at the gate, which decays
   with the input time constant and skewed the delay figures by 0.3 to 0.5 ns.
   Skew is now taken from the gate crossing, each ripple edge is compared with
   the same cycle of a clean run, and the clean figures start after 3.75 us.

4. Whole-circuit benches
========================

4.1 Wave file lost its carrier
   ngspice's linearize makes a new plot holding only the vectors it was
   given, so a second linearize for the plot found no rf_in. One linearize of
   all four vectors now feeds both files.

4.2 Record header not recognised
   wrdata pads its header with spaces, which the bit counter compared as
   written. The counter now compares the header's words, and its test records
   are laid out as wrdata writes them.
