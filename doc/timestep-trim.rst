.. ------------------------------------------------------------------------
.. timestep-trim.rst  Time step of the trim and comparator testbenches
.. ------------------------------------------------------------------------

================================================
Time step of the trim and comparator testbenches
================================================

1. Steps in use
===============

Both testbenches run at the configuration's reltol of 1e-4 and set no other tolerance. Their steps
across the comparator's decisions are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Testbench
     - Time step
   * - benches/trim/trim.py
     - A bench-only PWL source (Vstep into 1 kOhm) has a corner every 20 ps from 0.1 ns before each
       rising CLK edge to 4.5 ns after it, over all 24 fires of a search step and all 7 fires of a
       trip-point trial. The maximum step elsewhere is 1 ns.
   * - benches/comparator.sp
     - The same 20 ps window at every one of its 16 fires, from a PWL source that repeats every cycle
       (``r=0``). The maximum step elsewhere is 1 ns.

The window after each edge is longer than the 1.5 ns that the latch needs at ff_hot, since at ss_cold
a trip-point trial decides on inputs within 0.05 mV of its trip point and resolves later. The drawn
comparator's extracted wiring slows its decision to 3.66 ns at ss_cold (CLK to Q, comparator testbench
at ss_cold on the extraction), so both windows were widened from 2 ns to 4.5 ns once the testbenches
simulated the extraction. The step check below was run on the schematic comparator with the 2 ns
window. On the extraction and the final DAC, the comparator testbench's part of the check was run
again at ff_hot and ss_cold (the check's own comparator functions, called from a short script), and
its 16 fires gave ``q_word`` 61680 with the finer step and without it at both corners. The whole
check, ``python3 benches/trim/timestep.py --corners ff_hot ss_cold --samples 2 -j 2``, was then run
on the extraction and printed "same decisions with the finer step": seeds 1 and 2 at ff_hot and the
comparator at both corners differed nowhere, and at ss_cold three bisections of seeds 1 and 2 parted
at trials 0.016 mV from their trip points, which moved those trip points by 0.031 mV at most.

Before this, the trim testbench ran every transient with a 4 ns maximum step. Its trip points were
then off by up to about 0.5 mV, and the steps between neighbouring codes read from 0.05 mV to
1.48 mV where the true step was 0.63 mV to 0.66 mV (see the note on trip points moved by the
transient time step).

2. Step check
=============

``make timestep-trim`` runs benches/trim/timestep.py, which reruns a fixed set of fires at ff_hot
and ss_cold with a finer step and compares every decision.

- Trim testbench, mismatch seeds 1 and 2: the search at the nominal condition (held code), the
  search at the corner and every bisection trial. Each search step packs all 24 fires into a word,
  and each bisection packs the decision of each trial. The finer step (``TRIM_STEP=fine``) places a
  corner every 5 ps over each window and holds the maximum step at 20 ps elsewhere.
- Comparator testbench: the decisions of its 16 fires, packed into ``q_word``, with a corner every
  5 ps over each window and a maximum step of 0.25 ns elsewhere, four times finer throughout.

Because a bisection's next input follows from its last decision, two runs that decide alike take
exactly the same trials, and the first decision that differs shows as a differing word.

3. Results
==========

The results below come from ``make timestep-trim`` and its pieces, run on the committed testbenches
(trim samples 1 and 2 of ``--samples 2``, the comparator deck once a corner). A search step holds 24
fires and a bisection trial one read decision, so each trim seed at ff_hot or ss_cold holds 335
decisions (12 search steps and 47 trials).

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 12 56

   * - Testbench
     - Corner
     - Seed
     - Decisions
     - Differing with the finer step
   * - trim
     - ff_hot
     - 1
     - 335
     - Two trials of the raw-offset bisections: code 31 parted at a trial 0.04 mV from its trip
       point (trip points 2.539 mV and 2.461 mV), code 32 at its last trial (1.836 mV and
       1.852 mV). Every search fire agreed.
   * - trim
     - ff_hot
     - 2
     - 335
     - none
   * - trim
     - ss_cold
     - 1
     - 335
     - none
   * - comparator
     - ff_hot
     - (none)
     - 16
     - none (``q_word`` 61680 in both runs)
   * - comparator
     - ss_cold
     - (none)
     - 16
     - none (``q_word`` 61680 in both runs)

A trial whose input lies within about 0.05 mV of its trip point can go either way at reltol 1e-4,
whatever the step, and then moves that bisection's result by one resolution step. The script reports
such a bisection as near its trip when the two trip points lie within two resolution steps, and
fails on any other difference, including any search fire and any comparator fire. With the 4 ns
step of the earlier testbench, trip points moved by up to 0.5 mV.

The records above were made before the trim testbench's stand-ins followed the array's clocked level
(note on the stand-in level against the clocked arrays). That change adds one trial at a fixed code
before the search and one before the trip points, whose level is read and not decided, and it moves
the stand-ins' common level by a few millivolts. The step check was not run again with it.
