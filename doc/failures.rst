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
   replaced it and the pin then sat at 0.32 V, with whole 40 um mirror
   devices.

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

2.10 Comparator input loaded the ramp
   The 10u/1u input device of the comparator put about 70 fF on the ramp
   node, which counts in both ranges and narrows the room left between the
   two Td windows. A 5u/1u pair took 3.5 ns off the 10 MHz ramp (``ramp``,
   tt) and raised the Td spread from 0.56 % to 0.65 % (one sigma, 30
   samples).

2.11 Drawn delay element above the 10 MHz window
   The first drawing gave bot 36.7 fF to vss (the Metal5 bottom plates of
   C2, with their sidewall to the vss plates beside them), and Td10 at slow
   came to 146.3 ns nominal. C2 now has its top plate on bot and its bottom
   plate on ramp, and the plates stand 4 um apart, which leaves bot with
   8.4 fF to vss. The arrays were centred again on the extraction with
   222 fF units.

2.12 Layout doubled the supply step error
   The first drawing gave gatef 14.8 fF to vss and 11.8 fF to gate, and
   the step moved Td10 by 1.65 %, 2.23 % and 2.49 % at tt, slow and fast.
   XCG and XRF were placed beside the mirror row and gatef runs over an NWell
   on vdd, which left 4.45 fF to vss and 1.26 %, 1.82 % and 2.16 %. Most of
   the rest appears when the mirror devices are simulated as the two 20 um
   halves that the common-centroid row draws: with the schematic's devices
   split the same way, the fast corner gives 2.02 % against 0.83 %. Notes
   7.8 and 7.9 give the cause and the attempts at a fix.

2.13 Gate filter lengthened the power-up
   After vdd rises, gatef starts near vdd and settles through the 1 us
   filter, so Td is long for several microseconds. The first good bit now
   comes at 3.8 us at tt, 6.2 us at slow and 2.0 us at fast (``powerup``,
   delay element extracted), against 0.8 to 1.2 us before. The datasheet
   gives it as the power-up time.

2.14 Sampling margin under mismatch at slow
   ``make mismatch`` gave a least margin of 4.43 ns in one of 10 ber5m
   samples at slow, a 0-bit whose Td was 143.6 ns and whose second f0
   cycle was high for only 49.0 ns. Td at slow had to come down by about
   1 ns without shortening Td5 at fast, which stood 2.3 ns above 210 ns.
   A fourth tail unit, a wider second stage and a shorter M6 each took
   2 to 3.5 ns off Td5 at fast and at most 0.4 ns off Td10 at slow, because
   the comparator already trips early at fast. A shorter load mirror in
   the first stage (note 2.6) speeds its pole at every corner and leaves
   Td5 at fast where it was. At 4u/1.5u the nominal ber5m at slow failed
   to find its operating point, and at 4u/1.4u one td sample at fast
   stopped on a time step too small. At 4u/1.6u every row held, the least
   mismatch margin at slow rose to 5.45 ns, and the Td spread from the
   comparator's offset grew by about a fifth (sigma 0.92 ns at slow).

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

3.6 Duty cycle at 10 MHz below 48 % at fast
   With 30 samples the lowest f0 duty at 10 MHz was 47.97 % at fast. About
   6.3 mV of offset at 3 sigma was spread over the input pair, the stage 1
   loads and the later stages, and the small output stage added about
   0.3 ns of skew. The input pair went to 16u/1.5u (24 um2) and the output
   stage to four times its area, and the lowest sample is now 48.47 %.

3.7 Larger front end broke the ripple limit
   A 48 um2 input pair with 2 um stage 1 loads reached 2.7 mV of offset at
   3 sigma, but the limiter's delay grew to 18 ns and the ckin edge move
   under ripple to 0.79 ns at tt. The move grew with the input pair (0.24,
   0.33 and 0.53 ns at slow for 12, 24 and 48 um2), and its cause was not
   found. The 24 um2 pair was kept, so the offset is about 5.5 mV at
   3 sigma against the 3 mV of the edge budget, and the duty rows hold.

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

4.3 Duty bench started off its steady state
   ngspice takes the transient operating point from a sine's value at t = 0,
   which for a carrier that starts at its peak left the coupling caps 100 mV
   off their steady charge. A second source in series holds the input at
   its mean for the operating point and steps to the peak in 1 ps.

