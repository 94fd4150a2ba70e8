.. ------------------------------------------------------------------
.. datasheet.rst  fskd FSK demodulator datasheet
.. ------------------------------------------------------------------

=====================================
fskd wideband FSK demodulator, SG13G2
=====================================

1. Description
==============

fskd recovers a constant clock and the data from the FSK carrier of a
cochlear-implant stimulator's inductive link. It is built on IHP SG13G2 with
sg13_lv devices and works from 1.08 to 1.32 V and 0 to 85 C without trim. A
logic 1 is one cycle of f1 and a logic 0 is two cycles of f0 = 2 f1. The
``range_5m`` pin selects f0 = 10 MHz (5 Mbps) or f0 = 5 MHz (2.5 Mbps).

The carrier is AC-coupled into a limiter of three NMOS differential pairs
whose PMOS loads are biased from a replica half-cell referred to vdd, and a
Schmitt trigger with about 0.35 V of hysteresis squares it into ``ckin``. The
first rising ``ckin`` edge of a bit sets a static latch, which drives ``clk``
high and releases the ramp. A cascoded PMOS mirror of the 4 uA reference
charges C1, or C1 plus an equal C2 on the 5 MHz range, and a PMOS-input
comparator resets the latch when the ramp crosses the 0.4 V reference. On
the 5 MHz range the comparator holds its output for about 15 ns more, from a
MIM cap charged by one bias unit, so that its delay tracks Td over the
corners and both ranges share one pair of equal arrays. The latch then holds the ramp at vss until the next bit. A falling-edge
flip-flop samples ``ckin`` at the end of Td and drives ``data`` with its
inverse. The ramp and bias legs of the mirror take their gate through a
filter of about 1 us, so that the charge drawn by the ``iref`` pin on a
supply step reaches one ramp only in part.

A carrier detect (fskd_cd) takes the limiter's second-stage outputs through
equal coupling caps into a pair of PMOS rectifiers, compares their summed
current with a reference pair on the gates' common mode and drives ``cd``
through a Schmitt trigger. While ``cd`` is low no set pulse reaches the
monoflop's latch, so ``clk`` and ``data`` hold still without a carrier.

The limiter (fskd_limiter), the Schmitt trigger (fskd_schmitt), the delay
element (fskd_delay), the comparator (fskd_comp) and the bias (fskd_bias)
are drawn and simulated from their extraction. The carrier detect, the
monoflop and the flip-flop are simulated from their schematics with
estimated wire loads.

2. Pins
=======

The pins of ``fskd_top`` are listed in subcircuit order.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V, shared with the stimulator's logic
   * - vss
     - ground
     -
   * - rf_in
     - input
     - FSK carrier, 100 mV peak from a 1 kOhm source, AC-coupled inside,
       each bit starting on a rising zero crossing
   * - iref
     - reference
     - 4 uA sunk by the bandgap. The pin sits about 0.16 V (4 uA on
       XRC's 40 kOhm) below the mirror gate, so it rises with vdd. At
       most 200 fF to vss on the pin and its route.
   * - vref
     - input
     - 0.4 V from the bandgap through up to 10 kOhm, decoupled inside
   * - range_5m
     - input
     - low for the 10 MHz range, high for the 5 MHz range
   * - clk
     - output
     - recovered clock, high for Td from the first rising edge of a bit
   * - data
     - output
     - changes on the falling edge of clk, read on its next rising edge
   * - cd
     - output
     - carrier detect, high while a carrier is present (section 3.4)

3. Operation
============

3.1 Timing
----------

Td is the width of ``clk``. It equals C VREF / IREF plus the fixed delay of
the comparator and the latch (t_fix), and t_fix holds the comparator's
range delay on the 5 MHz range. C is C1 plus the ramp node's
parasitic capacitance, and on the 10 MHz range also C2 in series with the
capacitance of its floating plate. The monoflop ignores the second f0 edge
of a 0-bit, because it is still busy. Bit sync holds while
1/f0 < Td < 3/(2 f0) with margin for sampling, which gives the windows of
section 4. C1 and C2 are five 220 fF MIM units each.

.. list-table:: Timing at tt (block runs of the model bench, ``make model-params`` at 4b2bdff, delay element, comparator and bias extracted)
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity
     - 10 MHz range
     - 5 MHz range
   * - Ramp time to vref
     - 118.9 ns
     - 228.4 ns
   * - Ramp-node capacitance (ramp time IREF / VREF)
     - 1.180 pF
     - 2.279 pF
   * - Comparator delay
     - 5.5 ns
     - 19.1 ns
   * - Ramp cleared after trip
     - 7.0 ns
     - 7.2 ns

The waveforms below come from ``make demo`` at 343834b (demod bench at tt, delay
element extracted). The carrier starts misaligned in idle 0-bits, and the
preamble aligns ``clk`` to the bits.

.. image:: demod_tt.png
   :width: 600

3.2 Data framing
----------------

Each bit starts on a rising zero crossing of ``rf_in``. A carrier of the
other polarity is not decoded, because ``clk`` then rises inside the bits.

Every pattern starts with at least five 1-bits. A monoflop that fires on a
mid-bit edge stays misaligned through a run of 0-bits, is still busy when
the first 1-bit arrives, and is realigned by the second, so four 1-bits
are seen from either alignment. Every pattern ends with two more 1-bits,
because ``data`` is read on the next rising edge of ``clk`` and the last
bit would otherwise not be read. The carrier stays on until that read.
With no carrier the limiter is a high-gain comparator at zero input, so
``ckin`` is undefined then, and ``cd`` keeps ``clk`` and ``data`` still
(section 3.4).

3.3 Power-up
------------

The input high-pass has a time constant of 2.2 us at tt (1.3 us at fast,
3.2 us at slow). Both limiter inputs sit on equal networks, so their
settling is common-mode. The gate filter of the mirror settles more slowly
in effect, because the filtered gate starts near vdd and Td stays long until
it is within about 1 mV of its final value. The power-up bench ramps vdd
from 0 in 100 ns with the carrier already on and a 64-bit PRBS-7 pattern at
5 Mbps.

.. list-table:: First good bit after the supply rises (``signoff sim signoff/fskd.toml powerup --corner C`` at 4b2bdff, three blocks extracted)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - First bit after which every bit is right
     - 20
     - 31
     - 10
   * - Its start after vdd starts to rise
     - 4.0 us
     - 6.2 us
     - 2.0 us
   * - Least sampling margin from that bit on
     - 10.5 ns
     - 5.0 ns
     - 6.5 ns

A link must therefore wait about 7 us after the supply rises before its
first frame. The margin is small just after the first good bit, because Td
is still settling then.

3.4 Carrier detect
------------------

``cd`` follows the carrier's amplitude, not its edges, because input noise
makes edges. A carrier pulls one of the limiter's second-stage outputs
below its rest on each half cycle, so the rectifiers' summed current rises
with the amplitude, while the limiter's offset and the common mode of its
outputs stay behind the coupling caps. ``cd`` rises within tens of
nanoseconds of a carrier's start, inside the first half cycle at 10 MHz,
and falls within a microsecond of its loss. It draws about 4 uA.

The monoflop latches ``cd`` while ``ckin`` is low and holds it while
``ckin`` is high, and the held value is a fourth input of the set gate, so
``cd`` can neither start nor cut a set pulse. The word logic (fskd_sync)
takes ``cd`` as an asynchronous clear beside ``rst_n``, because no clock
runs while it is low: a carrier that fades inside a word drops ``locked``
at once, no ``word_valid`` follows, and the next frame is searched afresh.
The release of the clear comes at least one set-path delay before the
first ``clk`` edge, and the flow times it as recovery (section 10.4).

The threshold and delays below are the model's block runs (model/char_cd.sp
in the model bench of the clean-clone CI run at 3acb6e6, limiter and
Schmitt trigger extracted, carrier detect from its schematic). The threshold is the
peak of a slowly growing 10 MHz carrier at which ``cd`` rises. It lies
above the limiter's input noise (about 170 uV rms at fast, section 11) plus
its offset (about 5.5 mV at 3 sigma).

