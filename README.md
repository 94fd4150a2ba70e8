# fskd

fskd is the forward-data FSK demodulator of a cochlear-implant stimulator's inductive link, on IHP SG13G2 with
sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 85 °C). It squares a 10 MHz or 5 MHz FSK carrier, recovers a
constant clock with a monoflop and samples the data at up to 5 Mbps. A logic 1 is one cycle of f1 and a logic 0
is two cycles of f0 = 2·f1. The stimulator's logic shares the supply, so every block is built to reject supply
steps, and there is no trim.

The carrier is AC-coupled into a three-stage limiter with replica-biased loads and squared by a Schmitt trigger
into `ckin`. The first rising `ckin` edge of a bit sets a latch, which releases a ramp charged from a cascoded
mirror of the 4 µA reference. A comparator trips when the ramp crosses the 0.4 V reference and resets the latch,
so `clk` is high for Td = C·VREF/IREF + t_fix. A flip-flop samples `ckin` on the falling edge of `clk`. At that
moment a 1-bit has `ckin` low and a 0-bit has it high in its second f0 cycle, so `data` is the inverse of `ckin`.
The method follows the monoflop technique of "A wideband frequency-shift keying demodulator for wireless neural
stimulation microsystems" (Journal of Zhejiang University SCIENCE A, 2006), Methods and Eq. 1 and 2.

```
 rf_in ──►[fskd_limiter]── lim ──►[fskd_schmitt]── ckin ──┬──────────────►[fskd_dff]──► data
          AC-coupled pairs,                               │                  ▲
          replica-biased loads                            ▼                  │ falling clk
            │ o2p, o2n ──►[fskd_cd]── cd ──► set gate of fskd_monoflop, and pin cd
 iref ──►[fskd_delay]── ramp ──►[fskd_comp]── trip ──►[fskd_monoflop]────────┴──► clk
          cascode mirror,  vref ──►                        set-reset latch
          C1 or C1 + C2  ◄──────────── rst ─────────────────────┘
              │ ibias           ▲ range_5m
              ▼
          [fskd_bias]── vbn, vbp ──► limiter and comparator tails
```

## 1. Results

The table gives the worst figure over the tt, slow and fast corners for every row of the specification. The
figures come from `make test` (`signoff run signoff/fskd.toml`) in the clean-clone CI run at 3acb6e6. The limiter,
Schmitt trigger, delay element, comparator and bias are drawn and simulated from their extractions, and the carrier
detect, monoflop and flip-flop from their schematics with estimated wire loads. Td comes from 30 fixed-seed
mismatch samples a corner. doc/datasheet.rst has every corner, the crossings and the mismatch runs.

| row                                       | limit              | worst over corners | bench, kind                      |
|-------------------------------------------|--------------------|--------------------|----------------------------------|
| Td, 10 MHz range                          | 105 to 145 ns      | 111.8 to 138.7 ns  | td, five blocks extracted        |
| Td, 5 MHz range                           | 210 to 290 ns      | 219.5 to 278.9 ns  | td, five blocks extracted        |
| Td move for a 100 mV step, 10 MHz range   | 3 % (goal 1 %)     | 2.08 % (fast)      | tdstep, five blocks extracted    |
| Td move for a 100 mV step, 5 MHz range    | 3 % (goal 1 %)     | 1.31 % (fast)      | tdstep, five blocks extracted    |
| bit errors, 20 bits at 5 Mbps             | 0                  | 0                  | demod, five blocks extracted     |
| bit errors, 64 bits at 5 Mbps, ripple     | 0                  | 0, least margin 10.98 ns (slow) | ber5m, five blocks extracted |
| bit errors, 64 bits at 2.5 Mbps, ripple   | 0                  | 0, least margin 20.96 ns (fast) | ber2m5, five blocks extracted |
| power at tt, 10 MHz range, 5 Mbps         | 150 µW             | 110.9 µW (tt)      | power, five blocks extracted, carrier detect included |
| model Td against transistors              | 4 %                | 0.070 % (slow)     | model, five blocks extracted     |
| bit errors, 10220 bits at 5 and 2.5 Mbps  | 0                  | 0, least margin 11.33 ns (slow, 5 Mbps) | make model-ber at 4e0913f, model, not rerun with the carrier detect |
| cd rise after a 100 mV carrier starts     | 150 ns             | 41.1 ns (fast)     | cd, limiter extracted            |
| cd fall after the carrier ends            | 2 µs               | 548 ns (slow)      | cd, limiter extracted            |
| clk pulses and data changes on noise alone | 0                 | 0 in 10 samples a corner | cd_quiet, limiter extracted |
| logic bench, reset test, flow slack       | 0 failures, 0 ns   | 0, 0, 0.127 ns     | logic (with a carrier fade), flow |