4.4 Crossing stepped the supply out of its range
   The fast corner's step is -100 mV, so the crossing of fast devices at
   1.08 V stepped the supply to 0.98 V, where tdstep gave 3.28 % on the
   10 MHz range. The crossing now runs with a +100 mV step (2.09 %).

4.5 Time step too small in the td bench
   With the 4u/1.6u comparator mirror, one of 30 td samples at fast and
   0 C stopped on a time step too small at the node vref when the
   comparator tripped. Any change of the solver's path, a larger gmin, trap
   integration or a 0.1 ns largest step, let it finish with the same Td to
   0.01 ns. The td bench now takes 0.1 ns steps at most.

4.6 vstep given to benches without a step
   The crossing at fast and 1.08 V passed vstep to every bench, and the
   sign-off tool refused the benches that never use it. Only the benches
   that step the supply (limiter, tdstep) now take it there.

5. Layout of the delay element
==============================

5.1 Mirror halves not joined
   The first LVS found 12 PMOS against 6. The two halves of each leg met
   only at the cascode drains, so they formed two stacks. A channel track
   for each leg now joins the two mirror drains.

5.2 Wire loads refused by LVS
   The estimated wire loads (cparasitic) in the schematic stopped the match.
   They were removed from cells/fskd_delay.spice once the block was drawn,
   because its extraction replaces them.

5.3 EXTBlock over the guard-ring contacts
   EXTBlock over the whole pSD of the rppd gave 484 Rppd.c errors, because
   the guard-ring contacts fell inside it, and EXTBlock over the contact
   heads alone hid the resistors from LVS. It is drawn around GatPoly and
   PolyRes, grown by 0.2 um.

5.4 Switches and resistor pads against the metal rules
   Switches drawn without their bottom gate contact broke pSD.j, a vss strap
   and gate stubs crossed the guard ring (M1.b, M2.b), and via pads on the
   resistor ends were below the Metal2 area (M2.d). The contact is back, the
   straps were moved and the pads enlarged.

5.5 gatef shorted to vss
   With a shorter XRF, its bottom strap crossed the vss strap to XRC and LVS
   found gatef on vss. The strap was rerouted clear of it for any length.

6. Model and word logic
=======================

6.1 Inverted flip-flop output in the model
   The first model copied ckin to data. The flip-flop's output is inverted,
   because ckin is low at Td in a 1-bit, so the latch block run found no
   data edge. The model now stores the inverse of ckin.

6.2 Crossing placed in the past
   The limiter interpolated each crossing from the last change of rf_in. A
   carrier that was held still and then started put the crossing before the
   present, Icarus dropped the negative delay, and the first clock edge was
   lost. A crossing after a pause of more than 1 ns is now placed at the
   present time.

6.3 Weak reset switch in the planted fault
   The first drawing of the 16 um reset switch in its original place shorted
   rst and ramp to vss through the longer ring. The fault's patch places it
   left of the block, and LVS matches its schematic.

6.4 Limiter delay shorter than the carrier's time step
   A model record case with zero limiter delay lost half its clocks. The
   crossing is found one carrier sample late and placed back by
   interpolation, so a delay shorter than that sample scheduled ckin in
   the past, which Icarus does not do. The model now stops with an error
   when a limiter or comparator delay would end before the present time,
   and the record cases use a 1 ns limiter delay.

6.5 Model blind to the supply step
   With only static supply terms, taken from the model bench at vdd and
   vdd + vstep, the model's sampling margin on the benches' 64-bit records
   was 0.9 to 2.2 ns above the transistors'. A step during a ramp moves Td
   by 1.3 to 2.2 % on transistors but by at most 0.2 % through the static
   terms. A stepped ramp run showed a jump of charge at the step and an
   excess current that decays with the mirror's gate filter. The model now
   takes both from a stepped ramp run, and its tdstep moves came within
   0.1 % of the transistors'.