.. list-table:: Carrier detect (model block runs, CI run at 3acb6e6)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - slow
     - fast
   * - Threshold, carrier peak
     - 14.6 mV
     - 11.6 mV
     - 22.6 mV
   * - Rise after a 100 mV carrier starts
     - 32.9 ns
     - 31.3 ns
     - 39.7 ns
   * - Fall after the carrier ends
     - 238 ns
     - 754 ns
     - 87 ns

The rows of the carrier detect (section 4) judge the whole circuit: the
rise, the worse of a start on a rising and on a falling half-wave, within
150 ns, the fall within 2 us, ``cd`` up at least 5 ns ahead of the first
rising ``ckin`` edge of a carrier that starts on a falling half-wave, and
no ``clk`` pulse and no ``data`` change over 6 us of seeded input noise
(170 uV, 510 uV and 2 mV rms, 2 us each) in 10 mismatch samples.

4. Characteristics
==================

The table gives every row of the specification at each corner. The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and MIM at wcs) and
fast (ff, 1.32 V, 85 C, resistors and MIM at bcs). The figures come from
``make test`` (``signoff run signoff/fskd.toml``) in the clean-clone CI run
at 3acb6e6. Td comes from 30 fixed-seed mismatch samples at each corner, and
its range over the samples is given. The last column gives what was
simulated: "extracted" means the limiter, the Schmitt trigger, the delay
element, the comparator and the bias from their extractions with the
carrier detect, the monoflop and the flip-flop from their schematics and
estimated wire loads, and "model" means the real-number model of section
10. The long model records are those of 4e0913f and were not run again
with the carrier detect.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 26 14 15 15 15 15

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Kind
   * - Td, 10 MHz range
     - 105 to 145 ns
     - 122.9 to 126.3 ns
     - 134.7 to 138.7 ns
     - 111.8 to 114.6 ns
     - extracted
   * - Td, 5 MHz range
     - 210 to 290 ns
     - 244.2 to 251.1 ns
     - 270.8 to 278.9 ns
     - 219.5 to 224.9 ns
     - extracted
   * - Td move for a 100 mV step, 10 MHz
     - 3 % (1 % goal)
     - 1.16 %
     - 1.24 %
     - 2.08 %
     - extracted
   * - Td move for a 100 mV step, 5 MHz
     - 3 % (1 % goal)
     - 0.83 %
     - 1.12 %
     - 1.31 %
     - extracted
   * - Bit errors, demod (20 bits, clean supply)
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Bit errors, 64-bit PRBS-7 at 5 Mbps with ripple
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Bit errors, 64-bit PRBS-7 at 2.5 Mbps with ripple
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Bit errors, 10220-bit PRBS-9 at 5 Mbps with ripple and noise
     - 0
     - 0
     - 0
     - 0
     - model
   * - Bit errors, 10220-bit PRBS-9 at 2.5 Mbps with ripple and noise
     - 0
     - 0
     - 0
     - 0
     - model
   * - Power, 10 MHz range at 5 Mbps
     - 150 uW at tt
     - 110.9 uW
     -
     -
     - extracted
   * - Model Td against transistors
     - 4 %
     - 0.059 %
     - 0.070 %
     - 0.059 %
     - model and extracted
   * - cd rise after a 100 mV carrier starts
     - 150 ns
     - 33.4 ns
     - 31.5 ns
     - 41.1 ns
     - extracted
   * - cd fall after the carrier ends
     - 2 us
     - 183 ns
     - 549 ns
     - 85 ns
     - extracted
   * - cd ahead of the first ckin edge
     - at least 5 ns
     - 26.7 ns
     - 30.8 ns
     - 18.1 ns
     - extracted
   * - clk pulses and data changes on input noise alone, 10 samples
     - 0
     - 0
     - 0
     - 0
     - extracted

The long model records come from ``make model-ber`` (section 10.2). The
table below gives the margin of each row at its worst end.

.. list-table:: Margins at the ends of each row (same runs)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - Low end
     - Low end at 726343e
     - High end
     - High end at 726343e
   * - Td, 10 MHz range
     - 6.8 ns above 105 ns (fast)
     - 8.8 ns
     - 6.3 ns below 145 ns (slow)
     - 3.1 ns
   * - Td, 5 MHz range
     - 9.5 ns above 210 ns (fast)
     - 2.5 ns
     - 11.1 ns below 290 ns (slow)
     - 23.2 ns
   * - Td move for a step
     -
     -
     - 0.92 % below 3 % (10 MHz, fast)
     - 0.89 % below 3 % (10 MHz, fast)
   * - Power
     -
     -
     - 39.1 uW below 150 uW
     - 65.8 uW below 150 uW
   * - Model Td against transistors
     -
     -
     - 3.93 % below 4 % (slow)
     - 3.93 % below 4 % (slow)

The range delay in the comparator lifts Td5 by 11 to 17 ns, and the
comparator's six tail units with its 10u/0.5u pair trip about 3 ns sooner
than the three units with a 5u/1u pair did, which centres Td10 between
its ends. Every end of both rows now lies at least 6.3 ns inside, against
2.5 ns at 726343e. Td10's fast end and Td5's slow end are narrower than
at 726343e: with C2 equal to C1, keeping all four ends as wide as then
would have left the thinnest end at 2.5 ns (failure notes 7.10, 7.14 and 7.16,
pending list). The comparator's tail costs 15 uW of the power row, and the
carrier detect with its gate and the drawn front end about 7 uW more.

The 1 % goal for the supply step is missed at every corner on the 10 MHz
range and at slow and fast on the 5 MHz range. Its cause is the kit's
threshold of the narrower mirror halves, and the attempts at a fix are in
failure notes 2.12, 7.8 and 7.9. The plot gives Td of every sample at each
corner with the limits (``make plots`` on the CI run at 4e0913f, not made
again; the ranges of the run at 3acb6e6 differ from it by 0.1 ns at most).

.. image:: td_corners.png
   :width: 600

The supply step is the corner's signed vstep (+100 mV at tt and slow, -100 mV
at fast) with a 1 ns edge. Each range takes four steps, two of them 2 ns
into a ramp and two mid-ramp, in both directions, and the move is the
largest change of Td against the last pulse before the first step. That
last pulse is settled: with no step (``--at vstep=0``) the pulses of each
range at fast agree within 0.006 ns (113.350 to 113.343 ns on the 10 MHz
range, 222.629 to 222.615 ns on the 5 MHz range; ``signoff sim
signoff/fskd.toml tdstep --corner fast --at vstep=0`` at 4b2bdff, three
blocks extracted, outside CI). With the steps, pulses 6 and 10 lie 0.27 %
below it although the supply has been back at nominal for 340 and 400 ns:
that is the slow tail of the step through the mirror's gate filter, and
it belongs to the move. The
ripple is a 100 mV square wave of period 271 ns with 1 ns edges,
asynchronous to the carrier and inside the supply range. The ``iref`` sink
has 200 fF to vss in every bench.

