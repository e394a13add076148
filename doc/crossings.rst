.. ------------------------------------------------------------------------
.. crossings.rst  Short testbenches at the corner crossings
.. ------------------------------------------------------------------------

=========================================
Short testbenches at the corner crossings
=========================================

1. Crossings
============

The specification's ranges allow four crossings beyond the three sign-off corners. ``make crossings``
(scripts/crossings.sh) runs the shortest testbench of each block at each of them: spread (40 seeds),
power, dac, comparator and noise. It then runs the trim testbench on 8 seeds at the two crossings
where the DAC's step is largest, ss_cold_high and ff_res_high (design review R23). The crossings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 20

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_res_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_res_high
     - ff
     - 1.8 V
     - 27 C
     - high

2. Results
==========

The figures below come from one run, ``CORES=3 TRIM_SAMPLES=8 nice -n 5 scripts/crossings.sh``, on the
final design (drawn comparator, DAC with its 1.5 uA sink), at low priority beside CI. In that run three
of the eight trim samples at ss_cold_high reached the testbench's 30-minute time-out, and the next
trim run then reused their folder, so the trim at ss_cold_high was run again on its own (the same
``signoff sim`` command as in the script, with ``-j 3`` and its own ``--out``). The script now gives
every run its own folder. The limits named are the sign-off corners' own, applied here as a check.

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 19 19

   * - Testbench and figure
     - ss_cold_high
     - ff_hot_low
     - ss_res_low
     - ff_res_high
   * - spread, sigma of the all-60 differential (at least 4 mV)
     - 5.96 mV
     - 5.80 mV
     - 5.91 mV
     - 5.91 mV
   * - power, analog supply (at most 40 uW)
     - 28.9 uW
     - 21.6 uW
     - 23.8 uW
     - 25.8 uW
   * - dac, differential step
     - 6.40 mV
     - 5.06 mV
     - 4.87 mV
     - 6.58 mV
   * - dac, cycles to settle within 0.1 mV, and the error at the first counted fire
     - 15, 0.062 mV
     - 7, 0.010 mV
     - 8, 0.011 mV
     - 15, 0.064 mV
   * - comparator, decision errors (0) and CLK to Q
     - 0, 1.61 ns
     - 0, 1.63 ns
     - 0, 1.95 ns
     - 0, 1.36 ns
   * - noise, input-referred (at most 0.7 mV)
     - 0.301 mV
     - 0.369 mV
     - 0.320 mV
     - 0.334 mV
   * - trim, offset after trim (at most 1.2 mV), 8 seeds
     - 0.828 mV
     - not run
     - not run
     - 0.609 mV
   * - trim, step over the codes in use (at most 1.0 mV), 8 seeds
     - 0.734 mV to 0.922 mV
     - not run
     - not run
     - 0.828 mV to 1.047 mV

Every block worked at every crossing, and every row checked there was met. The trim step at
ff_res_high reached 1.047 mV on one seed of eight (seed 2), over the 1.0 mV that design review R7
allows at the sign-off corners, while its offset after trim stayed at 0.609 mV or less. The res-high
DAC step (6.58 mV) meets the largest trim gain of the ff process there, as finding R23 estimated. The
case is listed on the pending list (``crossings``), and its fix is that of ``trim-span``, a step set
by a resistor ratio rather than by the absolute res_high_po value. The DAC at ss_cold_high and
ff_res_high settles in 15 cycles, one cycle inside the controller's 16-cycle wait.

These trim runs were made before the trim testbench's stand-ins followed the array's clocked level
(note on the stand-in level against the clocked arrays). The trim testbench was therefore run again at
the two crossings with the clocked levels, on commit 7630af2, with the crossings' configuration of
scripts/crossings.sh and ``signoff sim build/xtrim/crossings.toml trim --corner CORNER --samples 8 -j 4``.
At ss_cold_high the offset after trim was 0.078 mV to 0.828 mV and the step 0.734 mV to 0.922 mV. At
ff_res_high the offset after trim was 0.109 mV to 0.609 mV and the step 0.828 mV to 1.016 mV, again
on seed 2, so the step still exceeds the 1.0 mV of design review R7 there, by 0.016 mV.
