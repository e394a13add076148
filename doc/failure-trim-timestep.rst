.. ------------------------------------------------------------------------
.. failure-trim-timestep.rst  Trip points moved by the transient time step
.. ------------------------------------------------------------------------

==============================================
Trip points moved by the transient time step
==============================================

1. Failure
==========

With the replica-referenced DAC in place, the trim testbench at ss_cold (seed 1) gave a trim step
of 1.29 mV between the found code and its neighbour, while the step between codes 31 and 32 was
0.70 mV. The DAC's taps at every code were evenly spaced, so the comparator's response to the trim
had to be uneven, or the measurement was.

2. Cause
========

Every transient of the testbench ran at the configuration's reltol of 1e-4 with a 4 ns maximum
step. The trip points of codes 34 to 41 were bisected to 0.02 mV on the testbench's own core deck of
seed 1 at ss_cold, with INN on OUTB and Q read after the third fire, once with that step and once
with the step held at 20 ps throughout. The table below gives the step from each code to the next.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28

   * - Codes
     - 4 ns maximum step (mV)
     - 20 ps throughout (mV)
   * - 34 to 35
     - 1.48
     - 0.66
   * - 35 to 36
     - 0.05
     - 0.64
   * - 36 to 37
     - 0.94
     - 0.64
   * - 37 to 38
     - 0.21
     - 0.66
   * - 38 to 39
     - 0.60
     - 0.66
   * - 39 to 40
     - 1.07
     - 0.63
   * - 40 to 41
     - 0.63
     - 0.64

With the coarse step, single trip points were off by up to about 0.5 mV. The latch regenerates with
a time constant of tens of picoseconds, and a step of nanoseconds across the decision lets the
integration error decide near the trip point. The uneven steps of the trimmed-offset miss at
ss_cold, up to 1.80 mV, were measured this way.

3. Fix
======

A PWL source on its own resistor now places a corner every 20 ps from 0.1 ns before each rising CLK
edge until 2 ns after it, where the latch has resolved, and the maximum step elsewhere is 1 ns.
On the same deck, this step gave trip points within 0.012 mV of the 20 ps run with a 4 ns maximum
outside the windows, and identical ones with 1 ns. The step check of the note on the trim
testbench's time step compares every decision of two seeds with a finer step.