The sampling margin is the least time, over the counted bits, from the
sampling edge of ``clk`` to the nearest ``ckin`` edge. Its own rows hold it
at 5 ns or more.

.. list-table:: Sampling margin (same run, extracted)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - tt
     - slow
     - fast
   * - demod, misaligned start, clean supply
     - 24.45 ns
     - 12.45 ns
     - 13.00 ns
   * - ber5m, 5 Mbps with ripple
     - 22.89 ns
     - 10.98 ns
     - 11.49 ns
   * - ber2m5, 2.5 Mbps with ripple
     - 46.96 ns
     - 23.50 ns
     - 20.96 ns

Against the CI run at 4e0913f, where the limiter and Schmitt trigger were
on their schematics and there was no carrier detect (23.1, 11.2 and
11.4 ns for ber5m, 46.7, 24.1 and 21.0 ns for ber2m5), the drawn front end
moved the least margins by 0.6 ns at most. Every margin stays well above
the 5 ns of its own row.

In demod the carrier enters on a negative half-wave 50 ns before a mid-bit
edge of six idle 0-bits, so the monoflop fires on mid-bit edges until the
preamble realigns it. The first preamble 1-bit got no clock at every corner.

The plot gives the nominal figures of the CI run at 4e0913f and the ten
mismatch samples of each corner from section 8 (``tclsh tools/plots.tcl``
at 4e0913f, limiter and Schmitt trigger on their schematics); it was not
made again with the front end drawn.

.. image:: sampling_margin.png
   :width: 600

5. Block figures
================

The table gives the own rows of the blocks from the same run, with the
limiter and Schmitt trigger extracted. The duty cycles come from 30
fixed-seed samples at each corner, and the range over the samples is given.

.. list-table:: Block figures (extracted, CI run at 3acb6e6)
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - ckin duty at 10 MHz
     - at least 48 %
     - 48.46 to 51.00 %
     - 48.75 to 51.16 %
     - 48.04 to 50.92 %
   * - ckin duty at 5 MHz
     - 42 to 53.5 %
     - 48.45 to 51.06 %
     - 48.64 to 51.05 %
     - 48.15 to 51.06 %
   * - ckin duty at 2.5 MHz
     - at most 52.5 %
     - 48.40 to 51.11 %
     - 48.51 to 51.10 %
     - 48.15 to 51.08 %
   * - Rise minus fall delay
     - -0.5 to 0.5 ns
     - -0.04 ns
     - -0.15 ns
     - 0.16 ns
   * - Largest ckin edge move under ripple
     - at most 0.5 ns
     - 0.38 ns
     - 0.49 ns
     - 0.24 ns
   * - Extra ckin edges under ripple
     - 0
     - 0
     - 0
     - 0
   * - Monoflop pulses from the ramp-high state
     - at least 3
     - 5
     - 5
     - 5
   * - Lowest clk peak with full load
     - at least 95 % of vdd
     - 100 %
     - 100 %
     - 100 %

The limiter's input-referred offset, taken from the spread of the 10 MHz
duty over the 30 samples of the drawn limiter (CI run at 3acb6e6, offset
= 100 mV sin(pi (0.5 - duty))), is 1.77, 1.72 and 1.96 mV at one sigma at
tt, slow and fast, or 5.2 to 5.9 mV at 3 sigma, against 3 mV in the edge
budget (failure note 3.7). The duty rows hold with it.

6. Layout of the drawn blocks
=============================

The limiter, the Schmitt trigger, the delay element, the comparator and
the bias are drawn by Magic scripts from the kit's device generators
(``make layout``), with the drawing procedures that all five share in
layout/draw.tcl. Each block has its own
configuration of kind analog, which holds it to the kit's DRC deck with no
error, an LVS match and one row on the block alone at tt, slow and fast on
its extraction. signoff/fskd.toml simulates all five from their
extractions. The figures of this section come from the CI run of this
release (``make test``).

.. list-table:: Drawn blocks
   :header-rows: 1
   :widths: 20 16 64

   * - Block
     - Area
     - Own sign-off
   * - fskd_delay
     - 16913 um2
     - ``signoff run signoff/fskd_delay.toml``, SIGNOFF PASS
   * - fskd_comp
     - 2272 um2
     - ``signoff run signoff/fskd_comp.toml``, SIGNOFF PASS
   * - fskd_bias
     - 1055 um2
     - ``signoff run signoff/fskd_bias.toml``, SIGNOFF PASS
   * - fskd_limiter
     - 8253 um2
     - ``signoff run signoff/fskd_limiter.toml``, SIGNOFF PASS
   * - fskd_schmitt
     - 73 um2
     - ``signoff run signoff/fskd_schmitt.toml``, SIGNOFF PASS

The project's own measure of two kit rules (``make rules``) gives at most
3.5 um from an N+ area outside an NWell to a substrate tie in any block,
against 20 um (LU.b), and no wide-metal spacing violation.

6.1 Delay element
-----------------

The three mirror legs and their cascodes sit in a common-centroid row with
dummies, each leg in two halves, and the schematic lists the same halves
(failure note 7.8). C1 and C2 are interdigitated in ABBA order inside a
ring of dummy units, C2 with its top plate on its floating node ``bot``
and the range switch beside it. The filter resistor and its bypass sit over
the mirror's NWell on vdd. The unit is 12.06 um square (220 fF), which
centres Td10 on the extracted timer (failure note 7.14).

.. image:: fskd_delay_layout.png
   :width: 600

The table gives the extracted capacitances that set Td and its supply
rejection.

.. list-table:: Extracted wiring capacitance of fskd_delay
   :header-rows: 1
   :widths: 40 20

   * - Nodes
     - Capacitance
   * - ramp to vss
     - 29.7 fF
   * - bot to vss
     - 8.4 fF
   * - bot to ramp
     - 11.1 fF
   * - gatef to vss
     - 4.5 fF
   * - gate to vss
     - 2.2 fF

The block's own rows hold the ramp time to 0.4 V on its own (``delay``
bench, 20 fF of route and a comparator input on the ramp).

.. list-table:: Ramp time of the block alone (extracted)
   :header-rows: 1
   :widths: 30 20 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - 10 MHz range
     - 97 to 135 ns
     - 116.9 ns
     - 128.0 ns
     - 105.6 ns
   * - 5 MHz range
     - 202 to 280 ns
     - 226.2 ns
     - 248.1 ns
     - 203.6 ns

6.2 Comparator
--------------

The input pair stands in one row D A B B A D, each device in two halves,
in its own NWell tied to ``tail``. The load mirror lies below it in the
same order, each pair drain straight above the mirror drain of its net.
The six tail units, the second stage's load and the range delay's two
bias units share one row on vdd beside the pair. The range delay and the
output gate are stacked PMOS over NMOS. XCR sits over the pair and XCD
over the range delay. The ramp input enters on Metal2 at the block's edge
and runs only over the pair, away from o2, out and the vdd tie.

.. image:: fskd_comp_layout.png
   :width: 600

