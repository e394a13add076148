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

The CPU time of each testbench in run L is given in the table below. Run L is the clean-clone CI run
named in section 5. The times were taken by scripts/cpu_census.py, which samples every process under
the sign-off's folder twice a second and charges its CPU time to the testbench folder it ran in, so a
process shorter than half a second can be missed. The Python tests and the layout ran outside that
folder and are not counted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Testbench or check
     - CPU (min), run L
     - Share
     - Run K (min)
   * - top, 10 transients
     - 198.8
     - 52.9 %
     - 228.7
   * - model, 24 runs
     - 81.9
     - 21.8 %
     - 86.6
   * - trim, 60 samples
     - 66.7
     - 17.8 %
     - 76.6
   * - comparator
     - 6.3
     - 1.7 %
     - 9.5
   * - planted faults (spread and agreement reruns, logic)
     - 6.4
     - 1.7 %
     - 6.9
   * - agree, spread, hd, noise, power, logic
     - 12.8
     - 3.4 %
     - 16.0
   * - tk_comparator (DRC, LVS, extraction, both testbenches)
     - 2.7
     - 0.7 %
     - 2.3
   * - Total counted
     - 375.5
     - 100 %
     - 426.6

The flow's OpenROAD runs in a folder outside the clone and is not in the count. Run L took 52.0
minutes of wall time against 59.1 minutes for run K (commit 7ade612), which still misses the
limit of 45 minutes and the specification's aim of 30. The trim testbench began first and took the
cores for its 60 samples, so the top testbench's ten transients started about 10 minutes into the run
and ran 32 to 36 minutes side by side with the model testbench's runs, which now take two cores each
(section 2), with 12 to 14 simulations on the 8 cores. The top transients ended about 46 minutes in,
and the planted faults' reruns took the last 6 minutes. The CPU of run L over 8 cores is 47 minutes,
so no order of the same work meets 45 minutes: the CPU itself must fall by about a fifth more.

1.1 Run O
---------

The release of run O changed the comparator to an octet input pair with a half-size trim pair and larger
integrating capacitors, gave the DAC a sink loop with about 200 more resistors, and added two
bisections to every trim sample for the trim's reach. Run O, its CI run (section 5), took 103.5
minutes of wall time and 462 CPU-minutes, with a design review's and a record's simulations beside
it (about three more processes). The CPU of each testbench in run O is given in the table below,
from scripts/cpu_census.py.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Testbench or check
     - CPU (min), run O
     - Run L (min)
   * - top, 10 transients
     - 265.3
     - 198.8
   * - model, 24 runs
     - 86.6
     - 81.9
   * - trim, 60 samples
     - 80.4
     - 66.7
   * - comparator
     - 8.6
     - 6.3
   * - planted faults
     - 5.6
     - 6.4
   * - spread, agree, hd, power, noise, logic, DAC loop
     - 12.8
     - 12.8
   * - tk_comparator
     - 2.8
     - 2.7
   * - Total counted
     - 462.2
     - 375.5

The top testbench's ten transients ran from about 23 minutes to about 100 minutes into the run,
with 10 to 14 simulations on the 8 cores, and set the wall time. Its CPU grew by a third with the
larger comparator. The CPU over 8 cores alone is 58 minutes, so the design of this release moves the
sign-off further from its limit.

1.2 Run D
---------

Run D, the CI run of the heavy wait and the two testbench cuts of section 2, took 47.6 minutes of
wall time and 333 CPU-minutes, with the weight-trips record's two simulations beside it for its
minutes 18 to 23. The CPU of each testbench is given in the table below, from scripts/cpu_census.py.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Testbench or check
     - CPU (min), run D
     - Run O (min)
   * - top, 10 transients
     - 151.1
     - 265.3
   * - trim, 60 samples
     - 87.0
     - 80.4
   * - model, 24 runs
     - 68.0
     - 86.6
   * - comparator
     - 6.2
     - 8.6
   * - planted faults
     - 4.8
     - 5.6
   * - spread, agree, hd, power, noise, logic, DAC loop
     - 12.3
     - 12.8
   * - tk_comparator
     - 3.2
     - 2.8
   * - Total counted
     - 332.5
     - 462.2

