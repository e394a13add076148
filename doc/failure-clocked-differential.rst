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

On the release before, with input switches that stayed on through every fire, the testbench at
ff_hot (run NB) gave one flipped bit on seed 2: 0x0ab8f6a4af61aac, with a model margin of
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

3. Fix
======

The input switches of tk_inmux are 0.42/0.35 low-threshold pfets whose gates take the comparator's
gated clock, so they are open while the comparator decides and resets. Each input decides on the
sample held on its 200 fF capacitor, and the reset edge returns the charge that the rising edge
took from the same capacitor, so the kick no longer reaches the array nodes. In run P1 the clocked
differential of every one of the eight words lay within 0.06 mV of the settled one. The whole-macro
testbench now prints each near-margin word's shift (clocked less settled, both from the transistors),
and the datasheet gives its largest value at each corner (section 9).

The same switches were tried on the release before for the clocked array level (note on the clocked
array level moved by the comparator kick, section 4) and set aside for their settling four cycles
after a select change. A heavy request now fires through a 9-cycle wait before its vote.

4. Trim gain with held inputs
=============================

With the inputs held, the rising CLK edge pulls each held gate down through the input pair's gate
charge by more than it did through always-on switches, so the input pair integrates at a lower
common mode than the trim pair, whose gates sit on 1 pF. The trim gain measured from the span rose
by about 6 % at ss_cold, 3.5 % at tt and 1.5 % at ff_hot, and the trim testbench on 20 seeds a
corner (run V1) gave steps next to the found code of up to 1.025 mV at ss_cold and 1.0125 mV at
ff_hot against 1.0 mV, with the reach at least 25.67 mV. The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Change
     - Worst step (mV)
     - Worst reach (mV)
   * - Gated switches alone (run V1, 60 seeds)
     - 1.025
     - 25.67
   * - 200 fF MIM hold capacitor beside each input (run H2, 20 seeds at tt, 4 at ss_cold)
     - 0.9625
     - 24.09
   * - Sink and copy resistor units of the DAC from 56 um to 58 um (run S1, the six worst seeds of run V1)
     - 0.9625
     - 24.80

The hold capacitors bring the gain back, but they sit before the DAC and the comparator in the
netlist and change every seed's comparator and DAC draw, and four new dies at ss_cold already
reached 24.09 mV against the 24 mV limit. The longer sink and copy units lower the string current,
and so the step and the reach, by 3.4 % on the same dies, which leaves the gain that the held inputs
give at ss_cold to the reach.

5. Runs
=======

- Run NB: ``signoff sim signoff/trait_key.toml top --corner ff_hot --samples 2`` on the release
  before, with the near-margin words added to the testbench, 26 December 2026.
- Runs P0 and P1: the transient of section 2 on the signoff netlists of run NB's seed 2, P0 with
  those netlists and P1 with the gated tk_inmux in their place, 26 December 2026.
- Run V1: ``signoff run signoff/trait_key.toml`` on the tree with the gated switches and the DAC
  unchanged, 26 December 2026, beside other simulations.
- Run H2: ``signoff sim signoff/trait_key.toml trim --corner tt,ss_cold,ff_hot --samples 20`` with
  200 fF hold capacitors in tk_inmux, stopped after 20 tt and 4 ss_cold seeds.
- Run S1: the trim testbench on run V1's netlists of seeds 10, 11, 18 and 19 at ss_cold and 10 and 20
  at ff_hot, with the lengthened sink and copy units.