The ramp input is the node whose capacitance enters Td directly. The table
gives its extracted wiring and the gate capacitance of the input device
XM1 (10u/0.5u, whole as the schematic gives it), from an operating point
of the ``comp`` bench's schematic at tt, slow and fast, at 4b2bdff.
The wiring is read from the extraction of ``signoff run
signoff/fskd_comp.toml`` at the same commit.

.. list-table:: Capacitance on the comparator's nodes
   :header-rows: 1
   :widths: 40 20 40

   * - Node
     - Capacitance
     - Parts
   * - inp, wiring (extracted)
     - 3.05 fF
     - 1.41 fF to tail, 1.01 fF to vss, 0.32 fF to inn, 0.28 fF to o1n, 0.02 fF to o1, none to o2, out or vdd
   * - inp, gate of XM1 at the crossing
     - 30.6 to 31.2 fF
     - 31.2 fF at tt, 30.6 fF at slow, 31.1 fF at fast, with inp = inn = 0.4 V
   * - inp, gate of XM1 with the ramp at 0 V
     - 42.9 to 46.7 fF
     - at the ramp's start
   * - tail, wiring
     - 18.02 fF
     -
   * - o1, wiring
     - 7.91 fF
     -
   * - o2, wiring
     - 6.02 fF
     -

The block's own row is its trip delay on a ramp of the 10 MHz slope (0.4 V
in 118 ns), from the ramp's crossing of vref to ``out``, with diode biases
of 4 uA and a kit inverter and 10 fF on ``out`` (``comp`` bench). The same
delay on the 5 MHz slope through the range delay is given without a row,
and so is that delay with range_5m held low (a copy of the bench run
outside CI at 4b2bdff), whose difference is the range delay: 13.5, 17.4
and 11.1 ns at tt, slow and fast. The extracted rows are from ``signoff
run signoff/fskd_comp.toml`` at 4b2bdff, the schematic row from the same
bench on the schematic. Six tail units and the 10u/0.5u pair took about
3 ns off every corner against the 5u/1u pair on three units (8.71, 9.77
and 8.59 ns, failure note 7.14).

.. list-table:: Trip delay of the comparator alone
   :header-rows: 1
   :widths: 30 20 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - 10 MHz slope, extracted
     - 4 to 12 ns
     - 5.95 ns
     - 6.59 ns
     - 5.64 ns
   * - 5 MHz slope, extracted
     -
     - 20.32 ns
     - 25.15 ns
     - 17.23 ns
   * - 5 MHz slope with range_5m held low, extracted
     -
     - 6.81 ns
     - 7.73 ns
     - 6.17 ns
   * - 10 MHz slope, schematic
     -
     - 5.38 ns
     - 5.95 ns
     - 5.13 ns

6.3 Bias
--------

vbn is the voltage of the NMOS diode XMD that carries ``ibias``. XMN copies
that current into the PMOS diode XMP, which gives vbp. The cascode XMNC
holds XMN's drain at vbn, so that XMN copies ``ibias`` at every corner, and
takes its gate from a stacked copy of XMD and XMNC fed by the PMOS unit
XMP2. XSU starts that loop (section 11).

The NMOS units (two dummies, XD1, XMD and XMN) stand in one row with their
drains on the same side, followed by a dummy and the 1 um devices XD2,
XMNC and XSU, all on one substrate tie. XMP and XMP2 stand side by
side in the same orientation, each in its own guarded well, with XCN over
the NMOS units and XCP over the PMOS pair. XRF stands at the row's end.

.. image:: fskd_bias_layout.png
   :width: 600

The block's own rows give the current that vbp and vbn set in a unit tail,
with the tail's drain held where it sits at tt in the whole circuit
(``bias`` bench). vbn carries 8.2 fF of extracted wiring and vbp 11.7 fF.

.. list-table:: Unit tail currents of the bias alone (extracted)
   :header-rows: 1
   :widths: 30 20 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - PMOS tail on vbp, drain at 0.92 V
     - 3.6 to 4.4 uA
     - 4.10 uA
     - 3.77 uA
     - 4.20 uA
   * - NMOS tail on vbn, drain at 0.44 V
     - 3.6 to 4.4 uA
     - 4.09 uA
     - 4.02 uA
     - 4.16 uA

6.4 Limiter
-----------

The first pair and its replica copy XMRN stand in one common-centroid row
of 4 um fingers with dummies (D A B R B A R R A B R B A D). Each later stage
stands in the column of its PMOS loads, joined by one straight strap, and
every complementary net mirrors its partner about the pair's axis with the
same length and neighbours. o1p and o1n run on Metal3 over the pair's drain
strips. The tail units stand in one row. The coupling caps, each four
18 um MIM units, and the bias resistors, each eight 40 um rhigh segments,
sit mirror-symmetric about the axis, so both inputs settle alike, and the
rf_in strap is a short Metal5 tab at the block's edge. The schematic lists
the same fingers, units and segments.

.. image:: fskd_limiter_layout.png
   :width: 600

A first floorplan ran every stage net across the whole row and put 12 to
19 fF on each stage node, which slowed the limiter by 3 ns and let the
ripple move ``ckin`` edges by more than 0.5 ns (failure note 8.1). The
wiring below is from Magic's extraction of the GDS that
layout/fskd_limiter.tcl draws; it was read before the script was committed
in c6f6f86, and the script is unchanged since.

.. list-table:: Extracted wiring of the limiter
   :header-rows: 1
   :widths: 40 20

   * - Node
     - Wiring
   * - o1p, o1n
     - 8.0 fF each
   * - o2p, o2n
     - 4.7 fF each
   * - o3p, o3n
     - 4.5 fF each
   * - mir
     - 3.5 fF
   * - lim
     - 1.2 fF
   * - vcm
     - 20.3 fF

rf_in carries 23.2 fF, mostly the bottom plates of XCIP, and inp and inn
carry 25.1 and 24.7 fF (first floorplan, the cap and resistor placement is
unchanged since). The block's own row is the delay from an rf_in crossing
to the lim crossing with a 10 MHz carrier of 100 mV peak, the mean of both
edges. Its bounds are the schematic's figure with room, because the plan
gives the limiter's delay no budget of its own.

.. list-table:: Limiter alone (extracted, CI run at 3acb6e6)
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - rf_in crossing to lim crossing
     - 5 to 10 ns
     - 7.85 ns
     - 8.66 ns
     - 7.25 ns

In the whole circuit the limiter's rows hold with it extracted: skew
-0.04, -0.15 and 0.16 ns at tt, slow and fast, the ripple's edge move
0.38, 0.49 and 0.24 ns against 0.5 ns, no extra edge, and the duty cycle
of every carrier 48.0 to 51.2 % over 30 samples at each corner (same CI
run). The ripple's edge move at slow keeps only 15 ps, and o1's and vcm's
wiring set most of it (failure note 8.1). The duty spread over samples is
the limiter's offset (section 5).

6.5 Schmitt trigger
-------------------

The NMOS devices stand in a row below the PMOS devices, each NMOS and PMOS
pair on one gate line, with the stack nodes on Metal2 and the output at the
right edge. Its own rows give the two thresholds as shares of vdd, with the
input ramped over 2 us and the output loaded as ``ckin`` is in fskd_top.
The bounds keep at least 15 % of vdd of hysteresis, a third of which is
four times the ripple's glitch on a settled ``lim``.