6.6 Step fit through the reset switch
   The first step fit took the decay of the excess current from a step
   300 ns before the ramp's release, while the reset switch held the ramp.
   With the planted weak reset switch the held ramp moved with the current,
   no decay time fitted, and the model bench stopped instead of giving its
   figure. The fit now reads the 5 MHz ramp three times after one step
   4 ns past the release, and the planted switch moves model_td to 6.88 %
   at tt.

7. Layout of the bias and the comparator
========================================

7.1 PMOS tail current high at fast
   The bias block alone (``signoff run signoff/fskd_bias.toml``) gave a
   PMOS unit tail of 4.52 uA at fast against at most 4.4 uA, the same on
   the schematic. XMN had its drain on vbp, 0.81 V at fast, while XMD's
   drain sits at vbn, 0.32 V, so XMN copied ibias 14 % high. A cascode
   XMNC now holds XMN's drain at vbn, biased from a stacked copy of XMD
   and XMNC fed by one more PMOS unit, and XMP is 5 % narrower than a tail
   unit because the tails run at a smaller drop than the diode. The tail
   is now 4.10, 3.77 and 4.20 uA at tt, slow and fast, extracted.

7.2 Metal1 spacing at the resistor head
   A Metal1 wire ended with its half-width extension next to the head of
   XRF and broke M1.b. The wire is drawn as a rectangle that stops at the
   contact.

7.3 Via1 over the generator's own vias
   A via stack from Metal1 placed on a device's source strip put a second
   Via1 array over the one the generator draws, which broke V1.a and V1.b.
   Stacks on device strips start at Metal2.

7.4 Kit transistor too narrow for its own Metal2
   The kit's NMOS at 0.5 um by 0.13 um with only a top gate contact puts
   its Metal2 source and drain strips about 0.12 um from the gate
   contact's Metal2, which breaks M2.b inside the generated cell. XMRN is
   drawn without source and drain vias, and its drain reaches its line on
   Metal1 through a via placed away from the gate.

7.5 Notches beside the drain jogs
   The generator stops its source and drain strips short of the diffusion
   edge, by 0.135 um on short devices 1 um or wider and 0.03 um elsewhere.
   The first drain jogs of the comparator left up to 0.11 um of strip
   beside each drain line and gave 25 M2.b notches. Each jog now starts at
   the strip's end.

7.6 Wire loads refused by LVS
   LVS refuses a schematic that holds ``cparasitic`` loads, as it did for
   the delay element (note 5.2), so the comparator's estimated wire loads
   had to leave its cell file before its first LVS run.

7.7 Comparator slower once extracted
   The extracted comparator trips 0.8 to 1.0 ns later than its schematic
   on the 10 MHz ramp (``comp`` bench: 8.71, 9.77 and 8.59 ns at tt, slow
   and fast, against 7.82, 8.75 and 7.80 ns). tail, o1 and o2 carry 10.7,
   5.9 and 6.0 fF of wiring against the 3, 2 and 2 fF that were estimated,
   and o1 includes a 25 um Metal3 track out to XM5. With the whole timer
   extracted, Td10 at slow rose to 141.0 ns at nominal, which left about
   1.7 ns to 145 ns over the 30 samples.

