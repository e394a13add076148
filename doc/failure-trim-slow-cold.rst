.. ------------------------------------------------------------------------
.. failure-trim-slow-cold.rst  Trimmed offset miss at the slow, cold corner
.. ------------------------------------------------------------------------

==============================================
Trimmed offset miss at the slow, cold corner
==============================================

1. Failure
==========

With the input capacitors of the comparator in place, the trim testbench meets both offset rows at
tt and ff_hot, but at ss_cold 9 of 20 seeds leave more than the specification's 1.2 mV after trim.
The results over 20 seeds are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 20 22 20

   * - Corner
     - Raw offset sigma (mV)
     - Trimmed offset, largest (mV)
     - Trim step (mV)
   * - tt
     - 4.07
     - 0.72
     - 0.73 to 0.82
   * - ss_cold
     - 4.25
     - 2.87
     - 0.63 to 1.80
   * - ff_hot
     - 4.94
     - 0.80
     - 0.63 to 0.73

2. Causes
=========

The trim step exceeds 1.0 mV at ss_cold. The DAC step is 4.0 mV there, and the trim gain rises to
about 0.29 from 0.175 at tt, because the input pair sits at the array common mode of 0.93 V with
little overdrive while the taps stay near 0.78 VDDA. The earlier gain figures were taken with the
inputs at VDDA - 0.54 V, which is 1.08 V at ss_cold.

The decision also drifts over the first fires at a fixed code. For seed 18 at code 28 with CAL high,
the first three fires decide 0 and the rest 1. Sampled at each rising CLK edge, INP rises from
0.920 V to 0.932 V and INP - INN from 0 to 2.4 mV within about five cycles, while the source stays
at 0.920 V. At 0.93 V the mux pfet switches have little gate drive and settle the kick of each fire
too slowly and unevenly, so the kick is rectified into a shift of the input level. The two inputs
pass different switches (XMP and XMNA in calibration, XMP and XMNB in operation), so the shift is
partly differential and differs between the modes. The search counts 8 fires and a trip-point
trial reads the third, so they see different shifts.

3. Trials
=========

The calibration error of seed 18, found as in the kickback note with three fires a trial, was
0.85 mV with the drawn mux switches, 0.50 mV with 4/0.15 switches and -0.42 mV with 1.68/0.35
pfet_01v8_lvt switches. Neither removes the drift, so the kick itself must be reduced at ss_cold.

4. Open points
==============

The row stays missed at ss_cold. The trim gain must be brought under about 0.25 at ss_cold, for
example by biasing the trim pair nearer the input common mode or by a shorter string segment with a
wider span. The input kick must settle within a cycle at 0.93 V, for example with lower-resistance
mux switches together with a smaller tail swing. Each change must be checked again at all three
corners with 20 seeds.

5. Closing
==========

Three changes close the row. The DAC's window now hangs from a replica of the array's common mode, so
the trim pair sits near the input pair's common mode at every corner (see the note on the trim step
across corners). The trim testbench caps its time step over each decision and reads its decisions
after the input kick has settled (see the notes on trip points moved by the time step and on trim
decisions read before the kick settled). The switches of tk_inmux are low-threshold pfets, which
removed the calibration error of up to 2.5 mV that remained at ss_cold (see the note on the
calibration error from the input multiplexer).

The results over 20 seeds are given below, from
``signoff sim signoff/trait_key.toml trim --corner CORNER --samples 20 -j 3 --out build/trim_CORNER``.
The trim step is the larger of the steps from the found code to its two neighbours, and the held
offset is that of the code found at 1.8 V and 27 C with the same process and seed.

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 18 16 18

   * - Corner
     - Raw offset sigma (mV)
     - Trimmed offset, largest (mV)
     - Trim step (mV)
     - Trim gain
     - Held-code offset, largest (mV)
   * - tt
     - 2.84
     - 0.67 (seed 8)
     - 0.48 to 0.80
     - 0.146 to 0.174
     - 0.67 (seed 8)
   * - ss_cold
     - 2.52
     - 0.77 (seed 1)
     - 0.48 to 0.70
     - 0.126 to 0.156
     - 1.38 (seed 7)
   * - ff_hot
     - 3.79
     - 0.52 (seed 1)
     - 0.39 to 0.67
     - 0.134 to 0.170
     - 3.53 (seed 14)

No seed keeps more than 1.2 mV at any corner, and the step stays under 1.0 mV. The raw offset sigma
fell from 4.25 mV to 2.52 mV at ss_cold, since the rectified kick of the old switches added to it.