.. list-table:: Schmitt trigger alone (extracted, CI run at 3acb6e6)
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - Rising threshold, share of vdd
     - 55 to 72 %
     - 62.8 %
     - 65.2 %
     - 60.6 %
   * - Falling threshold, share of vdd
     - 27 to 40 %
     - 34.1 %
     - 32.9 %
     - 35.2 %

.. image:: fskd_schmitt_layout.png
   :width: 300

7. Crossings of the ranges
==========================

The benches that pass through the timer were run once at the crossings of
the specification's ranges with ``make crossings CROSS_RUNS="td tdstep
monoflop demod"`` at 4b2bdff (``signoff sim`` with ``--at``, and
crossings/fskd_crossings.toml for the passives against the transistors).
The crossings are slow at 85 C, fast at 1.08 V (with a +100 mV step and
ripple, so that the supply stays in its range), fast at 0 C, ss devices
with bcs resistors and MIM at 1.08 V and 0 C, and ff devices with wcs
resistors and MIM at 1.32 V and 85 C. Td comes from 30 fixed-seed samples,
the rest from nominal runs. The limiter's rows (duty, skew, edge move) were
not run again. They come from b97f644, whose limiter, Schmitt trigger and
vbn are those of this release. Every row held at every crossing.

.. list-table:: Figures at the crossings (delay element, comparator and bias extracted)
   :header-rows: 1
   :widths: 26 14 14 14 14 14 14

   * - Figure
     - Bound
     - slow, 85 C
     - fast, 1.08 V
     - fast, 0 C
     - ss, bcs
     - ff, wcs
   * - Td, 10 MHz range
     - 105 to 145 ns
     - 135.5 to 138.9
     - 111.9 to 114.8
     - 111.2 to 114.4
     - 112.6 to 115.7
     - 134.1 to 137.6
   * - Td, 5 MHz range
     - 210 to 290 ns
     - 270.2 to 277.3
     - 219.1 to 224.6
     - 219.7 to 226.0
     - 224.6 to 231.0
     - 265.1 to 272.2
   * - Td move for a step, 10 MHz
     - 3 %
     - 1.39 %
     - 1.90 %
     - 1.64 %
     - 1.83 %
     - 1.14 %
   * - Td move for a step, 5 MHz
     - 3 %
     - 1.11 %
     - 1.20 %
     - 1.07 %
     - 1.54 %
     - 0.76 %
   * - Monoflop pulses, lowest clk peak
     - 3, 95 %
     - 5, 100 %
     - 5, 100 %
     - 5, 100 %
     - 5, 100 %
     - 5, 100 %
   * - demod bit errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - demod sampling margin
     - at least 5 ns
     - 12.0 ns
     - 13.3 ns
     - 12.5 ns
     - 14.0 ns
     - 13.5 ns

