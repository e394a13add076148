.. ------------------------------------------------------------------------
.. failure-trim-first-fires.rst  Trim decisions read before the kick settled
.. ------------------------------------------------------------------------

=================================================
Trim decisions read before the input kick settled
=================================================

1. Failure
==========

At ss_cold the trim testbench's search counted its 8 fires from the operating point at each trial
code, and its bisection read Q after the third fire. The decision changed over those fires. For
seed 2 at ss_cold the search words of two steps read 00011111 and 00001111 (first fire first), so
the count, and with it the code, depended on how many fires came before the drift ended.

2. Cause
========

The comparator kicks INP and INN at every rising CLK edge, and at the array's 0.92 V common mode
the mux pfet switches settle that kick slowly and unevenly, so it is rectified into a shift of the
input level. For seed 2 at code 35, sampled just before each rising edge, the shift was as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30

   * - Fire
     - CAL high, INP - INN (mV)
     - CAL low, 1.00 mV applied, INP - INN (mV)
   * - 1
     - 0.00
     - 1.00
   * - 2
     - -0.15
     - 0.76
   * - 3
     - 1.36
     - 2.12
   * - 4
     - 2.00
     - 2.73
   * - 5
     - 2.22
     - 2.88
   * - 6
     - 2.24
     - 2.94
   * - 7
     - 2.25
     - 2.95
   * - 16
     - 2.31
     - 2.96

The shift settles within about six fires. The controller clocks the comparator all the time, so in
the macro every counted fire comes after the 16-cycle wait and sees the settled shift. The
testbench started every transient from the operating point and read the first fires instead. The
settled shifts differ by about 0.3 mV between calibration and operation, since INN passes XMNA in
one and XMNB in the other, and that part is a true calibration error of the macro.

3. Fix
======

Each search step of the trim testbench now fires 16 times at the trial code, as the controller's
wait does, and counts the next 8. Each bisection trial reads Q after the seventh fire, where the
shift is within 0.01 mV of its settled value in the run above.