Run D2, the CI run of commit 8f11443, which also drives the code bits through a buffer's resistance,
took 48.2 minutes of wall time and 349 CPU-minutes with nothing else running: top 159.8, model 79.8,
trim 79.7, comparator 8.3, planted faults 6.3, the short testbenches 12.2 and tk_comparator 2.8
CPU-minutes. Its figures are those of run D to the last digit, and its phases were alike: trim
10.6 minutes, the top transients 27.6 minutes from minute 11.8, and the tail 9 minutes. Each of its
top transients took 15.8 to 16.0 CPU-minutes against 14.8 to 15.3 in run D, although the same deck
of 5.2 us took 0.87 of the time side by side (runs B), so the machine itself ran slower in run D2,
as section 3's note on machines warns.

Each top transient of run D took 14.8 to 15.3 CPU-minutes. The run's phases were set by the order of the
locked rows: the Python tests, the drawn comparator and the start of trait_key took the first 2
minutes, the trim testbench's 60 samples the next 11.6 with the spread and noise runs, the top
testbench's ten transients the next 27.5 beside the model testbench's runs (about 14 simulations on
the 8 cores), and the model's last runs, the controller's flow and the planted faults the last 7.
The CPU over 8 cores alone is 41.6 minutes, so the run can meet 45 minutes only with little
left idle.

1.3 Runs GS and HS
------------------

Run GS, the CI run of the gated input switches, took 52.8 minutes of wall time and 376 CPU-minutes,
and run HS, the CI run of the records commit after it, whose decks are the same, 59.3 minutes and
434 CPU-minutes (scripts/cpu_census.py, started with each run's Python tests, which it does not
count). Both gave the same figures. The input switches now open while the comparator's clock is
high, and no deck, row, sample or step cap changed from run CB. The ten whole-macro transients took
195.9 and 246.4 CPU-minutes against 331.6 in run CB. The same decks differ by about a quarter
between runs GS and HS, and the model testbench, whose decks did not change since run CB, took 70.5,
81.3 and 104.6 CPU-minutes, so most of the spread is the machine's load and speed. The CPU of each
testbench is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Testbench or check
     - Run HS (min)
     - Run GS (min)
     - Run CB (min)
   * - top, 10 transients
     - 246.4
     - 195.9
     - 331.6
   * - trim, 60 samples
     - 74.4
     - 84.6
     - 108.0
   * - model, 24 runs
     - 81.3
     - 70.5
     - 104.6
   * - comparator
     - 9.6
     - 7.2
     - 14.9
   * - planted faults
     - 7.2
     - 5.6
     - 8.3
   * - spread, agree, hd, power, noise, logic, DAC loop
     - 12.0
     - 10.1
     - 17.7
   * - tk_comparator
     - 2.8
     - 2.3
     - 3.5
   * - Total counted
     - 434.2
     - 376.2
     - 588.7

Both runs miss the limit of 45 minutes, and the item stays on the pending list.

1.4 Run CB
----------

Run CB, the CI run of the release before, with always-on input switches, took 81.2 minutes of wall time and 589 CPU-minutes
(scripts/cpu_census.py, started with the run's Python tests, which it does not count). The whole-macro testbench now answers
eight near-margin challenges after its eight challenges, which lengthens each transient from 428 to
580 cycles and adds 56 capped decisions, and it runs the characterisation and an operating point
of each near-margin word at 1.8 V and 27 C as well. Its ten transients took 331.6 CPU-minutes
against 159.8 in run D2. The power testbench now extracts the clock gate with Magic before its
transient, which takes about half a second. It took 146.6 CPU-seconds at tt in run CB, and side by
side with the deck that it replaces it took 0.93 of that deck's CPU (110.9 s against 119.0 s). The
CPU of every testbench in run CB is about a third above run D2's (trim 108.0 against 79.7 and model
104.6 against 79.8 CPU-minutes, on decks that changed only in the DAC), so this machine ran slower than in run D2 or was
more loaded. The CPU of each testbench in run CB is given in the table below, from
scripts/cpu_census.py. The controller's flow runs outside the clone and is not counted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Testbench or check
     - CPU (min), run CB
     - Run D2 (min)
   * - top, 10 transients
     - 331.6
     - 159.8
   * - trim, 60 samples
     - 108.0
     - 79.7
   * - model, 24 runs
     - 104.6
     - 79.8
   * - comparator
     - 14.9
     - 8.3
   * - planted faults
     - 8.3
     - 6.3
   * - spread 4.9, agree 4.5, hd 4.0, power 2.4, noise 1.0, logic 0.8, DAC loop 0.1
     - 17.7
     - 12.2
   * - tk_comparator
     - 3.5
     - 2.8
   * - Total counted
     - 588.7
     - 349

The run misses the limit of 45 minutes
by more than run D2 did, and the item stays on the pending list.

2. What was cut
===============

