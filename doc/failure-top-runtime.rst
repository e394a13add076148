.. ------------------------------------------------------------------------
.. failure-top-runtime.rst  Whole-macro testbench run time
.. ------------------------------------------------------------------------

==============================
Whole-macro testbench run time
==============================

1. Failure
==========

The whole macro at transistor level holds about 1,100 transistors. The first top testbench ran at
about 1 us of circuit time a minute, so the 34 us sequence of calibration and nine requests would
have taken over half an hour for each seed and condition. The sequence left 6 to 10 idle cycles after
each request. The testbench then bought back its run time with a looser transient (reltol 1e-3 and
xtrtol 7), which inverted the comparator at ff_hot (failure-top-calibration.rst), so that setting is
gone.

2. Fix
======

Requests are packed to 16 cycles (4 for the all-zero request and 78 for the one-bit request), and the
transient saves only the nodes that it measures. It runs at the configuration's reltol 1e-4 with the
20 ps step cap over the 97 counted decisions (timestep.rst), which adds about 380 time points a
decision. At ff_hot and ss_cold a run holds two transients in sequence, one at the corner and one at
1.8 V and 27 C for the flipped-bit count.

3. Run time
===========

The runs below shared the machine (8 cores) with 4 to 12 other simulations, so their times are high
and vary from run to run. The table gives the CPU time of one transient.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Run
     - CPU a transient
     - Command
   * - tt, configuration tolerance, no cap
     - 31 min
     - ``signoff sim signoff/trait_key.toml top --corner tt --samples 2 -j 2``, before the cap
   * - ff_hot, with the cap, at the corner
     - 31 min
     - ``signoff sim signoff/trait_key.toml top --corner ff_hot --samples 2 -j 2``
   * - ff_hot, with the cap, at 1.8 V and 27 C
     - over 41 min
     - the same run
   * - RUNTIME_TT

In the ff_hot run both seeds reached the testbench's 90 minute time-out during their second
transient, so the run gave no figure and its first transients were read from their logs
(failure-top-calibration.rst).