7.8 Mirror halves starve the mirror's drop
   The kit's PMOS model gives a finger a threshold that rises with its
   width, through the NPCKW term of its model card: at fast a 20 um
   finger has |Vth| = 0.271 V and a 40 um finger 0.360 V (0.410 and 0.500
   V at ss/bcs), while with NPCKW at zero it is flat near 0.515 V. The
   mirror's drop is the mirror's Vsg plus the XRC drop less the cascode's
   Vsg, so the drawn halves lowered it from 0.200 V to 0.129 V at fast,
   below their Vdsat of 0.158 V. The ramp leg's output conductance rose
   from 0.62 to 4.6 uS, and a supply step moved Td10 by 1.89 % at fast
   against 0.77 %. as, ad, ps, pd and ng agree per unit width between
   halves and whole devices within 0.8 %, and each leg's halves share
   gate, bulk, source and drain in the split schematic and in the
   extraction. ``tclsh tools/step_cause.tcl -from 25d3a6c -extracted
   FILE``, outside CI, ran the table below on the schematics of 25d3a6c
   and on FILE, a copy of that commit's extraction of the delay element,
   at nominal with the step figure of the ``tdstep`` bench.

   .. list-table:: Td move for a 100 mV step, 10 MHz / 5 MHz range
      :header-rows: 1
      :widths: 40 20 20

      * - Variant
        - fast
        - ss/bcs
      * - schematic, whole 40 um devices
        - 0.77 / 0.70 %
        - 1.49 / 1.13 %
      * - schematic, three mirrors in halves
        - 1.98 / 1.32 %
        - 2.03 / 1.42 %
      * - schematic, mirrors and cascodes in halves
        - 1.89 / 1.27 %
        - 2.00 / 1.40 %
      * - schematic, 40 um as two fingers (ng=2)
        - 1.97 / 1.32 %
        - 2.02 / 1.42 %
      * - schematic, bias leg alone in halves
        - 1.59 / 1.18 %
        - 2.85 / 2.03 %
      * - schematic, ramp leg alone in halves
        - 3.88 / 2.81 %
        - 4.79 / 3.47 %
      * - extracted
        - 2.11 / 1.48 %
        - 2.20 / 1.62 %
      * - extracted, halves modelled as half of a 40 um finger
        - 0.96 / 0.89 %
        - 1.69 / 1.34 %

   Splitting one leg alone changes the mirror ratio, because its halves get
   a lower threshold than the whole devices of the other legs (the ramp leg
   carried 10.5 uA instead of 4 uA, and the diode leg alone in halves gave
   no valid Td). So the bisection one leg at a time cannot isolate a step
   term with this kit. The extraction with the halves' threshold set back
   to that of a 40 um finger confirms the cause.

   Three attempts aimed at the mirror's drop were made on the 1 % goal.
   A longer XRC of 116 um (58 kOhm) gave 1.15 / 1.00 % at fast and
   1.80 / 1.42 % at ss/bcs, drawn and extracted. XRC of 130 um gave
   0.82 / 0.73 % at fast on the schematic but left the ``iref`` pin at
   0.302 V at slow, on its 0.3 V floor. Halves of 40 um (twice the mirror
   area and gate capacitance) gave 0.99 / 0.80 % at fast and
   1.65 / 1.23 % at ss/bcs, drawn and extracted. At ss/bcs the share of
   the move that is present with no step inside the pulse is 1.12 % for
   whole devices and halves alike, so it does not come from the mirror,
   and no mirror change can bring that corner to 1 %. Its source was not
   found.

7.9 Longer XRC outside the model's step fit
   The 116 um XRC was taken first, as the smallest change, and the whole
   circuit's tdstep gave 0.88 / 0.68 %, 1.48 / 1.26 % and 1.09 / 0.84 %
   at tt, slow and fast. The model bench then stopped at slow: with the
   mirror out of its triode region, the ramp's change after a step grew
   faster between the second and third reads than between the first two
   (ratio 1.103), so it is no longer a charge jump and a decaying excess
   current, and the fit refuses it above 1.1. XRC of 100 um still gave
   1.080. The model would need a second, slowly settling current term
   taken from more reads. XRC is back at 80 um, the schematic keeps the
   mirror halves, and the step figures are those of the drawn halves
   (failure note 2.12). The 40 um halves were not tried against the fit.

7.10 Arrays held by the 5 MHz ramp's floor
   With the range delay in the comparator and all three blocks extracted,
   Td10 at slow rose to 141.0 ns at nominal with 12.11 um units. Units of
   11.96 um gave Td10 of 111.66 to 115.81 ns at fast and 135.07 to
   140.26 ns at slow over 30 samples, and 11.91 um would have centred
   Td10. At 11.91 um the delay element's own row for the 5 MHz ramp
   missed at fast (198.7 ns against at least 202 ns), since C2 equals C1
   and that ramp shrinks with Td10. The units are 12.03 um, the smallest
   that holds that row at fast (202.65 ns), and Td10 ends 3.7 ns inside
   145 ns at slow against the aim of 5 ns. Moving margin from Td10's fast
   end to its slow end leaves the fast end at 8.1 ns, narrower than its
   8.8 ns before, because the extracted comparator widened the spread of
   Td10 over the corners and samples by about as much as the slow end
   gained. Both stay in the pending list.