The measures below cut the sign-off's CPU time with no row, corner, seed, sample count, ``at`` point, tolerance or decision-window cap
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
       above the cap: in run L 37.5 ps at ss_cold against 40 ps and 18.7 ps at tt and ff_hot against
       20 ps in the trim testbench, and 37.3 ps and 18.7 ps in the top testbench.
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
   * - Gated comparator clock
     - The comparator fires only for the counted decisions, 4 warm-up fires before each window of
       calibration and the whole wait of a request: 251 fires of a top transient's 428 cycles where
       all fired (221 of 393 before the heavy request's wait grew from 4 to 9 cycles).
     - It is the product's own sequence. The fires that are left bring the array nodes to their
       clocked level before the counted ones.
   * - Limiter at its cap
     - Four pairs of sines, an eighth of a period apart, hold the step at 0.84 of the cap (median)
       inside each window, against about 0.44 with one pair, and 158 points a 2.5 ns window
       against 272.
     - The longest step is measured after every transient and refused above the cap. The
       time-step records compare the decisions with a finer run.
   * - Parallel copies as one instance
     - The bias's 25 cascode and 25 tail copies and the DAC's 38 replica diodes and 38 sink pairs
       were 164 instances of the unit cell's devices, each evaluated at every iteration. Each group
       is now one instance with m=N, N devices of the cell's size in parallel, and mult=N, which
       gives the kit's mismatch of their whole area. On the first 6 us of the ss_cold top deck,
       seed 1, the CPU time fell from 149.3 s to 107.6 s (0.72) with 7,246 accepted points
       against 7,393 (runs D, section 5). Over whole transients in run L the top testbench took
       0.87 of run K's CPU.
     - Without mismatch the circuit is the same: tests/test_multiplier.py checks that 38 copies
       and one instance with m=38 give the same operating point, and that mult=38 scales the
       kit's mismatch by 1/sqrt(38). With mismatch, one draw at the whole area's sigma has the
       spread of the mean of N draws. The draws of every later instance move, so every seed is
       a new die, and every figure of this release comes from runs on these netlists.
   * - The model testbench's two conditions side by side
     - Each model run simulated its point and its typical condition one after the other; they
       now run in two threads. This cuts no CPU, but the model testbench's last runs no longer
       leave cores idle at the end.
     - Each thread runs the same decks in the same order. The held-code record, whose point
       holds the code found at typical, still runs them in turn.
   * - Noise deck's step
     - The noise deck's transient, which measures the integration time, held its step at 5 ps
       over 15 ns with both arrays and the DAC in the circuit. It now lets the step grow to
       20 ps, the cap of the decision windows at tt and ff: 0.40 of the CPU time.
     - The deck decides nothing. At ss_cold, 0 C and 1.8 V on seed 1 the integration time moved
       from 0.6488 ns to 0.6485 ns and the noise from 0.30419 mV to 0.30424 mV.

   * - Clock source edge
     - The whole-macro testbench drove the kit's clock buffer with a 1 ns ramp, which held the
       buffer in its linear region through every edge, about 27 time points an edge with many
       rejected. The source now ramps in 0.2 ns, as a clock tree delivers a clock, with its
       midpoint where the decision window opens. On the first 5.2 us of the tt deck of seed 1
       (start-up and the first search step, runs B) the iterations fell from 34,296 to 27,446 and
       the rejected points from 1,597 to 1,125 with a 0.1 ns ramp.
     - The comparator still takes its clock from the kit's buffer and clock gate, and the decision
       windows open at the same time after the edge. On tt seeds 1 and 2 of the top testbench every
       code and response bit was unchanged (runs B).
   * - Select, code and flag drivers
     - The co-simulation wrapper drove each of its 82 outputs through a kit buf_2. The 60 select
       lines and 6 flags now take the bridge's 200 ps edge through 1 kOhm, a buf_2's output
       resistance, and so do the 12 code bits after run D, which each drive one of the DAC's own
       bit drivers. Only CAL, CALN and CLK_EN keep a kit cell. The transient's equations fell from
       8,252 to 6,392 with the selects and flags and to 6,020 with the code bits, and the CPU time
       of the same 5.2 us from 135.8 s to 91.2 s (0.67) and then from 70.7 s to 61.3 s (0.87), each
       pair side by side, at the same time points and iterations and the same code (runs B).
     - A select line drives two switch gates, and its charge into the array outputs does not depend
       on the edge's shape. With both changes, the array outputs at the ten requests' reads moved
       by about -0.2 mV in common mode and by at most 0.11 mV apart on tt seeds 1 and 2, and
       every code and bit was unchanged (runs B). The settling record of this release (run SN) was
       made with both.

The heavy request's wait grew from 4 to 9 fired cycles in this release (note on the settling of the
array nodes), which adds 30 fires and 35 cycles to each top transient, and its time is in every
figure below.

