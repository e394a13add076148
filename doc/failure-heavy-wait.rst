.. ------------------------------------------------------------------------
.. failure-heavy-wait.rst  Heavy request voting before its node settled
.. ------------------------------------------------------------------------

=============================================
Heavy request voting before its node settled
=============================================

1. Failure
==========

A request of 8 or more set bits waited 4 cycles and fired the comparator only in the last 4 before
its vote. The settling record of the octet comparator (run SL) found its OUTA - OUTB still moving by
1.54 mV at ss_cold and 1.07 mV at ff_hot over the seven counted fires, against the 0.3 mV that the
light requests keep.

2. Cause
========

The select step moves an 8-cell node by tens of millivolts, and the node closes only about half its
distance to the clocked level each cycle (0.53 at ss_cold, 0.50 at ff_hot, where the kick's level
also builds up once the clock starts). Four cycles leave a few percent of the step.

3. Fix
======

HEAVY_WAIT is 9 cycles, and the comparator fires through the whole wait of every request. The
settling record then gave 0.062 mV at ss_cold and 0.051 mV at ff_hot (run SN, note on the settling of
the array nodes), and an 8-bit response takes 16 cycles against 11. Another 8-bit challenge, on
seed 1 at ss_cold in the weight-trips testbench, still drifted by 0.59 mV at its trip point (run
WT3), so the item stays on the pending list as ``heavy-settling`` until that is traced.