7.11 Time step too small in ber2m5 samples
   A largest time step of 0.2 ns instead of 0.1 ns on the whole-circuit
   benches cut their run time by 35 to 45 % and left bit errors, least
   margins (within 0.09 ns) and power unchanged on nominal runs of ber2m5,
   ber5m, demod and power at fast and of ber2m5 at slow. In ``make
   mismatch`` 4 of 10 ber2m5 samples at slow and 2 of 10 at fast then
   stopped with a time step too small near 7 us (node vrange), while all
   20 ber5m samples ran. The second slow sample ran through at 0.1 ns.
   ber2m5 is back at 0.1 ns, and ber5m, demod and power keep 0.2 ns.

7.12 Noise sums tied to Magic's instance names
   The noise benches add each poly resistor's own noise sources by the
   instance names that Magic gives in the extraction. Drawing the bias and
   redrawing the delay element renamed them (XRC from x8 to x11, XRF from
   x0 to x29, the bias's XRF from xrf to x0), and ``make noise`` stopped
   with an unknown vector at slow and fast. The benches now use the new
   names, and a renamed resistor still stops the run rather than dropping
   its noise. Widening the array units to 12.06 um renamed XRC and XRF of
   fskd_delay again (to x39 and x12), ``make noise`` stopped the same way,
   and the benches took the new names.

7.13 Cascode leg of the bias waited for leakage
   The cascode XMNC of note 7.1 takes its gate from a stacked copy fed by
   XMP2, a unit on vbp, and vbp needs current through XMNC, so the block
   can rest with no current. A transient of the bias block alone from all
   nodes at zero started only from leakage, and the PMOS tail reached 90 %
   of its current 1.1 to 1.7 us after the supply. XSU, a cascode in
   parallel with XMNC with its gate on vbn, conducts while XMN's drain is
   low and is off once XMNC holds it at vbn. The tail now reaches 90 %
   236 to 276 ns after the supply starts to rise, and the unit tail
   currents are unchanged.

7.14 Comparator tail short of its drop at slow
   With the arrays held at 12.03 um (note 7.10), Td10 ended 3.7 ns inside
   145 ns at slow. The extracted comparator took 9.77 ns at slow against
   8.59 ns at fast on the 10 MHz slope. Its static trip lies within 2 mV
   of vref at every corner, so the delay is o1 slewing about 0.35 V up to
   XM5's trip on a differential current that grows with the ramp, which
   goes as the square root of o1's capacitance over the pair's gm. At slow
   the tail node sat 0.14 V below vdd, so the tail units left saturation,
   and a fourth to sixth tail unit alone took 2.5 ns off at fast and only
   1.4 ns at slow (schematic). A pair of 10u/0.5u, the same gate area as
   5u/1u, needs about 70 mV less Vgs, and with six tail units (24 uA) the
   extracted trip is 5.95, 6.59 and 5.64 ns at tt, slow and fast. Units of
   12.06 um then centre Td10: 111.78 to 114.63 ns at fast and 134.75 to
   138.64 ns at slow, Td5 219.49 to 224.95 ns and 270.82 to 278.90 ns
   (``signoff sim signoff/fskd.toml td --samples 30`` at 4b2bdff), so every
   end of both rows lies at least 6.3 ns inside.

   Td10's fast end (6.8 ns) and Td5's slow end (11.1 ns) stay narrower
   than at 726343e (8.8 and 23.2 ns). The range delay is 13.5, 17.4 and
   11.1 ns at tt, slow and fast (the extracted ``comp`` bench with
   range_5m held low, against its own trip5, outside CI). With C2 equal to
   C1, Td10 at fast has to rise by at least 2.0 ns to end 8.8 ns inside,
   which lifts Td5 by 4.0 ns; Td5 at slow then ends 23.2 ns inside only
   with a range delay of at most 1.3 ns at slow, and with none at all Td5
   at fast comes to 212.5 ns, its end at 726343e. So keeping all four ends
   as wide as at 726343e leaves the thinnest end where it was, 2.5 ns, and
   cannot meet the aim of 5 ns at every end at the same time. Both
   together would need no range delay and Td10's spread over corners and
   samples (26.9 ns, of which the MIM's 10 % takes about 22 ns) cut by
   about 2 ns. The aim was taken.

7.15 Short pair gates against the Metal2 rules
   Redrawn with the 10u/0.5u pair, fskd_comp failed DRC on four gate
   contacts of the pair row: the generator's Metal2 pad on a 0.5 um gate
   is below the 0.144 um2 area of M2.d on the dummies and on XM2, which
   have no strap of their own there. A 0.48 um Metal2 square on each left
   notches under 0.21 um (M2.b) beside the generator's pad. A 0.3 um
   Metal2 stub running 0.3 um up from each such contact, as wide as the
   strap of XM1's gates, clears both.

7.16 Less comparator offset against the array floor
   Third attempt at the Td ends of note 7.14, aimed at Td10's spread over
   samples. The extracted comparator at 833143b trips 4.44 to 7.31 ns
   after the 10 MHz crossing over 30 samples at fast (sigma 0.62 ns,
   ``signoff sim signoff/fskd_comp.toml comp --corner fast --samples
   30``, outside CI), which is about all of Td10's 2.85 ns spread over
   samples at fast, so the comparator's offset sets it. On the schematic
   (same bench with ``--schematic``, 30 samples at fast) the trip's sigma
   is 0.71 ns; a load mirror of 8u/3.2u gives 0.56 ns, a pair of 20u/1u
   0.58 ns, and both 0.36 ns (0.38 ns at slow). Each costs delay that
   does not scale with the MIM: the load alone adds about 2.9 ns to the
   trip, and both add 4.6 ns at fast, 4.5 ns at slow, while the wider
   pair's gate adds about 47 fF to the ramp. With both, the schematic td
   bench (30 samples) moves Td10 from 107.47..110.93 to 116.82..119.22 ns
   at fast and from 130.66..134.68 to 138.54..141.40 ns at slow. The
   arrays cannot shrink to take this back: the delay element's own
   ramp_5m row holds at 203.6 ns at fast against its 202 ns floor (note
   7.10), so they can lose only about 0.8 %. With the load alone the
   extracted Td10 would come to about 114.0 ns at fast and 140.1 ns at
   slow; Td5 at slow then ends 23.2 ns inside only with a range delay of
   at most 5.2 ns at slow, while Td5 at fast needs at least 4.9 ns at
   fast, a ratio of 1.06 against 1.57 for the present delay and about
   1.2 for the MIM alone. These are estimates from the schematic
   changes added to the extracted figures at 4b2bdff, not extracted
   runs; the changes were not drawn. Three attempts (notes 7.10, 7.14 and
   this one) leave Td10's fast end and Td5's slow end narrower than at
   726343e, and the circuit stays as in note 7.14.

8. Front end and carrier detect
===============================

8.1 Limiter stage nodes loaded by long tracks
   The first drawn limiter ran every stage net on Metal3 tracks across
   the whole row and dropped it through long Metal4 columns, so each stage
   node carried 12 to 19 fF of wiring against the 3 fF planned. The
   extracted delay was 10.6, 11.8 and 9.6 ns at tt, slow and fast (7.4,
   8.2 and 6.8 ns on the schematic), the block's own delay row missed at
   slow, and limiter_ripple_shift missed at tt (0.594 ns) and slow
   (0.591 ns), because a slower edge is moved further by the ripple.
   Removing each stage's wiring from a copy of the extraction showed
   1.3 to 1.7 ns a stage. The redraw puts each stage device in the column
   of its PMOS load, runs o1p and o1n over the pair's drain strips and
   mirrors every complementary net about the axis. o1 now carries 8.0 fF,
   o2 4.7 fF, o3 4.5 fF, and the delay is 7.85, 8.66 and 7.25 ns.
   limiter_ripple_shift is 0.391, 0.492 and 0.243 ns, so slow keeps only
   8 ps. In a copy of the extraction at slow, o1's wiring is the largest
   lever (0.31 ns without it) and vcm's next (0.42 ns without it).

8.2 EXTBlock spacing on a folded resistor
   layout/resistor_layers.py draws EXTBlock around each resistor body on
   its own, and on the limiter's bias resistors, folded into eight rhigh
   segments, the blocks of neighbouring segments at the generator's
   spacing broke the EXTBlock spacing rule. The segments are drawn 0.8 um
   apart, so that their blocks merge.

8.3 Recovery of the carrier-detect clear at slow
   With the release of ``cd`` timed 0.3 ns (the set path at fast) ahead
   of the ``clk`` edge at every corner, the flow gave a recovery slack of
   -0.153 ns at the slow Liberty: 0.63 ns from the ``cd`` port to the
   flip-flops' reset pins, 0.39 ns of clock latency and 0.21 ns of
   recovery time. The set path from ``ckin`` to ``clk`` takes 0.86 ns at
   slow and 0.35 ns at fast with the gate of ``cd``, so the constraint is
   taken per corner, 0.75 ns at the slow Liberty and 0.3 ns elsewhere. The slack is then 0.297 and 0.127 ns.

8.4 Edge count of the word-logic testbench
   Once the model gated the set pulse with ``cd``, the testbench's count
   of ``clk`` edges a burst no longer held, because ``cd`` rises inside
   the first bit and may let the first edge through mid-bit. The count
   now starts at bit 2 and takes one edge less when the first edge came
   mid-bit, since the monoflop realigns on the first 1-bit then. The fade
   scenario fails with eight checks when the clear is taken out.

8.5 Carrier detect tripped by the limiter's common mode
   The first carrier detect compared the summed current of two PMOS
   rectifiers on o2p and o2n with a reference pair on the limiter's vcm.
   Over 30 samples at slow the stage-2 common mode sits 15 mV rms away
   from vcm, and one of 10 quiet samples held ``cd`` high with three
   ``clk`` pulses. A reference on the mean of o2p and o2n tripped instead
   on a static offset of 6 mV at slow. The rectifier gates now take o2p
   and o2n through equal 400 fF caps and rest on a bias level, with the
   reference pair on the gates' common mode, so neither the offset (up to
   25 mV) nor the common mode reaches the comparison. The limiter keeps
   vcm as a port, which fskd_top leaves unconnected.

8.6 Quiet bench that never moved ckin
   At 170 and 510 uV rms of input noise ``ckin`` never toggled, so the
   quiet rows could not show whether the gate holds ``clk`` still. A third
   stretch of 2 mV rms toggles ``ckin`` 0 to 55 times a sample, and with
   the gate taken out of a copy of the monoflop the same bench at tt gives
   11 ``clk`` pulses and 5 ``data`` changes.

8.7 Model's carrier detect on a held input
   The model refreshed the carrier's last time above threshold only when
   ``rf_in`` changed, so the square carrier of the Td benches, which holds
   each level for 200 ns, let ``cd`` fall after 87 ns at fast, and the
   model's td bench saw one ``clk`` pulse of five. The model now reads the
   level on every poll as well.

8.8 Missed clocks at 200 mV of ripple, 2.5 Mbps pattern, fast
   In ``make sweep-ripple`` at 3acb6e6 the ber2m5 pattern at fast with a
   100 mV carrier gave 8 bit errors at 200 mV of ripple (1.32 down to
   1.12 V) and 10 at 240 mV, while the ber5m pattern and both patterns at
   slow held every bit up to 240 mV. The run's record has three counted
   bit windows with no ``clk`` pulse at 200 mV, and the clocked bits keep
   a least margin of 19.44 ns, so the errors are missed monoflop firings,
   not late samples. Their cause (the carrier detect's gate, the limiter
   or the timer's recovery at the low supply) was not examined, and
   nothing was changed; the ripple is twice that of the specification.

9. Run time of the sign-off
===========================

9.1 Time step too small at the carrier's phase corners
   With a 0.2 ns largest step, ber2m5 on the extracted front end stopped
   at tt with "timestep too small" after 4.1 us, the time step at
   2.5e-22 s and the trouble on vrange's branch; with range_5m driven
   through 1 kOhm it stopped again at 6.5 us, now on vload's branch. Both
   times are corners of the phase source, which was a PWL voltage source
   with a corner every 400 ns (100 + 400 k ns), and so is the stop near
   7 us of note 7.11: ngspice sets a breakpoint at every corner and
   restarts its integration there, and at these corners no step down to
   its smallest converged. The phase is now a behavioural source's pwl() of
   time, which sets no breakpoints (tools/fskd_stim.tcl). At 0.2 ns the
   ber2m5 bench then ran through at tt, slow and fast with no bit error
   and margins of 46.96, 23.50 and 20.96 ns against 46.98, 23.50 and
   20.96 ns at 0.1 ns with the PWL source, in about 610 s a corner against
   1100 to 1140 s (``signoff sim signoff/fskd.toml ber2m5 --corner C
   -j 1`` on the tree of this change, five blocks extracted). Over
   the first 6.9 us at tt the ckin edges of the two runs agree within
   0.09 ns and the clk edges within 0.12 ns. ber2m5 and sweep2m5 now take
   0.2 ns steps at most, as ber5m, demod and power do. The supply's pulse
   sources still set breakpoints, and note 9.3 gives two sweep runs that
   stopped at one of them.

9.2 Sign-off at 55 minutes
   The clean-clone CI run at b258a36 took 3308 s. A run of ``signoff run
   signoff/fskd.toml`` alone at c6f6f86 took 3180 s: 2172 s of rows and
   1007 s of planted faults, with 314 CPU minutes. Each fault runs with
   two workers, and weak_reset_switch reruns the model bench at three
   corners, two and then one, each 500 s, of which char_regen took 160
   to 180 s and char_cd 240 to 260 s, one deck after another. Among the
   rows, the 90 td runs took 33 s each, the 90 duty runs 22 s, the 30
   cd_quiet runs 140 to 160 s, ber2m5 1100 to 1140 s a corner and
   ber5m 370 to 390 s; ber2m5 started only after the td samples, since
   the rows run in the order of the locked file.
   Cuts, each leaving the figures as they were: ber2m5 at 0.2 ns (note
   9.1); cd_quiet at a 1 ns largest step, the length for which its noise
   source holds each value, which took one sample at tt from 158 s to
   86 s with the same clk, data and ckin counts and a cd level of 0.027 %
   of vdd either way; char_cd's threshold run stops once cd is three quarters
   up instead of running on to 25 us; tools/model.tcl runs its decks two
   at a time, longest first, with the transistor td run beside them,
   which took the model bench at tt from 516 s to 205 s with every figure
   printed as before; and make test runs the five block sign-offs, the
   rule measure and the own tests beside the whole circuit's sign-off.
   The clean-clone CI run at 3acb6e6 then took 2130 s: 1701 s of rows,
   416 s of faults, and the block sign-offs ended within its first 75 s.
   Every figure equals that of the run of c6f6f86 above within 0.05 ns on the
   sampling margins; over all 30 cd_quiet samples the clk and data counts
   stayed 0 and the highest cd level went from 0.0722 to 0.0727 % of vdd.
   The rows stay CPU-bound at about 7.5 busy cores, led by the 90 td runs,
   the 90 duty runs and the 30 cd_quiet runs, so the 30-minute aim is
   still missed by 5.5 minutes. What is left would judge less (fewer
   samples, a shorter noise stretch) or loosen the solver of the td and
   duty rows, whose 0.1 ns step keeps a td sample at a crossing running
   (note 4.5) and the duty row 0.04 % inside its bound at fast; a
   relative tolerance of 1e-3 instead of 1e-4 cut a ber2m5 run by only
   17 % (938 s against 1116 to 1140 s at slow, 0.1 ns, margin 23.49
   against 23.50 ns), and was not taken.

9.3 Time step too small at a corner of the supply pulse
   In ``make sweep-carrier`` at 3acb6e6, two of the nine sweep2m5 runs at
   fast, with carriers of 50 and 800 mV peak, stopped with "timestep too
   small" at 7.5025 us, the time step at 2.5e-22 s and the trouble on
   vrange's branch. That time is a corner of the supply's pulse source,
   the start of a falling edge (185.5 + 271 k ns), so the behavioural
   phase of note 9.1 removed only one source of breakpoints. The other
   25 runs and the three ber2m5 runs of CI ran through at 0.2 ns.
   sweep2m5 now takes its largest step from the parameter tmax, 0.2 ns
   unless given, and the two runs were made again with ``--at
   tmax=0.1n`` (datasheet section 12). ber2m5 keeps 0.2 ns: a stop there
   fails CI and cannot pass unseen.