The margins of the Td rows at their ends are given below with those of the release before (726343e).

| row              | low end (fast)          | high end (slow)          |
|------------------|-------------------------|--------------------------|
| Td, 10 MHz range | 6.8 ns (was 8.8 ns)     | 6.3 ns (was 3.1 ns)      |
| Td, 5 MHz range  | 9.5 ns (was 2.5 ns)     | 11.1 ns (was 23.2 ns)    |

A range delay of 11 to 17 ns inside the comparator on the 5 MHz range gives Td5 room at both ends, and the
comparator's six tail units and wide, short input pair trip about 3 ns sooner at every corner, which centres Td10:
every end of both rows lies at least 6.3 ns inside (2.5 ns before). Td10's fast end and Td5's slow end are narrower
than before; with C2 equal to C1, keeping all four ends as wide as before would have left the thinnest end at 2.5 ns
(pending list, doc/failures.rst notes 7.10, 7.14 and 7.16: three attempts). The 1 % goal for the supply step is missed (2.08 % at fast). Its cause is the kit's
PMOS model, which gives the narrower mirror halves of the common-centroid row a lower threshold, so the mirror
loses its drop; a longer cascode-gate resistor cut the move to 1.09 % at fast but put the ramp's step response
outside the model's fit, and it was taken back (notes 2.12, 7.8 and 7.9). The long model records carry the
ripple and seeded jitter from the .noise estimates. They were run outside CI.

The sweeps to failure (`make sweep-carrier` and `make sweep-ripple` at 3acb6e6, five blocks extracted, outside CI)
find every bit right with both patterns from 20 mV (35 mV at fast) to 400 mV of carrier peak; at 800 mV every bit is
still right, but a device sees 1.38 to 1.62 V, over its 1.32 V rating, and no input clamp is fitted. The carrier
detect's threshold (11.6 to 22.6 mV) lies below the smallest carrier at each corner. With ripple up to the largest
inside the supply range no bit failed, except with the 2.5 Mbps pattern at fast from 200 mV, twice the
specification's ripple (datasheet section 12).

## 2. Pins

The pins of `fskd_top` are listed below in subcircuit order.

