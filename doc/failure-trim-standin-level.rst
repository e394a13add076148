.. ------------------------------------------------------------------------
.. failure-trim-standin-level.rst  Stand-in level against the clocked arrays
.. ------------------------------------------------------------------------

=====================================================
Trim testbench: stand-in level against clocked arrays
=====================================================

1. Failure
==========

The check of the trim testbench's stand-ins against the real blocks (run of
``CORNERS=tt,ss_cold,ff_hot SAMPLES=2 CORES=6 scripts/standin.sh`` on the drawn comparator) gave a gap
of 0.306 mV on ss_cold seed 2 against the 0.3 mV allowed. The stand-ins put both inputs at the
operating point of array A (926.9 mV), while the real deck's trip point was taken at 917.0 mV on both
array outputs.

2. Cause
========

Two effects moved the real arrays' level away from the stand-ins' level.

- In the real deck the bench current moves OUTA onto OUTB at the trip point, so the trip is taken at
  array B's level. Arrays A and B of one die differ by several millivolts (the array spread). On
  this seed, with the comparator firing and INN on OUTB, OUTA sat at 929.4 mV and OUTB at 917.0 mV.
- While the comparator fires, the kick through the multiplexer is rectified by the array's output,
  so the clocked level just before a rising CLK edge differs from the operating point. On the same
  seed the clocked level of OUTA was 6.0 mV above its operating point with both inputs on OUTA and
  2.5 mV above it with INN on OUTB. The linear stand-ins do not rectify.

The trimmed offset moves with the input common mode, by about 0.026 mV a millivolt at code 22 at
ss_cold. A stand-in run at this seed with its common level lowered by 12.7 mV moved its trip point
from -0.047 mV to about +0.32 mV, against +0.259 mV with the real blocks.

3. Fix
======

The trim testbench's levels deck now fires the real comparator on the real array for four cycles in
each mode and reads OUTA just before the last rising edge. The testbench first runs one trial with the
stand-ins, reads their own level at the same instant, and moves their common source by the difference,
once with both inputs on OUTA before the search and once with INN on OUTB before the trip points. The
stand-in check feeds the stand-ins with the real deck's clocked levels in the same way, taking OUTB's
level in operation because its trip is taken there. The level of the real array settles within 0.1 mV
by the third fire at ss_cold.

After the fix the stand-ins on ss_cold seed 2 gave +0.266 mV at code 22, 0.007 mV from the real blocks.
The results of every seed are in the note on the trim testbench stand-ins against the real blocks.
