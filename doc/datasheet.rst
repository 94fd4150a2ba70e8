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
charges C1, or C1 plus C2 on the 5 MHz range, and a PMOS-input comparator
resets the latch when the ramp crosses the 0.4 V reference. The latch then
holds the ramp at vss until the next bit. A falling-edge flip-flop samples
``ckin`` at the end of Td and drives ``data`` with its inverse.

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
     - FSK carrier, 100 mV peak from a 1 kOhm source, AC-coupled inside
   * - iref
     - reference
     - 4 uA sunk by the bandgap, pin between 0.32 and 0.73 V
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

3. Operation
============

3.1 Timing
----------

Td is the width of ``clk``. It equals C VREF / IREF plus the fixed delay of
the comparator and the latch (t_fix). The monoflop ignores the second f0 edge
of a 0-bit, because it is still busy. Bit sync holds while 1/f0 < Td < 3/(2 f0)
with margin for sampling, which gives the windows of section 4.

.. list-table:: Timing design values at tt (``ramp`` bench and its operating point, schematic)
   :header-rows: 1
   :widths: 40 20 20

   * - Quantity
     - 10 MHz range
     - 5 MHz range
   * - Ramp-node capacitance
     - 1.146 pF
     - 2.397 pF
   * - C VREF / IREF
     - 114.6 ns
     - 239.7 ns
   * - Comparator delay (t_fix share)
     - 7.6 ns
     - 8.2 ns

The comparator delay is larger than the 1 to 4 ns of t_fix that the plan
budgeted, so the ramp capacitance was lowered to keep Td centred in its
windows (failure note 2.7).

3.2 Data framing
----------------

Every pattern starts with at least four 1-bits, because a monoflop that fires
on a mid-bit edge stays misaligned through a run of 0-bits until the next
1-bit realigns it. Every pattern ends with two more 1-bits, because ``data`` is
read on the next rising edge of ``clk`` and the last bit would otherwise not
be read. The carrier stays on until that read. With no carrier the limiter is
a high-gain comparator at zero input, so ``ckin`` is undefined then.

3.3 Power-up
------------

The input high-pass has a time constant of 2.1 us at tt (1.27 us at fast,
3.1 us at slow, from an AC analysis of the limiter). Both inputs sit on equal
networks, so their settling is common-mode and the first bits come out well
before 5 time constants. The power-up bench ramps vdd from 0 in 100 ns with the
carrier already on and a 32-bit PRBS-7 pattern at 5 Mbps.

.. list-table:: First good bit after the supply rises (``powerup`` bench, schematic, ``signoff sim`` at each corner)
   :header-rows: 1
   :widths: 30 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - First bit after which every bit is right
     - 4
     - 6
     - 3
   * - Its start after vdd starts to rise
     - 0.8 us
     - 1.2 us
     - 0.6 us

4. Characteristics
==================

The table gives every row of the specification with the figure from this
project's schematic benches. The figures come from ``signoff sim
signoff/fskd.toml BENCH --corner C`` on the first-cut circuit, with estimated
wire loads and no extraction. Td comes from 30 fixed-seed mismatch samples at
each corner (the range of the samples is given), the other rows from the
nominal circuit. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
resistors and MIM at wcs) and fast (ff, 1.32 V, 85 C, resistors and MIM at bcs).

.. list-table:: Rows of the specification (schematic)
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - Td, 10 MHz range
     - 105 to 145 ns
     - 122.8 to 125.6 ns
     - 133.7 to 136.9 ns
     - 113.2 to 115.4 ns
   * - Td, 5 MHz range
     - 210 to 290 ns
     - 246.7 to 252.5 ns
     - 270.2 to 276.9 ns
     - 223.9 to 228.5 ns
   * - Td move for a 100 mV step, 10 MHz
     - 3 % (1 % goal)
     - 0.46 %
     - 0.88 %
     - 0.42 %
   * - Td move for a 100 mV step, 5 MHz
     - 3 % (1 % goal)
     - 0.32 %
     - 0.57 %
     - 0.29 %
   * - Bit errors, demod (20 bits, clean supply)
     - 0
     - 0
     - 0
     - 0
   * - Bit errors, 64-bit PRBS-7 at 5 Mbps with ripple
     - 0
     - 0
     - 0
     - 0
   * - Bit errors, 64-bit PRBS-7 at 2.5 Mbps with ripple
     - 0
     - 0
     - 0
     - 0
   * - Power, 10 MHz range at 5 Mbps
     - 150 uW at tt
     - 83.0 uW
     -
     -
   * - Model Td against transistors
     - 4 %
     - not built
     - not built
     - not built

The supply step is the corner's signed vstep (+100 mV at tt and slow, -100 mV
at fast) with a 1 ns edge. It lands in the middle of a ramp and the move is
the largest change of Td before, during and after the step. The ripple is a
100 mV square wave of period 271 ns with 1 ns edges, asynchronous to the
carrier and inside the supply range.

.. list-table:: Block figures (schematic, ``signoff sim`` at each corner)
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - Bound
     - tt
     - slow
     - fast
   * - ckin duty at 5 MHz
     - 42 to 53.5 %
     - 49.93 %
     - 50.00 %
     - 49.85 %
   * - ckin duty at 10 MHz
     - at least 43 %
     - 49.77 %
     - 50.03 %
     - 49.57 %
   * - ckin duty at 2.5 MHz
     - at most 54 %
     - 49.59 %
     - 49.69 %
     - 49.49 %
   * - Limiter and Schmitt delay
     -
     - 7.6 ns
     - 8.7 ns
     - 6.7 ns
   * - Rise minus fall delay
     - 0.5 ns budget
     - 0.00 ns
     - -0.21 ns
     - 0.26 ns
   * - Largest ckin edge move under ripple
     - 0.5 ns budget
     - 0.18 ns
     - 0.25 ns
     - 0.17 ns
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

5. Supply rejection
===================

The mirror gate and the cascode gate of the delay element are bypassed to vdd,
so the mirror follows a supply step, and the cascoded output keeps the ramp
current steady. The comparator's input pair sits in its own well tied to the
tail, which keeps supply edges from coupling through the well into the ramp
and vref. vref is filtered by 0.5 pF inside. The limiter's inputs sit on equal
coupling and bias networks, so supply noise on the bias reaches both gates
alike, and its loads follow vdd through the replica. The Schmitt trigger's
hysteresis of about 0.35 V keeps ripple edges from making extra ``ckin`` edges.

6. Open items of this release
=============================

The following items are not built yet and stand in the project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Item
     - State
   * - Real-number model and the model row
     - not built
   * - Word logic, its testbench, reset test and flow
     - not built
   * - Drawn delay element and its own configuration
     - not drawn, Td is judged on the schematic with estimated wire loads
   * - Planted faults (two circuit, one layout, one logic)
     - not built
   * - Limiter offset
     - estimated at about 6 mV at 3 sigma from the kit's matching
       coefficients against 3 mV in the edge budget, ber5m with mismatch not run
   * - Runs at the crossings of the ranges
     - not run, except the latch bench at four crossings