| pin      | direction | function |
|----------|-----------|----------|
| vdd      | supply    | 1.08 to 1.32 V, shared with the stimulator's logic |
| vss      | ground    | |
| rf_in    | input     | FSK carrier, 100 mV peak from a 1 kΩ source, AC-coupled inside, each bit starting on a rising zero crossing |
| iref     | output    | 4 µA sunk by the bandgap. The pin sits about 0.16 V (4 µA on XRC's 40 kΩ) below the mirror gate, so it rises with vdd. At most 200 fF to vss on the pin and its route |
| vref     | input     | 0.4 V from the bandgap, through up to 10 kΩ, decoupled inside |
| range_5m | input     | low for the 10 MHz range (5 Mbps), high for the 5 MHz range (2.5 Mbps) |
| clk      | output    | recovered clock, high for Td from the first rising carrier edge of each bit |
| data     | output    | changes on the falling edge of `clk` and is read on its next rising edge |
| cd       | output    | carrier detect: high while a carrier is present; while it is low `clk` and `data` hold still |

Every pattern starts with at least five 1-bits, which align the monoflop from either alignment, and ends with two
more 1-bits, so that the last data bit is read. After the supply rises, the input high-pass and the mirror's gate
filter take several microseconds to settle (section 3.3 of doc/datasheet.rst), which is longer than the preamble.

## 3. Use

Two commands cover the normal work. Both run from the repository's root.

| command     | what it does |
|-------------|--------------|
| `make demo` | simulates the whole circuit at tt on the demod pattern, prints its bit errors and plots carrier, `ckin`, `clk` and `data` into doc/demod_tt.png |
| `make test` | what CI runs: the layout of the five drawn blocks, then side by side the rule measure on them, the project's own tests, `signoff run` on each drawn block's configuration and on signoff/fskd.toml, then the pending list |

The runs outside CI are make targets as well.

| command                  | what it does |
|--------------------------|--------------|
| `make layout`            | draws fskd_limiter, fskd_schmitt, fskd_delay, fskd_comp and fskd_bias with Magic into build/gds/ and plots doc/CELL_layout.png |
| `make rules`             | measures LU.b and the wide-metal spacing on every drawn block (tools/rules.py) |
| `make crossings`         | the shortest benches and demod at the crossings of the ranges, logs in build/crossings/ |
| `make mismatch`          | ber5m and ber2m5 with 10 fixed-seed samples at slow and fast, logs in build/mismatch/ |
| `make powerup CORNER=C`  | the power-up bench at one corner |
| `make noise`             | .noise estimates of the limiter, comparator and mirror at every corner, summary in build/noise/ |
| `make model-ber`         | the model's 10220-bit PRBS-9 records at 5 and 2.5 Mbps with ripple and seeded noise jitter at every corner, and doc/model_margin.png |
| `make model-params`      | rewrites model/fskd_params_tt.svh, the tt parameters that the word logic's testbench reads |
| `make sweep-carrier`     | ber5m and ber2m5 patterns at tt, slow and fast with carriers of 10 to 800 mV peak, each run's bit errors, least margin and largest device voltage, and the range with every bit right, in build/sweep/ |
| `make sweep-ripple`      | the same patterns with 60 to 240 mV of square ripple, kept inside 1.08 to 1.32 V, and the ripple at which bits first fail |
| `make plots`             | doc/td_corners.png and doc/sampling_margin.png from the last `make test` and `make mismatch` |

`make demo` and the plots need gnuplot (Debian's gnuplot-nox). `signoff sim signoff/fskd.toml BENCH --corner tt` runs one bench
at one corner while a block is worked on. The passive crossings use crossings/fskd_crossings.toml, which adds two
corners to signoff/fskd.toml and is kept outside signoff/ so that CI does not take it.

![carrier, ckin, clk and data at tt, from make demo at 343834b with the delay element extracted](doc/demod_tt.png)

## 4. Sign-off

The project needs the `signoff` command, which judges what the project built against the locked rows of the
specification (signoff/fskd.limits.toml, a copy that is never edited). Only a last line of SIGNOFF PASS is signed
off. While rows, cells or faults are still open, the run ends with SIGNOFF OPEN and lists them from
signoff/pending, and any miss that is not listed there ends it with SIGNOFF FAIL.

CI (.ci/run) installs the packages it uses, runs `make test`, and ends with the count of the project's own tests.
The own tests check the bit counter (tools/bitcount.tcl, bit errors and sampling margin) against synthetic records
with known answers, the duty bench against stand-in limiters with a known duty cycle, the comparator's trip bench against stand-in comparators with known delays, and the rule measure
(tools/rules.py) against small layouts drawn at test time, and the sweep summary (tools/sweep.tcl) against small
records. The sign-off plants five faults: a flip-flop clocked on
the wrong edge (caught by demod), a C2 unit wired to vss in the layout (caught by LVS), a reset switch drawn with
a 16 um channel (caught by the model row), a frame that ends one word late and a word logic that ignores the carrier
detect's clear (both caught by the logic testbench). CI's wall time is
recorded below. The run at 3acb6e6 took 2130 s (35.5 minutes) against an aim of 30: 1701 s of rows and 416 s of
planted faults in signoff/fskd.toml, with the block sign-offs, the rule measure and the own tests beside it. The run
before it, of the front-end sources before they were committed in c6f6f86, took 55 minutes; doc/failures.rst
note 9.2 breaks that time down and lists the cuts, none of which judges less: the carrier's phase as a
behavioural source, which let ber2m5 take 0.2 ns steps (note 9.1), cd_quiet at the 1 ns step of its noise source,
the model bench's decks two at a time, and the block sign-offs run beside the whole circuit's. The aim is still
missed by 5.5 minutes (pending list, `ci_wall_time`).

| run                                           | machine | wall time      |
|-----------------------------------------------|---------|----------------|
| `.ci/run` on a clean clone, SIGNOFF OPEN      | 8 cores | 709 s (12 min) |
| `.ci/run` on a clean clone, SIGNOFF OPEN      | 8 cores | 801 s (13 min) |
| `.ci/run` on a clean clone at 9aac3d8, delay element drawn, fskd_delay SIGNOFF PASS, fskd SIGNOFF OPEN | 8 cores | 793 s (13 min) |
| `.ci/run` on a clean clone at 2056f3d, with model, logic and flow, both configurations SIGNOFF PASS | 8 cores | 903 s (15 min) |
| `.ci/run` on a clean clone at 89baeab, 4u/1.6u comparator mirror, empty pending list, both configurations SIGNOFF PASS | 8 cores, a 3-core mismatch run beside it | 1301 s (22 min) |
| `.ci/run` on a clean clone at dc8ca7d, comparator and bias drawn, all four configurations SIGNOFF PASS | 8 cores, alone | 1580 s (26 min) |
| `.ci/run` on a clean clone at 77529f8, start-up device in the bias, all four configurations SIGNOFF PASS | 8 cores, alone | 1559 s (26 min) |
| `.ci/run` on a clean clone at 4e0913f, comparator with six tail units and a 10u/0.5u pair, all four configurations SIGNOFF PASS | 8 cores, alone | 1595 s (27 min) |
| `.ci/run` on a clean clone of the sources of c6f6f86 before they were committed, limiter and Schmitt trigger drawn, carrier detect, all six configurations SIGNOFF PASS, 88 own tests passed | 8 cores, alone | 3308 s (55 min) |
| `.ci/run` on a clean clone at 3acb6e6, the cuts of failure note 9.2, all six configurations SIGNOFF PASS, 89 own tests passed | 8 cores, alone | 2130 s (36 min) |
| `.ci/run` on a clean clone at 62388a3, the same circuits and benches, all six configurations SIGNOFF PASS, 89 own tests passed | 8 cores, the last sweep runs beside it for its first 13 minutes | 2388 s (40 min) |
| `.ci/run` on a clean clone at 389d22a, the same circuits and benches, all six configurations SIGNOFF PASS, 89 own tests passed, 11,694 CPU-seconds (user and system) | 8 cores, alone | 1679 s (28 min) |

The first two runs were of the first cut with every block on its schematic. The third adds the layout, its DRC,
LVS and extracted benches, the duty rows with 30 samples at each corner and two planted faults. It ended with
SIGNOFF OPEN on signoff/fskd.toml because items of signoff/pending were still open. The fourth adds the model
bench, the word logic's benches and flow and the last two faults, and 51 own tests passed. The fifth ran with
`make mismatch` using three cores beside it for most of its time: 75 own tests passed, fskd_delay and fskd ended
with SIGNOFF PASS (28 of 28 spec items, 3 of 3 faults), and its figures equal those of `make test` at 726343e that
the datasheet gives. The commit after it changes only the datasheet, the README and two plots. The sixth adds the
drawn comparator and bias with their own configurations, the range delay and the comparator's bench tests, with
ber5m, demod and power at a 0.2 ns largest time step (ber2m5 stays at 0.1 ns, doc/failures.rst note 7.11): 79 own
tests passed, and fskd_delay, fskd_comp, fskd_bias and fskd ended with SIGNOFF PASS while the pending list names
the open items. The seventh adds the bias's start-up device, with the same counts and verdicts. The eighth has the
comparator with six tail units and a 10u/0.5u pair and the arrays at 12.06 um units, with the same counts and
verdicts. The commit after it changes only the
datasheet, the README and two plots. The ninth adds the drawn limiter and Schmitt trigger with their own
configurations, the carrier detect with its rows and the fault cd_clear_ignored: 88 own tests passed, and all six
configurations ended with SIGNOFF PASS. The tenth has the cuts of failure note 9.2 and one more test of the sweep
summary: 89 own tests passed, and all six configurations ended with SIGNOFF PASS (35 of 35 spec items and 4 of 4
faults on signoff/fskd.toml); its
figures equal those of the ninth within 0.05 ns on the sampling margins, and they are the figures that this
README and the datasheet give. The eleventh ran on the monoflop's new size comments, the own tests' shared judging
proc and sweep2m5's step parameter, with its figures equal to the tenth's; its time is not a measure, because sweep
runs shared the machine. The commits after it change only the datasheet, the README and the pending list.
The twelfth ran at 389d22a, which changes only documents after the eleventh. It took 11,694 CPU-seconds (user
and system, from bash's `time`), within the 12,000 of CI's budget by 2.5 %; its figures were not compared with the
tenth's, and the pending row `ci_wall_time` still gives the tenth's run.

## 5. Files

The repository is laid out as follows.

| folder     | contents |
|------------|----------|
| cells/     | one hand-written subcircuit a file, and fskd_top, which benches include |
| layout/    | the Magic scripts that draw fskd_delay, fskd_comp, fskd_bias, fskd_limiter and fskd_schmitt, their shared drawing procedures, the resistor-layer step and the plot |
| benches/   | ngspice testbenches, the whole-circuit fixture and the timer fixture that they share |
| tools/     | stimulus generator, bit counter, rule measure, model bench, long model records, logic and flow scripts, noise summary, plots, the sweep summary (sweep.tcl) and the supply-step variant runs (step_cause.tcl) |
| model/     | the real-number model, its block-run decks and its testbenches |
| rtl/       | the word logic |
| flow/      | the ORFS configuration and constraints of the word logic |
| noise/     | the configuration of the .noise estimates, run outside CI |
| tests/     | the own tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/   | the configurations of the whole circuit and of each drawn block, the locked limits and the pending list |
| crossings/ | the configuration of the passive crossings, run outside CI |
| sweeps/    | the configuration of the carrier and ripple sweeps to failure, run outside CI |
| doc/       | datasheet, design review table and failure notes |
