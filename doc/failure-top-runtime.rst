.. ------------------------------------------------------------------------
.. failure-top-runtime.rst  Whole-macro testbench run time
.. ------------------------------------------------------------------------

==============================
Whole-macro testbench run time
==============================

1. Failure
==========

The whole macro at transistor level holds about 1,400 transistors, with the controller's 60 select
drivers. The first top testbench ran at about 1 us of circuit time a minute, so the 31 us sequence of
calibration and nine requests took over half an hour for each seed and condition. It then bought back
its run time with a looser transient (reltol 1e-3 and xtrtol 7), which inverted the comparator at
ff_hot (see the note on the whole-macro calibration inverted at ff_hot), so that setting went. At the
configuration's reltol 1e-4 with the step capped over every counted decision, one transient on the
drawn comparator took 57 minutes of CPU at tt, and a run at ff_hot or ss_cold holds two.

2. Cause
========

Two settings of ngspice, neither of them a tolerance, cost most of that time. The Sparse solver is
ngspice's default, and the KLU solver factors the same matrices faster on a netlist of this size. The
XSPICE bridges of the controller's co-simulation lower the truncation factor trtol from ngspice's 7
to 1, which triples the time points between decisions, where nothing is judged.

3. Fix
======

Requests are packed to 16 cycles (4 for the all-zero request and 78 for the one-bit request), and the
transient saves only the nodes that it measures. It runs at the configuration's reltol 1e-4 with the
step capped over the 97 counted decisions, and it sets ``.options klu xtrtol=7``. The note on the time
step across the comparator's decisions (sections 2 and 3) gives the measured effect of both options on
the first 7 us, 0.53 of the CPU time with the same decisions, and the record that compares the
result with a finer run at ff_hot and ss_cold.

4. Run time
===========

The runs below shared the machine (8 cores) with other simulations, so their times are high and vary
from run to run. The table gives the CPU time of one transient, which the testbench prints.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Run
     - CPU a transient
     - Command and design
   * - tt, no cap, Sparse, trtol 1
     - 31 min
     - ``signoff sim signoff/trait_key.toml top --corner tt --samples 2 -j 2``, schematic comparator
       and first DAC
   * - ff_hot, 20 ps cap, Sparse, trtol 1
     - 31 min, and over 41 min at 1.8 V and 27 C
     - ``signoff sim signoff/trait_key.toml top --corner ff_hot --samples 2 -j 2``, same design. Both
       seeds reached the testbench's 90 minute time-out in their second transient
   * - tt, 20 ps cap, Sparse, trtol 1
     - 57 min
     - ``signoff sim signoff/trait_key.toml top --corner tt -j 2``, drawn comparator and the replica
       DAC with its 1.0 uA sink, with 11 to 13 other simulations on the machine
   * - ss_cold, 40 ps cap, KLU, xtrtol 7
     - 26 min
     - ``signoff sim signoff/trait_key.toml top --corner ss_cold,ff_hot -j 4``, drawn comparator and
       the 1.5 uA sink, with 12 to 18 other simulations on the machine
   * - ff_hot, 20 ps cap, KLU, xtrtol 7
     - 28 min
     - the same run
   * - tt, ss_cold and ff_hot, final design
     - 30 min at tt, 28 to 29 min at ss_cold and ff_hot
     - ``.ci/run`` on a clean clone, with the other testbenches of CI and low-priority records on the
       machine
   * - tt, ss_cold and ff_hot, final design, another machine
     - 40 to 41 min at tt, 37 to 39 min at ss_cold and ff_hot
     - run H of the datasheet: ``.ci/run`` on a clean clone of commit 4d03f10, with only the other
       testbenches of CI on the machine (load average 12 on 8 cores while the top testbench ran)

4. The clock edge and the controller's output buffers
=====================================================

With the octet comparator each transient again took about 26 CPU-minutes (run O of the note on
sign-off run time). Two parts of the testbench itself, not of the macro, caused a large share of it.
The clock source ramped in 1 ns into the kit's clock buffer, which then sat in its linear region
through every edge and took about a fifth of the Newton iterations and a third more rejected points.
The co-simulation wrapper drove every controller output through a kit buf_2, 78 of them on lines
whose only loads are switch gates, the DAC's own bit drivers or a pin, and they held a fifth of the
circuit's equations. The source now ramps in 0.2 ns with its midpoint where the decision window
opens, and those lines take the bridge's edge through a buffer's 1 kOhm output resistance. Every
code and bit stayed the same, each transient took 15 to 16 CPU-minutes in runs D and D2, and the
whole-macro time-step record gave the same 77 decisions with a finer step (run X2).
