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

With input switches that stay on through every fire, as in this release, the testbench at ff_hot
(run NB) gave one flipped bit on seed 2: 0x0ab8f6a4af61aac, with a model margin of
+3.55 mV (+3.34 mV at 1.8 V and 27 C), answered 1 at ff_hot and 0 at 1.8 V and 27 C, with +1.04 mV
and +0.86 mV at the comparator. Across the sixteen near-margin words of both seeds, the differential
read at the comparator before the fourth counted fire sat between -5.49 mV and +2.86 mV from the
model.

2. Cause
========

A transient of the core without the controller (runs P0 and P1: ff_hot, seed 2, code 32, the
clock enabled, each word held for 16 cycles and read 30 ns into the 14th) compared the clocked
OUTA - OUTB with the settled one of the same word, clock low. The table below gives three of the
eight words that were used to show the fault on seed 2.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Word
     - Settled (mV)
     - Clocked, switches always on (mV)
     - Clocked, switches gated (mV)
     - Shift, gated (mV)
   * - 0x8fa9f5cccd008ae
     - +3.238
     - +0.012
     - +3.233
     - -0.005
   * - 0x4e59dc5c2a62f31
     - +3.326
     - +1.084
     - +3.305
     - -0.021
   * - 0x6e2957043953e4f
     - +3.555
     - +1.251
     - +3.532
     - -0.023

With always-on switches the clocked differential of the eight words sat 0.64 mV to 3.23 mV below
the settled one. The comparator's reset edge pushes each array node up through the input pair's gate
charge, and a subthreshold node relaxes from an upward step only through its tails at their fixed
current (note on the clocked array level moved by the comparator kick). Each node still carries
part of the step when the next fire starts, and how much depends on its own selected cells'
current, so the two arrays keep different parts of the kick and the differential moves with the
challenge and the corner. Calibration closes the tie between OUTA and OUTB and cannot trim it out.

3. Attempts
===========

The fault is not mended in this release, and the near-margin flipped-bits row stands on the pending list. The
attempts are given below.

The first attempt made the input switches of tk_inmux 0.42/0.35 low-threshold pfets whose gates take
the comparator's gated clock, so they are open while the comparator decides and resets. Each input
then decides on the sample held on its 200 fF capacitor, and the reset edge returns the charge that
the rising edge took from the same capacitor, so the kick no longer reaches the array nodes. In run
P1 the clocked differential of each of the eight words lay within 0.06 mV of the settled one, and
the sign-off run of that tree (run V1) kept every near-margin bit at tt and ff_hot, with shifts of at
most 0.11 mV against up to 5.5 mV from the model in run NB. The same switches had been tried on the
release before for the clocked array level (note on the clocked array level moved by the
comparator kick, section 4).

With the inputs held, however, the rising CLK edge pulls each held gate down through the input
pair's gate charge by more than it did through always-on switches, so the input pair integrates at
a lower common mode than the trim pair, whose gates sit on 1 pF. The trim gain measured from the span
rose by about 6 % at ss_cold, 3.5 % at tt and 1.5 % at ff_hot, and run V1 gave steps next to the
found code of up to 1.025 mV at ss_cold and 1.0125 mV at ff_hot against the 1.0 mV row, with the
reach at least 25.67 mV. The two further attempts are listed below with the first.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Change
     - Worst step (mV)
     - Worst reach (mV)
   * - Gated switches alone (run V1, 60 seeds)
     - 1.025
     - 25.67
   * - With a 200 fF MIM hold capacitor beside each input (run H2, 20 seeds at tt, 4 at ss_cold)
     - 0.9625
     - 24.09
   * - With the DAC's sink and copy resistor units lengthened from 56 um to 58 um (run RC, 55 seeds)
     - 1.0125
     - 24.84

The hold capacitors bring the gain back, but they sit before the DAC and the comparator in the
netlist, so every seed's comparator and DAC draw changed, and four new dies at ss_cold already
reached 24.09 mV against the 24 mV reach limit. The longer sink units lower the step and the reach
by 3.4 % on the same dies, and the worst seeds of run V1 fell to 0.81 mV to 0.96 mV (run S1), but the
sign-off run of that tree (run RC) gave 1.0125 mV on seed 12 at ss_cold, which had given 0.925 mV
with the larger step. That seed's search starts next to its trip. Seven fires of one trial at its
code-33 trip point decided 1101001 with the testbench's step cap and 1110000 with the step held at
5 ps (runs M1), and two inputs 0.09 mV apart gave the same first five decisions, so the fires near the
trip carry about 0.1 mV of memory from one fire to the next, and the bisected step moves by as much.
That memory is not traced.

4. What is open
===============

The gated switches remove the cause but leave the trim step with no margin at ss_cold, where the
bisection's own spread is about 0.1 mV. Tracing the fire-to-fire memory, or a hold capacitance that
keeps the seeds' draws (placed after the comparator in the netlist), are the next steps. The
testbench prints each near-margin word's clocked differential less its settled one, both from the
transistors, and the datasheet gives the largest at each corner (section 6).

5. Runs
=======

- Run NB: ``signoff sim signoff/trait_key.toml top --corner ff_hot --samples 2`` on commit eb1d616,
  with the near-margin words added to the testbench, 26 December 2026.
- Runs P0 and P1: the transient of section 2 on the signoff netlists of run NB's seed 2, P0 with
  those netlists and P1 with the gated tk_inmux in their place, 26 December 2026.
- Run V1: ``signoff run signoff/trait_key.toml`` on the tree with the gated switches and the DAC
  unchanged, 26 December 2026, beside other simulations. Its trim, tt and ff_hot whole-macro
  figures are quoted; it was stopped before its ss_cold whole-macro transients ended.
- Run H2: ``signoff sim signoff/trait_key.toml trim --corner tt,ss_cold,ff_hot --samples 20`` with
  200 fF hold capacitors in tk_inmux, stopped after 20 tt and 4 ss_cold seeds.
- Run S1: the trim testbench on run V1's netlists of seeds 10, 11, 18 and 19 at ss_cold and 10 and 20
  at ff_hot, with the lengthened sink and copy units.
- Run RC: ``.ci/run`` on a clean clone of commit 18fb50a (gated switches, lengthened sink units),
  26 December 2026, stopped after the trim testbench's 60 seeds (55 with figures) once seed 12 at
  ss_cold had missed.
- Runs M1: one trial of seven fires at code 33 of run RC's seed 12 at ss_cold, at -0.8875 mV and
  -0.80 mV, with the trim testbench's step cap and with the step held at 5 ps, 26 December 2026.
