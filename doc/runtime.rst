.. ------------------------------------------------------------------------
.. runtime.rst  Sign-off run time
.. ------------------------------------------------------------------------

================
Sign-off run time
================

1. Where the time goes
======================

CI runs the Python tests, draws the comparator and signs off both configurations, and the sign-off
of trait_key takes almost all of it. Every testbench that decides on the comparator runs at the
configuration's reltol of 1e-4 with its step held under a cap over each counted decision (20 ps over
2.5 ns at the tt and ff processes, 40 ps over 4.5 ns at ss), and each clock cycle costs a
regeneration's worth of short steps whether it is counted or not. The cost of a testbench is
therefore set by the clock cycles that it simulates and by the number of its capped decisions, and
the whole-macro transient, the trim testbench's bisections and the model testbench's two trim
sessions a run hold most of them.

The CPU time of each testbench in run J is given in the table below. Run J is the clean-clone CI run
named in section 5. The times were taken by scripts/cpu_census.py, which samples every process under
the sign-off's folder twice a second and charges its CPU time to the testbench folder it ran in, so a
process shorter than half a second can be missed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Testbench or check
     - CPU (min)
     - Share
   * - top, 10 transients
     - 278.7
     - 59.4 %
   * - model, 24 runs
     - 86.8
     - 18.5 %
   * - trim, 60 samples
     - 68.0
     - 14.5 %
   * - comparator
     - 12.5
     - 2.7 %
   * - planted faults (spread and agreement reruns, logic)
     - 6.5
     - 1.4 %
   * - agree, spread, hd, noise, power, logic
     - 12.9
     - 2.7 %
   * - tk_comparator (DRC, LVS, extraction, both testbenches)
     - 2.6
     - 0.6 %
   * - Python tests, layout and the rest under the clone
     - 1.3
     - 0.3 %
   * - Total counted
     - 469.4
     - 100 %

The flow's OpenROAD runs in a folder outside the clone and is not in the count. Run J took 63.6
minutes of wall time, which misses the aim of 60 minutes by 3.6 minutes, against 81 to 108 minutes
for the release before. The top testbench's transients start about 13 minutes into the run and take
26 to 29 minutes of CPU each while every core is busy, so they set the end of the run.

2. What was cut
===============

