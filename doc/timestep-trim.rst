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
       rising CLK edge to 2 ns after it, over all 24 fires of a search step and all 7 fires of a
       trip-point trial. The maximum step elsewhere is 1 ns.
   * - benches/comparator.sp
     - The same 20 ps window at every one of its 16 fires, from a PWL source that repeats every cycle
       (``r=0``). The maximum step elsewhere is 1 ns.

The window after each edge is longer than the 1.5 ns that the latch needs at ff_hot, since at ss_cold
a trip-point trial decides on inputs within 0.05 mV of its trip point and resolves later.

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
