.. ------------------------------------------------------------------------
.. failure-clocked-differential.rst  Clocked differential moved by the kick
.. ------------------------------------------------------------------------

================================================
Clocked array differential moved by the kick
================================================

1. Failure
==========

The specification requires each seed's bits at every corner to equal its own typical bits wherever
the model's margin exceeds 3 mV. The whole-macro testbench's eight fixed challenges rarely have a
margin between 3 mV and 4.5 mV, so the testbench now also answers eight near-margin challenges on
each seed, the first eight words of a fixed random stream whose model margin lies between 3 mV and
4.5 mV, with the same sign, both at the point and at 1.8 V and 27 C. The rows
``function_near_margin`` and ``function_near_margin_model`` hold their flipped bits and model
misses to zero at every corner.

With input switches that stayed on through every fire, the testbench at ff_hot
(run NB) gave one flipped bit on seed 2: 0x0ab8f6a4af61aac, with a model margin of
+3.55 mV (+3.34 mV at 1.8 V and 27 C), answered 1 at ff_hot and 0 at 1.8 V and 27 C, with +1.04 mV
and +0.86 mV at the comparator. Across the sixteen near-margin words of both seeds, the differential
read at the comparator before the fourth counted fire sat between -5.49 mV and +2.86 mV from the
model.

2. Cause
========

A transient of the core without the controller (runs P0, P1 and P2: ff_hot, seed 2, code 32, the
clock enabled, each word held for 16 cycles and read 30 ns into the 14th) compared the clocked
OUTA - OUTB with the settled one of the same word, clock low. The table below gives three of the
eight words that were used to show the fault on seed 2, with the input switches always on (P0) and
opened by the comparator clock at 0.42/0.35 (P1) and at 2/0.35 (P2).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Word
     - Settled (mV)
     - Clocked, always on (mV)
     - Clocked, gated 0.42/0.35 (mV)
     - Clocked, gated 2/0.35 (mV)
   * - 0x8fa9f5cccd008ae
     - +3.238
     - +0.012
     - +3.233
     - +3.476
   * - 0x4e59dc5c2a62f31
     - +3.326
     - +1.084
     - +3.305
     - +3.466
   * - 0x6e2957043953e4f
     - +3.555
     - +1.251
     - +3.532
     - +3.701

With always-on switches the clocked differential of the eight words sat 0.64 mV to 3.23 mV below
the settled one, and with the gated switches within 0.06 mV (0.42/0.35) and -0.04 mV to +0.24 mV
(2/0.35) of it. The comparator's reset edge pushes each array node up through the input pair's gate
charge, and a subthreshold node relaxes from an upward step only through its tails at their fixed
current (note on the clocked array level moved by the comparator kick). Each node still carries
part of the step when the next fire starts, and how much depends on its own selected cells'
current, so the two arrays keep different parts of the kick and the differential moves with the
challenge and the corner. Calibration closes the tie between OUTA and OUTB and cannot trim it out.

3. Fix
======

The input switches of tk_inmux are low-threshold 2/0.35 pfets whose gates take the comparator's
gated clock, so they are open while the comparator decides and resets. Each input then decides on
the sample held on the comparator's 200 fF input capacitor, and the reset edge returns the charge
that the rising edge took from the same capacitor, so the kick no longer reaches the array nodes.
The comparator, its layout and the DAC are unchanged, so every seed keeps its dies. The whole-macro
testbench at ss_cold and ff_hot (run GT) and the CI run (run GS) kept every near-margin bit on both
seeds at every corner, with the clocked differential at most 0.46 mV from the settled one.

The held inputs raise the trim gain, by about 6 % at ss_cold and less at the other corners, which
lifts the reach at ss_cold, where it was lowest (24.01 mV in run CB, 25.48 mV in run G6 on the same
20 seeds). The width of the switches sets how far the step next to the found code spreads at
ss_cold. The table below gives the worst figures of the trim testbench, 20 seeds a corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Input switches
     - Step, ss_cold (mV)
     - Step, ff_hot (mV)
     - Reach, ss_cold (mV)
   * - Always on, 2/0.35 (base run T0, run CB at ff_hot)
     - 0.925
     - 0.975
     - 24.01
   * - Gated, 0.42/0.35 (run G7 at ss_cold, 17 seeds with figures; run V1 at ff_hot)
     - 1.025
     - 1.0125
     - 25.94
   * - Gated, 2/0.35 (run G6)
     - 0.9625
     - 0.9625
     - 25.48