The narrowest end is Td10 at slow and 85 C, 6.1 ns inside 145 ns (3.0 ns
before the comparator's tail was doubled, failure note 7.14), and Td10 at
fast and 0 C is 6.2 ns above 105 ns. Td5's lowest end is 9.1 ns above
210 ns, at fast and 1.08 V. On the 10 MHz range the step move fell at
slow and 85 C (1.74 to 1.39 %) and at ss/bcs (2.20 to 1.83 %) and changed
by at most 0.02 % at the other three crossings.

.. list-table:: Limiter figures at the crossings (b97f644, schematic)
   :header-rows: 1
   :widths: 26 14 14 14 14 14 14

   * - Figure
     - Bound
     - slow, 85 C
     - fast, 1.08 V
     - fast, 0 C
     - ss, bcs
     - ff, wcs
   * - ckin duty at 10 MHz, lowest
     - at least 48 %
     - 48.80 %
     - 48.63 %
     - 48.52 %
     - 48.83 %
     - 48.49 %
   * - ckin duty at 2.5 MHz, highest
     - at most 52.5 %
     - 51.26 %
     - 51.24 %
     - 51.16 %
     - 51.23 %
     - 51.12 %
   * - Rise minus fall delay
     - -0.5 to 0.5 ns
     - -0.24 ns
     - -0.04 ns
     - 0.04 ns
     - -0.23 ns
     - 0.12 ns
   * - ckin edge move under ripple
     - at most 0.5 ns
     - 0.30 ns
     - 0.23 ns
     - 0.35 ns
     - 0.36 ns
     - 0.24 ns

8. Mismatch of the whole circuit
================================

ber5m and ber2m5 were run with 10 fixed-seed mismatch samples at slow and
fast with ``make mismatch`` at 4b2bdff (delay element, comparator and bias
extracted, other blocks schematic), ber2m5 at its 0.1 ns largest time
step. The table gives the bit errors and the range of the sampling margin
over the samples.

.. list-table:: Whole circuit with mismatch, 10 samples a corner
   :header-rows: 1
   :widths: 30 14 20 14 20

   * - Bench
     - errors, slow
     - margin, slow
     - errors, fast
     - margin, fast
   * - ber5m, 64 bits at 5 Mbps with ripple
     - 0
     - 9.27 to 12.49 ns
     - 0
     - 10.50 to 13.00 ns
   * - ber2m5, 64 bits at 2.5 Mbps with ripple
     - 0
     - 20.60 to 26.50 ns
     - 0
     - 18.97 to 23.96 ns

Every sample received every bit, and every least margin is above the 5 ns
of the own margin rows. The narrowest is ber5m at slow, 9.27 ns (6.10 ns
before the comparator's tail was doubled), because Td10 at slow is about
2.7 ns shorter. At fast the least ber5m margin fell from 11.01 to
10.50 ns. All 20 ber2m5 samples ran through at 0.1 ns
(at 0.2 ns, 6 of 20 had stopped with a time step too small, failure note
7.11).

9. Open items of this release
=============================

Every row of the specification holds with the limiter, the Schmitt
trigger, the delay element, the comparator and the bias extracted. The
pending list holds the items below,
and ``make test`` prints it.

.. list-table:: Pending list
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Reason
   * - td_end_margins
     - every end of both Td rows lies at least 6.3 ns inside at slow and
       fast (30 extracted samples), but Td10's fast end (6.8 ns) and Td5's
       slow end (11.1 ns) are narrower than at 726343e (8.8 and 23.2 ns);
       keeping all four as wide needs no range delay and about 2 ns less
       Td10 spread; three recorded attempts did not reach it (failure
       notes 7.10, 7.14 and 7.16)
   * - ci_wall_time
     - the clean-clone CI run at 3acb6e6 took 2130 s (35.5 minutes) on 8
       cores against an aim of 30 minutes; its rows are CPU-bound, and two
       recorded attempts (failure notes 7.11 and 9.2) cut it from 55
       minutes without judging less

Two figures miss a goal that gates nothing. The 1 % stretch goal of the
supply step is missed at every corner on the 10 MHz range and at slow
and fast on the 5 MHz range (failure notes 2.12, 7.8 and 7.9),
and the limiter's offset is about 5.5 mV at 3 sigma against the 3 mV of
the edge budget (failure note 3.7), while every duty and margin row holds
with it. The noise estimates are in section 11.

10. Model, word logic and flow
==============================

10.1 Real-number model
----------------------

model/fskd_model.sv models the limiter as sign(rf_in - VOS) with its rise
and fall delays, the Schmitt trigger on the limiter's output, the ramp as
Td = C·VREF/IREF + t_fix on each range, the set-reset latch that fires on
a rising ``ckin`` only when the comparator is clear, and the inverting
falling-edge flip-flop. Its parameters come from block runs at the corner
(tools/model.tcl): the ramp with the comparator on each range, started from
the operating point (slope between 0.1 and 0.3 V, crossing of VREF and the
comparator's delay), the latch with the flip-flop, and the limiter with the
Schmitt trigger at 10 and 5 MHz. An offset moves the rising and falling
crossings apart in proportion to 1/f, so the two frequencies separate VOS
from the gate delays. The model then runs on the td bench's stimulus and
is compared with the transistor deck benches/td.sp at the same corner.

The ramp is integrated in steps of 0.1 ns, so that the supply can change
its slope on the way. The supply enters as its move from VDD (``dvdd``).
A step while the ramp runs puts a charge Q_JUMP per volt on the ramp, and
it drives an excess ramp current K_IDYN per volt that decays through the
mirror's gate filter with TAU_GATE. These three terms come from the 5 MHz
ramp of the same corner stepped 4 ns after its release and read 50, 125
and 200 ns after it, against the same ramp without the step
(model/char_step.sp). The
slow terms, the change of the limiter delays (K_RISE, K_FALL), of the ramp
current (K_IRAMP) and of the fixed delays (K_FIX) per volt, come from the
model bench run a second time at vdd + vstep (``make model-ber``).

The parameters at tt are listed below, from ``make model-params`` at
4b2bdff (delay element, comparator and bias extracted, other blocks
schematic). The comparator's delay on the 5 MHz range holds its range
delay, so no stage of Td lies outside the block runs.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - Parameter
     - Value
     - Meaning
   * - C10, C5
     - 1.180, 2.279 pF
     - ramp capacitance of each range, from the slope
   * - T_START10, T_START5
     - 0.95, 0.59 ns
     - clk rising to the ramp's straight-line start
   * - T_COMP10, T_COMP5
     - 5.47, 19.13 ns
     - ramp at VREF to trip rising
   * - T_SET, T_LATCH, T_CQ
     - 0.49, 0.38, 0.35 ns
     - latch set, latch reset and flip-flop delays
   * - T_RISE, T_FALL, VOS
     - 8.35, 8.48 ns, 0.66 mV
     - limiter and Schmitt trigger
   * - K_IDYN, TAU_GATE, Q_JUMP
     - 0.086 /V, 399 ns, 18.6 fC/V
     - response of the ramp to a supply step

The model's Td at tt is 124.80 ns on the 10 MHz range and 247.97 ns on the
5 MHz range, against 124.86 ns and 248.12 ns on transistors, an error of
0.059 % against the 4 % limit (same run). ``make test`` in the CI run at 4e0913f gave
the errors listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20 20 20 15

   * - Corner
     - Td10 model, ns
     - Td10 transistors, ns
     - Td5 model, ns
     - Td5 transistors, ns
     - error, %
   * - tt
     - 124.80
     - 124.86
     - 247.97
     - 248.12
     - 0.059
   * - slow
     - 136.90
     - 136.94
     - 275.16
     - 275.36
     - 0.070
   * - fast
     - 113.29
     - 113.36
     - 222.56
     - 222.63
     - 0.058

The planted fault of a reset switch drawn with a 16 um channel (its block
runs start from empty capacitors) moved the error to 6.88 % at tt in a run
made here on the sources of 343834b, and the CI run at 4e0913f caught it
again through model_td.

10.2 Long record
----------------

``make model-ber`` runs the model at every corner on 10220 bits of PRBS-9
(20 periods) after the five-bit preamble, at 5 Mbps on the 10 MHz range
and at 2.5 Mbps on the 5 MHz range, with the benches' 100 mV square ripple
of period 271 ns. Noise enters as fixed-seed random terms sized from the
estimates of section 11, never from trnoise. Each ``ckin`` edge moves by
the limiter's input noise (the larger of its 5 and 10 MHz figures) divided
by the carrier's slope at the crossing, and each Td by the comparator's and
the mirror's jitter added in rms. The model's parameters come from the
model bench at the corner's supply and at vdd + vstep, both run by the
target. The run below was made at 4b2bdff (model, with its block runs on
the extracted delay element, comparator and bias and the other blocks'
schematics), with the jitter terms of the ``make noise`` run of section 11
that the target made first.

.. list-table:: Supply and noise terms of the model
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - slow
     - fast
   * - K_RISE, K_FALL, ns/V
     - -1.30, -2.19
     - -2.47, -3.53
     - -0.68, -1.26
   * - K_IRAMP, 1/V
     - 0.0054
     - 0.0058
     - 0.0074
   * - K_FIX, ns/V
     - 0.26
     - -8.84
     - 1.38
   * - K_IDYN, 1/V
     - 0.086
     - 0.060
     - 0.156
   * - TAU_GATE, ns
     - 399
     - 1082
     - 187
   * - Q_JUMP, fC/V
     - 18.6
     - 16.6
     - 40.1
   * - limiter input noise, uV rms
     - 156.5
     - 146.0
     - 183.4
   * - Td jitter, 10 / 5 MHz range, ps rms
     - 92.4 / 152.5
     - 98.9 / 165.4
     - 84.9 / 136.9

TAU_GATE is poorly set by reads that end 200 ns after the step, and at
slow the fit gives 1.08 us (6.8 us at 77529f8). A
longer TAU_GATE keeps the excess current of a ripple edge for more bits.
The supply terms were checked against the transistors in the same run.
At vdd + vstep the model's Td is within 0.20 %, 0.33 % and 0.12 % of the td
deck at tt, slow and fast. On the tdstep bench's steps the model gives the
moves below, against the ``tdstep`` rows of section 4 (extracted).

.. list-table:: Td move for a 100 mV step, model against transistors
   :header-rows: 1
   :widths: 34 22 22 22

   * - Range
     - tt
     - slow
     - fast
   * - 10 MHz, model / extracted
     - 1.05 / 1.16 %
     - 1.48 / 1.24 %
     - 2.02 / 2.08 %
   * - 5 MHz, model / extracted
     - 0.88 / 0.83 %
     - 1.07 / 1.12 %
     - 1.30 / 1.31 %

The model was also run on the benches' own 64-bit PRBS-7 records with the
ripple and without noise. Its sampling margin is from 0.8 ns below to
1.3 ns above that of the transistors (section 4), with no bit error.

.. list-table:: Long records of the model, 10220 bits each
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Record
     - Bit errors
     - Least margin
     - Mean margin
     - 64-bit margin, model
     - 64-bit margin, extracted
   * - tt, 5 Mbps
     - 0
     - 23.34 ns
     - 25.03 ns
     - 23.57 ns
     - 23.05 ns
   * - slow, 5 Mbps
     - 0
     - 11.33 ns
     - 25.14 ns
     - 11.49 ns
     - 11.24 ns
   * - fast, 5 Mbps
     - 0
     - 11.68 ns
     - 13.83 ns
     - 11.86 ns
     - 11.44 ns
   * - tt, 2.5 Mbps
     - 0
     - 47.41 ns
     - 48.79 ns
     - 47.92 ns
     - 46.65 ns
   * - slow, 2.5 Mbps
     - 0
     - 22.78 ns
     - 50.27 ns
     - 23.26 ns
     - 24.08 ns
   * - fast, 2.5 Mbps
     - 0
     - 21.16 ns
     - 23.34 ns
     - 21.55 ns
     - 20.98 ns

Every bit of every record was received. The least margin of the long
records is 0.2 to 0.5 ns below that of the quiet 64-bit records, which
have no noise and meet the ripple at fewer phases. The least margin is at
slow on the 5 Mbps range, as on the transistors. The model has no
mismatch, so the mismatch samples of section 8 are not covered by these
records. The plot gives the margin of every bit.

.. image:: model_margin.png
   :width: 600

10.3 Word logic
---------------

rtl/fskd_sync.sv frames the demodulated bits. It is clocked by ``clk`` and
reads ``data`` on the rising edge, which carries the bit before. After four
1-bits and a 0 start bit it raises ``locked`` and delivers WORDS words of
8 bits, most significant bit first. After the last word ``locked`` falls
and the search starts again, so each frame is framed by its own preamble.
The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 55

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - recovered clock from the demodulator
   * - rst_n
     - in
     - asynchronous reset, active low
   * - data
     - in
     - demodulated data
   * - locked
     - out
     - high from the start bit's clock through the last word's
       word_valid cycle
   * - word[7:0]
     - out
     - last complete word
   * - word_valid
     - out
     - high for one clock when ``word`` is new

The testbench benches/logic/tb_fskd_sync.sv drives the logic through the
model at tt (model/fskd_params_tt.svh, written by make model-params). It
covers aligned and misaligned starts, two frames back to back and with idle
bits between, false preambles inside payloads, eight frames of seeded
random payloads, and two frames on the 5 MHz range at 2.5 Mbps. It gave 0
failures, and the Icarus reset test gave 0 unknown output bits
(``signoff sim signoff/fskd.toml logic``). The planted slip of a frame that
ends one word late gave 68 failures in a run made while building the
testbench.

10.4 Flow
---------

tools/flow.tcl takes the word logic through the kit's OpenROAD flow on
ihp-sg13g2 with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty,
a 5 % derate, a 200 ns clock that is high for at most 145 ns, and data
launched on the falling edge. The routed block has 98 instances before
fill. The worst slack was 0.379 ns at slow and 0.158 ns at fast (hold, on
the outputs with a 0 ns minimum delay), with 0 routing, antenna and
electrical violations (``signoff sim signoff/fskd.toml flow``).

11. Noise and start-up
======================

ngspice has no periodic noise analysis, so these figures are estimates
from .noise at a DC operating point, integrated from 1 kHz to 10 GHz
(``make noise`` at 4b2bdff, benches noise_limiter, noise_comp and
noise_mirror, delay element, comparator and bias extracted, other blocks
schematic). The limiter's noise is
referred to rf_in through its gain at the carrier and divided by the
carrier's slope at the crossing (2πfA, A = 100 mV). The comparator's noise
is referred to its input at the trip point and divided by the ramp's
slope. The mirror's current noise is integrated as charge over the ramp
time. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Estimate
     - tt
     - slow
     - fast
   * - limiter input noise at 5 MHz, uV rms
     - 140
     - 128
     - 167
   * - ckin edge jitter at 5 MHz, ps rms
     - 44.6
     - 40.6
     - 53.1
   * - ckin edge jitter at 10 MHz, ps rms
     - 24.9
     - 23.2
     - 29.2
   * - comparator input noise, uV rms
     - 68
     - 65
     - 73
   * - Td jitter from the comparator, 10 / 5 MHz range, ps rms
     - 20 / 38
     - 21 / 40
     - 19 / 37
   * - Td jitter from the mirror, 10 / 5 MHz range, ps rms
     - 90 / 148
     - 97 / 160
     - 83 / 132
   * - share of the rhigh bias resistors in the limiter's noise, %
     - 25
     - 25
     - 23
   * - share of the gate filter resistor XRF in the mirror's noise, %
     - 38
     - 43
     - 30

The poly resistors make noise in the kit's models. ngspice 45 prints wrong
per-device totals for these devices in its noise summary, so the benches
add each resistor's own noise sources. Every jitter figure is below
0.2 ns against a sampling margin of at least 5 ns.

No block has feedback around an amplifier. Every bias comes from the
``iref`` pin through mirrors, with one loop: in the bias block XMNC takes
its gate from a leg that XMP2 feeds from vbp, and vbp in turn needs current
through XMNC, so the block also rests with no current. The start-up device
XSU, a cascode in parallel with XMNC with its gate on vbn, conducts while
XMN's drain is low and falls to a gate-source voltage near zero once XMNC
holds that drain at vbn. From all nodes at zero, with vdd rising in 100 ns
and ``ibias`` following from 100 to 200 ns, the PMOS unit tail reaches
90 % of its current at 276, 254 and 236 ns at slow, tt and fast (bias
block alone on its schematic, a transient deck that was run once and is
not kept among the benches). The power-up bench of section 3.3 covers the
whole circuit. Without XSU the loop started from leakage after
1.1 to 1.7 us (failure note 7.13). The
power-up bench gives the first good bit after 4.0, 6.2 and 2.0 us at tt,
slow and fast (section 3.3), with the bias's start-up device in place.

12. Input range and supply ripple
=================================

``make sweep-carrier`` runs the ber5m and ber2m5 patterns at tt, slow and
fast with carriers of 10 to 800 mV peak from 1 kOhm, and ``make
sweep-ripple`` runs them at 100 mV with square ripple of 60 to 240 mV,
kept inside 1.08 to 1.32 V: up from 1.2 V to at most 120 mV at tt, up
from 1.08 V at slow and down from 1.32 V at fast. Every run's bit errors,
least sampling margin and largest device voltage are recorded, failures
too, and tools/sweep.tcl reads the range from 100 mV to the first failure
on each side. The largest device voltage bounds what the carrier puts
across the input pair and its coupling caps: the higher of the gates'
peak, vdd less their lowest point and the voltage across each cap,
measured in the same run. No input clamp is fitted.

The figures are those of ``make sweep-carrier`` and ``make sweep-ripple``
at 3acb6e6 (five blocks extracted, outside CI; ``JOBS=3`` for the three
ber2m5 carrier sweeps and ``JOBS=2`` for the others). Two ber2m5 runs at
fast, at 50 and 800 mV, stopped with a time step too small at a corner of
the supply's pulse and were made again with a 0.1 ns largest step
(``signoff sim sweeps/fskd_sweeps.toml sweep2m5 --corner fast --at
peak=0.05,0.8 --at tmax=0.1n`` at 62388a3, failure note 9.3); the tables
mark them. Each range ends at a failure on both sides.

.. list-table:: Carrier peak with every bit right
   :header-rows: 1
   :widths: 12 14 20 26 28

   * - Corner
     - Pattern
     - Every bit right
     - Below the range
     - Above the range
   * - tt
     - ber5m
     - 20 to 400 mV
     - 10 mV: no bit count
     - 800 mV: 1.53 V across a device
   * - tt
     - ber2m5
     - 20 to 400 mV
     - 10 mV: no bit count
     - 800 mV: 1.53 V across a device
   * - slow
     - ber5m
     - 20 to 400 mV
     - 10 mV: 41 bit errors
     - 800 mV: 1.38 V across a device
   * - slow
     - ber2m5
     - 20 to 400 mV
     - 10 mV: 37 bit errors
     - 800 mV: 1.38 V across a device
   * - fast
     - ber5m
     - 35 to 400 mV
     - 20 mV: 40 bit errors
     - 800 mV: 1.62 V across a device
   * - fast
     - ber2m5
     - 35 to 400 mV
     - 20 mV: 52 bit errors
     - 800 mV: 1.62 V across a device

Inside the ranges the least sampling margin is 22.56, 10.52 and 11.12 ns
at tt, slow and fast with the ber5m pattern and 46.57, 22.82 and 20.47 ns
with ber2m5. "No bit count" means that no bit had both a sampling edge
and a ``ckin`` edge, so the run failed without a count. Above the range
every bit was still right at 800 mV; the range ends there because a
device sees more than the 1.32 V rating. The carrier detect's threshold
from the model's block runs, 14.6, 11.6 and 22.6 mV at tt, slow and fast
(section 3.4), lies below the smallest carrier with every bit right at
each corner, 20, 20 and 35 mV.

With a 100 mV carrier no bit failed with the ber5m pattern up to the
largest ripple inside the supply range: 120 mV at tt, 240 mV at slow and
fast. The least margin falls from 11.43 to 8.53 ns at slow and from 12.00
to 9.63 ns at fast between 60 and 240 mV. With the ber2m5 pattern no bit
failed up to 120 mV at tt and 240 mV at slow; at fast bits first fail at
200 mV of ripple (8 bit errors, 10 at 240 mV), twice the ripple of the
specification. The failed bits are counted windows with no ``clk`` pulse
(three such windows at 200 mV, read from the run's record), while the
least margin of the clocked bits stays at 19.44 ns; why the monoflop
missed those edges was not examined.

The tables below give every run: its bit errors, with the least sampling
margin where no bit failed, and the largest voltage across a device.

.. list-table:: Carrier peak sweep, ber5m pattern, 5 Mbps: bit errors or least margin, largest device voltage
   :header-rows: 1
   :widths: 16 28 28 28

   * - Peak
     - tt
     - slow
     - fast
   * - 10 mV
     - no bit count
     - 41 errors, 0.63 V
     - no bit count
   * - 20 mV
     - 0, 22.56 ns, 0.81 V
     - 0, 10.61 ns, 0.64 V
     - 40 errors, 0.95 V
   * - 35 mV
     - 0, 23.00 ns, 0.83 V
     - 0, 10.96 ns, 0.65 V
     - 0, 11.12 ns, 0.96 V
   * - 50 mV
     - 0, 22.58 ns, 0.84 V
     - 0, 10.52 ns, 0.67 V
     - 0, 11.24 ns, 0.98 V
   * - 70 mV
     - 0, 23.02 ns, 0.86 V
     - 0, 10.73 ns, 0.69 V
     - 0, 11.50 ns, 0.99 V
   * - 100 mV
     - 0, 22.89 ns, 0.89 V
     - 0, 10.98 ns, 0.72 V
     - 0, 11.49 ns, 1.02 V
   * - 200 mV
     - 0, 23.02 ns, 0.98 V
     - 0, 11.02 ns, 0.81 V
     - 0, 11.50 ns, 1.11 V
   * - 400 mV
     - 0, 23.52 ns, 1.17 V
     - 0, 11.56 ns, 1.00 V
     - 0, 11.50 ns, 1.27 V
   * - 800 mV
     - 0, 23.16 ns, 1.53 V
     - 0, 11.63 ns, 1.38 V
     - 0, 11.08 ns, 1.62 V

.. list-table:: Carrier peak sweep, ber2m5 pattern, 2.5 Mbps: bit errors or least margin, largest device voltage
   :header-rows: 1
   :widths: 16 28 28 28

   * - Peak
     - tt
     - slow
     - fast
   * - 10 mV
     - no bit count
     - 37 errors, 0.63 V
     - no bit count
   * - 20 mV
     - 0, 46.57 ns, 0.81 V
     - 0, 22.82 ns, 0.64 V
     - 52 errors, 0.95 V
   * - 35 mV
     - 0, 46.57 ns, 0.83 V
     - 0, 23.04 ns, 0.66 V
     - 0, 20.96 ns, 0.96 V
   * - 50 mV
     - 0, 46.88 ns, 0.84 V
     - 0, 23.00 ns, 0.67 V
     - 0, 20.47 ns, 0.97 V (0.1 ns step)
   * - 70 mV
     - 0, 47.02 ns, 0.86 V
     - 0, 23.24 ns, 0.69 V
     - 0, 20.88 ns, 0.99 V
   * - 100 mV
     - 0, 46.96 ns, 0.89 V
     - 0, 23.50 ns, 0.72 V
     - 0, 20.96 ns, 1.02 V
   * - 200 mV
     - 0, 46.58 ns, 0.99 V
     - 0, 24.00 ns, 0.81 V
     - 0, 20.62 ns, 1.10 V
   * - 400 mV
     - 0, 46.87 ns, 1.17 V
     - 0, 24.42 ns, 1.00 V
     - 0, 20.47 ns, 1.27 V
   * - 800 mV
     - 0, 46.52 ns, 1.53 V
     - 0, 25.00 ns, 1.38 V
     - 0, 19.49 ns, 1.62 V (0.1 ns step)

.. list-table:: Ripple sweep, ber5m pattern, 5 Mbps: bit errors or least margin, largest device voltage
   :header-rows: 1
   :widths: 16 28 28 28

   * - Ripple
     - tt
     - slow
     - fast
   * - 60 mV
     - 0, 23.51 ns, 0.87 V
     - 0, 11.43 ns, 0.70 V
     - 0, 12.00 ns, 1.02 V
   * - 100 mV
     - 0, 22.89 ns, 0.89 V
     - 0, 10.98 ns, 0.72 V
     - 0, 11.49 ns, 1.02 V
   * - 120 mV
     - 0, 22.52 ns, 0.90 V
     - 0, 10.41 ns, 0.73 V
     - 0, 11.46 ns, 1.02 V
   * - 160 mV
     - not run (outside the supply range)
     - 0, 10.01 ns, 0.75 V
     - 0, 10.88 ns, 1.01 V
   * - 200 mV
     - not run (outside the supply range)
     - 0, 9.04 ns, 0.79 V
     - 0, 10.10 ns, 1.01 V
   * - 240 mV
     - not run (outside the supply range)
     - 0, 8.53 ns, 0.82 V
     - 0, 9.63 ns, 1.00 V

.. list-table:: Ripple sweep, ber2m5 pattern, 2.5 Mbps: bit errors or least margin, largest device voltage
   :header-rows: 1
   :widths: 16 28 28 28

   * - Ripple
     - tt
     - slow
     - fast
   * - 60 mV
     - 0, 47.03 ns, 0.87 V
     - 0, 23.73 ns, 0.70 V
     - 0, 21.02 ns, 1.02 V
   * - 100 mV
     - 0, 46.96 ns, 0.89 V
     - 0, 23.50 ns, 0.72 V
     - 0, 20.96 ns, 1.02 V
   * - 120 mV
     - 0, 46.65 ns, 0.90 V
     - 0, 23.47 ns, 0.73 V
     - 0, 20.86 ns, 1.02 V
   * - 160 mV
     - not run (outside the supply range)
     - 0, 23.00 ns, 0.75 V
     - 0, 20.43 ns, 1.01 V
   * - 200 mV
     - not run (outside the supply range)
     - 0, 22.50 ns, 0.79 V
     - 8 errors, 1.01 V
   * - 240 mV
     - not run (outside the supply range)
     - 0, 22.00 ns, 0.83 V
     - 10 errors, 1.01 V