The release before this one took 81 to 108 minutes of wall time on 8 cores. The measures below cut
its CPU time with no row, corner, seed, sample count, ``at`` point, tolerance or decision-window cap
reduced. The first three change what is simulated, and the rest change how.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Measure
     - What it cuts
     - Why no decision changes
   * - Trim search as trials
     - Each search step of the trim testbench simulated the controller's 16 waiting fires and
       8 counted fires (24). It now runs 7 fires, as a bisection trial does, and decides on the last.
     - A transient without noise decides every settled fire alike, and the trial's 7 fires are
       those that the kick's settling needs at ss_cold. The controller's own counts run in the
       whole-macro testbench and the stand-in check.
   * - Predicted brackets
     - The bisections started from fixed brackets (8 mV for the found code, 80 mV for code 31). The
       found code's trip now starts from 3.2 mV about zero, its neighbours from 3.2 mV about it,
       and code 31 from 12.8 mV about its prediction from the found code and the mean step, so 30
       trials find the five trip points where 38 did.
     - The resolutions (0.05 mV and 0.1 mV) are those of before. A trip point at an end of its
       bracket was never crossed, and it fails the run.
   * - Held-code figures outside CI
     - The trim testbench searched a second time at 1.8 V and 27 C for the held code's offset, and
       the model testbench ran a third trim session's held bisection for ``ber_held_pct``. Neither
       figure is judged by a row, so both moved to ``make held``.
     - They gate nothing. The record prints both with the same code as before.
   * - Clocked levels without a cap
     - The trim testbench reads the clocked level of the real array before its last fire, for the
       stand-ins. Those fires were capped like decisions.
     - They are read for a level, not a decision. The levels of two seeds at ss_cold came out the
       same to 0.01 mV with and without the cap.
   * - Step limiter
     - A corner every cap interval held the step over a window, but ngspice restarts at first order
       with a tenth of the step after every breakpoint, so a 4.5 ns window took about 450 time
       points. A gated pair of sines on capacitors of their own now holds the step by truncation
       error (the note on the time step across the comparator's decisions, section 2).
     - The longest step inside every window is measured after each transient and the run fails
       above the cap: 28.7 ps at ss_cold against 40 ps and 15.0 ps at tt and ff_hot against 20 ps in
       the trim testbench.
   * - Device bypass
     - ngspice evaluated every device at every iteration. With bypass it reuses a device's last
       evaluation while its terminal voltages move by less than the convergence tolerance, which
       spares the arrays and the DAC's switch trees between their edges.
     - The tolerances are those of the configuration. The time-step records compare the testbenches
       with runs that evaluate every device at every iteration.
   * - Packed requests
     - The whole-macro testbench left 3 to 4 idle cycles after each response. Each slot now ends
       one cycle after the vote, and the first request follows calibration by one cycle.
     - VALID and RESPONSE are still read one full cycle after the edge that sets them.

3. Same-machine ratios
======================

Machines differ in speed by up to about three times, so each measure was judged by running the
release before and this release side by side on one machine and comparing CPU times. One transient of
the whole-macro testbench (the operating point of ss_cold, mismatch seed 1, calibration and the eight
requests) and one trim sample (ss_cold, seed 1) were run that way, with about 16 simulations sharing
the 8 cores.

The CPU times are given in the table below. The old runs are commit 9810d31 and the new ones commit
0b25c50, started within five minutes of each other on 24 December 2026, and scripts/cpu_census.py
charged each ngspice process to its run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Release before (s)
     - This release (s)
     - Ratio
   * - One top transient, ss_cold, seed 1
     - 2,242
     - 1,682
     - 0.75
   * - One trim sample, ss_cold, seed 1
     - 291
     - 77
     - 0.26

The trim sample meets the aim of a ratio of at most 0.5, and the top transient does not. The top
transient is the product's own sequence: 32 start-up cycles, seven calibration steps of 24 cycles and
eight requests, 371 clock cycles in all (368 before), each with a regeneration, and 105 of them counted under the
cap. The centring step added 24 cycles and 8 counted fires to it, and the split DAC codes 24 devices.
Neither the cycles nor the counted fires can be cut without changing the controller that the
specification describes (8 fires a step, the majority of 7), so the limiter, bypass and the packed
requests are what is left, and they give 0.75. The whole run gains more than that, because the trim
and model testbenches fall to about a quarter.

4. The parts of the long testbenches
====================================

The parts of the three long testbenches in run J are given below, summed over their runs.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Testbench
     - Part
     - CPU (min)
   * - top
     - ten transients of calibration and eight requests, 26 to 29 minutes each (tt 57.1 for two,
       ss_cold 106.1 for four, ff_hot 114.5 for four)
     - 277.7
   * - trim
     - search, centring and five bisections with the stand-ins (about 50 s a sample)
     - 52.2
   * - trim
     - levels decks with the real array and DAC (about 14 s a sample)
     - 14.1
   * - model
     - two trim sessions a run (about 32 s for the levels deck and 50 s for the core deck each)
     - 46.2
   * - model
     - two noise runs a run
     - 28.2
   * - model
     - one-hot characterisation of both arrays at both conditions
     - 5.1

5. Runs
=======

- Run J: ``.ci/run`` on a clean clone of commit 1ff5a5c with an empty HOME, 24 December 2026, with
  scripts/cpu_census.py beside it and nothing else running: SIGNOFF PASS for both configurations,
  63.6 minutes.
- Ratio runs: the release before (commit 9810d31) and commit 0b25c50 side by side on 24 December
  2026, the top deck run by hand and the trim testbench through ``signoff sim``, charged by
  scripts/cpu_census.py.