The step next to the found code is the larger of two differences of bisected trip points, and at
ss_cold it spreads more than at the other corners. On one die of the attempt with 400 fF hold
capacitors below (seed 13 at ss_cold), the same bisections read 1.0125 mV with the testbench's
40 ps step cap, 0.775 mV with a 20 ps cap and 0.9625 mV with a 5 ps corner every window (runs F4),
while the reach stayed within 0.05 mV, so a finer step does not narrow that spread. Its cause at
ss_cold is not traced. With the 0.42/0.35 switches, 3 of the 20 seeds of run G7 also failed their
bisection at code 0, whose trip point fell below its bracket, and gave no figures.

4. Attempts
===========

Four attempts came before the fix, each with input switches gated by the comparator clock.

- Gated 0.42/0.35 switches (runs P1 and V1). The clocked differential of the eight words of
  section 2 lay within 0.06 mV of the settled one, and every near-margin bit held at tt and ff_hot,
  but the step next to the found code reached 1.025 mV at ss_cold and 1.0125 mV at ff_hot.
- The same switches with 200 fF MIM hold capacitors added in tk_inmux (run H2). They sit before the comparator and the DAC
  in the netlist, so every seed's draws changed, and four new dies at ss_cold reached 24.09 mV.
- The gated 0.42/0.35 switches with the DAC's sink and copy units lengthened from 56 um to 58 um
  (run RC). The step still reached 1.0125 mV on seed 12 at ss_cold.
- Gated 0.42/0.35 switches with the comparator's input capacitors drawn at 10 by 20 um and
  10 by 26 um, about 400 fF and 530 fF (runs A4 and A5). The larger capacitors bring the trim gain
  back down at ss_cold, so the reach fell to 23.95 mV and 23.09 mV, and the step still reached
  1.0125 mV at 400 fF. Each new drawing also reorders the extracted comparator, which changes every
  seed's comparator draws.

5. Runs
=======

- Run NB: ``signoff sim signoff/trait_key.toml top --corner ff_hot --samples 2`` on commit eb1d616,
  with the near-margin words added to the testbench, 26 December 2026.
- Runs P0, P1 and P2: the transient of section 2 on the signoff netlists of run NB's seed 2, P0
  with those netlists, P1 and P2 with the gated tk_inmux at 0.42/0.35 and at 2/0.35 in their
  place, 26 December 2026.
- Run V1: ``signoff run signoff/trait_key.toml`` on the tree with the gated switches and the DAC
  unchanged, 26 December 2026, beside other simulations. Its trim, tt and ff_hot whole-macro
  figures are quoted; it was stopped before its ss_cold whole-macro transients ended.
- Run H2: ``signoff sim signoff/trait_key.toml trim --corner tt,ss_cold,ff_hot --samples 20`` with
  200 fF hold capacitors in tk_inmux, stopped after 20 tt and 4 ss_cold seeds.
- Run RC: ``.ci/run`` on a clean clone of commit 18fb50a (gated switches, lengthened sink units),
  26 December 2026, stopped after the trim testbench's 60 seeds (55 with figures) once seed 12 at
  ss_cold had missed.
- Run T0: ``signoff sim signoff/trait_key.toml trim --corner ss_cold --samples 20`` on commit
  a6ba886 (always-on switches), 26 December 2026.
- Runs A4 and A5: the trim testbench at ss_cold and ff_hot, 20 seeds each, with the gated
  0.42/0.35 switches and the comparator's input capacitors drawn at 10 by 20 um and 10 by 26 um,
  26 December 2026.
- Runs F4: seeds 2, 3 and 13 of run A4 at ss_cold, again with a 20 ps step cap, and seeds 2 and 13
  with the 5 ps corners of ``TRIM_STEP=fine``, 26 December 2026.
- Run G7: the trim testbench at ss_cold, 20 seeds, with the gated 0.42/0.35 switches and the
  comparator of commit a6ba886, 26 December 2026.
- Run G6: ``signoff sim signoff/trait_key.toml trim --corner ss_cold,ff_hot --samples 20`` with the
  gated 2/0.35 switches of this release, 26 December 2026.
- Run GT: ``signoff sim signoff/trait_key.toml top --corner ff_hot,ss_cold --samples 2`` with the
  gated 2/0.35 switches of this release, 26 December 2026.
- Run GS: ``.ci/run`` on a clean clone of commit 29f08ef with an empty HOME, 26 December 2026:
  SIGNOFF PASS for trait_key with every row met.