3. Same-machine ratios
======================

Machines differ in speed by up to about three times, so the releases are compared by running one
transient of the whole-macro testbench from each side by side on one machine: the operating point of
ss_cold, mismatch seed 1, calibration and the eight requests. The CPU times are given in the table
below (runs A and R, section 5).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Release before (s)
     - This release (s)
     - Ratio
   * - One top transient, ss_cold, seed 1, this release against commit f7cbd5c (runs R2)
     - 1,579
     - 868
     - 0.55
   * - One top transient, ss_cold, seed 1 (runs A, copies merged)
     - 1,523
     - 1,032
     - 0.68
   * - The same before the copies were merged (runs R)
     - 1,548
     - 1,269
     - 0.82
   * - Its first 20 us (start-up and calibration), before the copies were merged (runs R)
     - 803
     - 590
     - 0.73

Runs R2 meet the aim of 0.6, with the octet comparator, the DAC's sink loop and the longer heavy
wait in this release's transient (34.3 us against 30.8 us). Runs A, on a release between, missed it. Before the copies were merged, the first 20 us of both decks were run again with ``rusage all``,
and this release's first 8 us with its accepted time points written out. This release took 32,042
accepted and 6,844 rejected points over the first 20 us against 40,174 and 12,878, at the same CPU
time a point. The points a cycle at ss_cold are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cycle
     - Points
     - Where they fall
   * - No fire (start-up, idle, most of a search step's wait)
     - 72
     - About 25 at each clock edge and 14 at the 5 ns maximum step
   * - Warm-up fire, not counted
     - 123 to 131
     - The regeneration and reset add about 55
   * - Counted fire
     - 252 to 257
     - About 130 in the 4.5 ns window, where the limiter holds the step at 35 ps against the
       40 ps cap

The gated clock removed about 165 fires of the 386, and the limiter halved the points in each
window, but a cycle without a fire still costs two thirds of an uncounted fire of the release before,
at its clock edges. A maximum step of 20 ns took 4 % fewer points and more rejected ones, and a
0.1 ns clock edge more points, so neither was kept then. On this release's netlist a fast edge into
the clock buffer took 5 % fewer accepted points, 30 % fewer rejected ones and a fifth fewer
iterations (runs B, section 2), and it is kept. The windows and the edges are what is left.

4. The parts of the long testbenches
====================================

The parts of the three long testbenches in run L are given below, summed over their runs, from the
census's count by deck.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Testbench
     - Part
     - CPU (min)
   * - top
     - ten transients of calibration and eight requests, 19 to 21 minutes each with 12 to 14
       simulations on the 8 cores (tt 39.8 for two, ss_cold 77.6 for four, ff_hot 80.2 for four)
     - 197.6
   * - trim
     - search, centring and five bisections with the stand-ins (about 49 s a sample)
     - 47.8
   * - trim
     - levels decks with both real arrays, the tie and the DAC (about 15 s a sample)
     - 14.3
   * - model
     - two trim sessions a run (levels and core decks)
     - 51.0
   * - model
     - two noise runs a run, at the 5 ps step of run L
     - 21.3

The top testbench is still half of the sign-off. On the first 6 us of its ss_cold deck (start-up,
the tie and the first search step), replacing the whole DAC by two ideal sources took 0.63 of the
CPU time, and replacing its two switch trees alone by resistors 0.59 over the first 3 us (start-up,
no fires). These runs were diagnostics on the netlist before the copies were merged, not designs:
they say that the DAC's 252 tree switches and 24 bit drivers cost about a third of a transient, and
that a device that only holds its level costs about as much as one that switches. Tried and not kept on the same 6 us: Gear integration (0.85 of the CPU on the netlist
before the copies were merged, 1.20 after), no drain and source series resistance on the cells'
devices (0.97), a larger Newton iteration limit (the same, since the rejected points fail on
truncation error), and a clock with no breakpoints, on which the step went over the clock edges.

5. Runs
=======

- Run HS: ``.ci/run`` on a clean clone of commit 579f057 with an empty HOME, 26 December 2026, with
  scripts/cpu_census.py beside it and nothing else running: SIGNOFF PASS for both configurations
  (trait_key 24 of 24 items), 59.3 minutes (3,559 s).
- Run GS: ``.ci/run`` on a clean clone of commit 29f08ef with an empty HOME, 26 December 2026, with
  scripts/cpu_census.py beside it and the power testbench's corner record running beside it for its
  first minutes: SIGNOFF PASS for both configurations (trait_key 24 of 24 items), 52.8 minutes
  (3,166 s).
- Run CB: ``.ci/run`` on a clean clone of commit bc602af with an empty HOME, 26 December 2026, with
  scripts/cpu_census.py beside it and the power testbench's corner record running beside it for its
  first 8 minutes.

- Run D2: ``.ci/run`` on a clean clone of commit 8f11443 with ../shared beside it and an empty HOME,
  25 December 2026, with scripts/cpu_census.py beside it and nothing else running: SIGNOFF PASS for
  both configurations (trait_key 22 of 22 items), 48.2 minutes (2,894 s).
- Run D: ``.ci/run`` on a clean clone of commit 1e7462a with ../shared beside it and an empty HOME,
  25 December 2026, with scripts/cpu_census.py beside it and, for its minutes 18 to 23, two
  simulations of the weight-trips record: SIGNOFF PASS for both configurations (trait_key 22 of 22
  items), 47.6 minutes (2,855 s).
- Runs R2: the top deck of ss_cold, mismatch seed 1, written by the testbench of commit f7cbd5c and
  by that of this release (the tree of commit 1e7462a), run by hand with ngspice side by side under
  /usr/bin/time on 25 December 2026, with four to six other simulations on the 8 cores. The
  release's transient ended first, so the older one ran its last 12 minutes under a heavier load.
- Runs B: the first 5.2 us of the tt top deck of seed 1, written by the testbench of commit cb1e354,
  run by hand with ``rusage all`` and ``wrdata`` as written, with a 0.1 ns clock ramp into the
  buffer, with a 0.1 ns ramp and no buffer, with bypass off, with Gear integration, with the
  select and flag drivers as resistors and with the code bits too, two to four at a time beside other simulations, 25 December
  2026; the whole tt transient of seed 1 as written and with the 0.1 ns ramp and no buffer; and
  ``signoff sim signoff/trait_key.toml top --corner tt --samples 2`` before and after both changes.

- Run O: ``.ci/run`` on a clean clone of commit 87db9e2 with ../shared beside it and an empty HOME,
  25 December 2026, with scripts/cpu_census.py beside it and a design review's and a record's
  simulations running on the same machine: SIGNOFF PASS for both configurations (trait_key with
  every row met), 103.5 minutes (6,211 s).

- Run L: ``.ci/run`` on a clean clone of commit 7a55874 with ../shared beside it and an empty HOME,
  25 December 2026, with scripts/cpu_census.py beside it and nothing else running: SIGNOFF PASS for
  both configurations (trait_key 19 of 19 rows), 52.0 minutes (3,121 s).
- Run N: ``.ci/run`` on a clean clone of commit f9a71fb in the same way, 25 December 2026, with the
  records of this release running beside it, so its 74.7 minutes are no measure: SIGNOFF PASS for
  both configurations.
- Runs A: the top deck of ss_cold, mismatch seed 1, written by the testbench of commit f7cbd5c and by
  that of commit e918c6c, run by hand with ngspice side by side under /usr/bin/time on 25 December
  2026 while the records of this release (time step, settling, held code, trim curve) shared the 8
  cores with them, 12 to 16 simulations in all.
- Runs D: the first 6 us (and 3 us) of the ss_cold top deck of seed 1, on the netlist before and after
  the copies were merged and with the diagnostic changes of section 4, run by hand with ``rusage
  all``, one to three at a time, on 25 December 2026.
- Run K: ``.ci/run`` on a clean clone of commit 7ade612 with ../shared beside it and an empty HOME,
  24 December 2026, with scripts/cpu_census.py beside it: SIGNOFF PASS for both configurations
  (trait_key 19 of 19 rows), 59.1 minutes. Nothing else ran until its last five minutes, when three
  of its simulations were left and the settling and time-step records were started.
- Runs R: the top deck of ss_cold, mismatch seed 1, written by each release's testbench (commit
  f7cbd5c, and this release's netlist with the clock gate beside tk_core rather than in it, the same
  circuit), run by hand with ngspice side by side under /usr/bin/time on 24 December 2026 while about
  eight other simulations shared the 8 cores. The first 20 us of both were run again the same way
  with ``rusage all``, and this release's first 8 us with ``wrdata`` of OUTA.
- Run J: ``.ci/run`` on a clean clone of commit 1ff5a5c, the release before, 63.6 minutes.
