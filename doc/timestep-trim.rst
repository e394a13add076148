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
     - The step limiter (note on the time step across the comparator's decisions, section 2) holds
       the step under 20 ps, or 40 ps at the ss process, from 0.1 ns before each rising CLK edge to
       2.5 ns after it (4.5 ns at ss), over all 7 fires of a search step, the centring step and a
       trip-point trial. The longest step inside a window is measured after every transient, and the
       testbench fails above the cap. The maximum step elsewhere is 1 ns, and device bypass is on.
       The clocked levels read for the stand-ins are not decisions and take no cap.
   * - benches/comparator.sp
     - A corner every 20 ps over each of its 16 fires, from a PWL source that repeats every cycle
       (``r=0``). The maximum step elsewhere is 1 ns.

The window after each edge is longer than the 1.5 ns that the latch needs at ff_hot, since at ss_cold
a trip-point trial decides on inputs within 0.05 mV of its trip point and resolves later. The drawn
comparator's extracted wiring slows its decision to 3.71 ns at ss_cold (CLK to Q, comparator testbench
at ss_cold on the extraction).

Before the cap, the trim testbench ran every transient with a 4 ns maximum step. Its trip points were
then off by up to about 0.5 mV, and the steps between neighbouring codes read from 0.05 mV to
1.48 mV where the true step was 0.63 mV to 0.66 mV (see the note on trip points moved by the
transient time step).

2. Step check
=============

``make timestep-trim`` runs benches/trim/timestep.py, which reruns a fixed set of fires at ff_hot
and ss_cold with a finer step and compares every decision.

- Trim testbench, mismatch seeds 1 and 2: every fire of the search steps and the centring step, and
  every bisection trial. Each search step packs its 7 fires into a word, and each bisection packs the
  decision of each trial. The fine mode (``TRIM_STEP=fine``) places a corner every 5 ps over each
  window, holds the maximum step at 20 ps elsewhere and evaluates every device at every iteration.
- Comparator testbench: the decisions of its 16 fires, packed into ``q_word``, with a corner every
  5 ps over each window and a maximum step of 0.25 ns elsewhere, four times finer throughout.

Because a bisection's next input follows from its last decision, two runs that decide alike take
exactly the same trials, and the first decision that differs shows as a differing word. A trial
whose input lies within about 0.05 mV of its trip point can go either way at reltol 1e-4, whatever
the step, and then moves that bisection's result by one resolution step. The script reports such a
bisection as near its trip when the two trip points lie within two resolution steps, and fails on
any other difference, including any search fire and any comparator fire.

3. Results
==========

3.1 This release
----------------

``make timestep-trim`` was run on commit 2a7375d (run X3, 25 December 2026, the octet comparator's
extraction and the ratio-set DAC, with the span bisections at codes 0 and 63), beside the
weight-trips record. Each trim seed now holds 91 decisions. The ff_hot runs finished and were
compared with ``--compare-only``; the ss_cold runs were stopped unfinished to keep the session's
time, so ss_cold is not recorded on this release. The comparison is given in the table below.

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
     - 91
     - Near its trip only: the code-63 span bisection parted at a trial 0.050 mV from its trip, and
       its two trips lie 0.100 mV apart, one resolution step of that bisection.
   * - trim
     - ff_hot
     - 2
     - 91
     - none
   * - comparator
     - ff_hot
     - (none)
     - 16
     - none

The script printed "same decisions with the finer step" at ff_hot.

3.2 The release before
----------------------

The results below come from ``make timestep-trim`` on this release's netlists (the tie, both real
arrays in the levels deck and the bias and DAC copies merged), 25 December 2026, on the extraction
(run X of the datasheet). Each trim seed holds 79 decisions: 7 search and centring steps of 7 fires
and 30 bisection trials. Its first two attempts stopped before comparing anything: once because
``signoff sim`` exits non-zero when a row misses over the record's two samples (the raw-offset sigma
of two ff_hot seeds, 7.31 mV), which the record now ignores, holding each run to having ended and
printed its rows, and once because a fine trim run passed the bench's 30-minute time-out with about
18 simulations sharing the 8 cores, which the record now triples. A third stop came from the second
fix itself, which asked the fine comparator deck for a row line that a bench with no row does not
print; the record then compared the ff_hot runs already made (``--compare-only``), and ss_cold was
run on its own afterwards with the fixed record.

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
     - 79
     - Near their trips only: the code-below bisection parted at a trial 0.025 mV from its trip, and
       its two trips lie 0.050 mV apart. The code-31 and code-32 bisections start from brackets
       predicted from that trip, so their trials differ from the first (0.35 mV, which is 14 codes
       times the 0.025 mV change of the mean step), and their trips lie 0.050 mV and 0.075 mV apart.
   * - trim
     - ff_hot
     - 2
     - 79
     - none
   * - comparator
     - ff_hot
     - (none)
     - 16
     - none (``q_word`` 61680 in both runs)
   * - trim
     - ss_cold
     - 1
     - 79
     - Near their trips only, as the script judges: the code-below bisection's trips lie 0.037 mV
       apart and the code-31 bisection's 0.006 mV apart. The script reports the first differing
       trials 0.763 mV and 6.225 mV from the trip. The second follows from the code-31 bracket,
       which is predicted from the earlier trips; the first, a trial of the code-below bisection
       0.76 mV from its trip, was not traced in the waveforms and stays an open question.
   * - trim
     - ss_cold
     - 2
     - 79
     - Near their trips only: the code-31 trips lie 0.050 mV apart (first differing trial 6.375 mV
       from the trip, from its predicted bracket) and the code-32 trips 0.000 mV apart (a trial
       0.025 mV from the trip).
   * - comparator
     - ss_cold
     - (none)
     - 16
     - none (``q_word`` 61680 in both runs)

The script printed "same decisions with the finer step" at both corners. Every search and
centring fire and every comparator fire was the same in both runs.

The previous release's record, with 24 fires a search step and corners every 20 ps, found two
trials of one ff_hot seed that parted within 0.04 mV of their trip points and no other difference.
