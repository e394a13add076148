.. ------------------------------------------------------------------------
.. failure-trim-centring.rst  Centred trim residual in operation
.. ------------------------------------------------------------------------

====================================
Centred trim residual in operation
====================================

1. Failure
==========

The centring step keeps the nearer of the search's code c and c + 1 by firing the comparator with the
trim half-way between them. In calibration that leaves every die within half a step of its trip point.
In operation the found code's trip point should then lie within half a step of zero, but the trim
testbench measured more on some seeds. In run J (section 3) the worst of 60 dies, ss_cold seed 12,
kept code 27, which trips at -0.675 mV with a step of 0.688 mV (0.98 of a step), while code 26 trips
at +0.013 mV. The search there had ended at 26, and the centring fires read low, so the controller
moved to 27. Over the 20 seeds of each corner the worst figures were 0.49 of a step at tt, 0.98 at
ss_cold and 0.65 at ff_hot, and the offset after trim stayed at or below 0.675 mV.

2. Cause
========

Calibration decides with both comparator inputs on OUTA, and operation with INN on OUTB. Every fire
kicks the inputs, and the array output rectifies the kick, so the clocked level of OUTA sits above its
operating point. With both inputs on one node that node takes both kicks, and its clocked level is
higher than in operation: 1650 mV against 1638 mV at ff_hot, 1266 mV against 1259 mV at tt and 929 mV
against 925 mV at ss_cold (the trim testbench's ``vcm_clocked_cal_mv`` and ``vcm_clocked_op_mv``). The
comparator's offset moves with its common mode through the mismatch of its input pair, so each die
carries an offset that calibration sees and operation does not, or the reverse. At ss_cold seed 12
the calibration crossing lies between codes 26.5 and 27 and the operating one at 26.02, a difference
of 0.33 mV to 0.67 mV. The half step itself lies 0.45 to 0.54 of the way between the codes at the
comparator, because the trim pair's two sides differ in gm (design review, R36). Where the trip point lies close to the half step, that difference decides
which code is nearer in operation. The residual is therefore bounded by half a step plus the
difference between the two modes' offsets, not by half a step.

3. Fix and runs
===============

Calibration now holds the operating common mode. The input multiplexer keeps INP on OUTA and INN on
OUTB in every mode, and for calibration a tie of 112 Ohm at ss_cold (41 Ohm at tt) joins OUTA and
OUTB, so each node carries its own array's load and kick while the comparator sees zero. The trim
testbench models the same: both real arrays and the tie in its levels deck, and stand-ins that carry
the die's all-selected differential through the search. Over 20 seeds at ss_cold, before the CI run,
the found code's trip point came within 0.033 to 0.448 of a step, and the offset after trim within
0.325 mV.
In run K, ``.ci/run`` on a clean clone of commit 7ade612, the worst figures over the 20 seeds of
each corner were 0.43 of a step at tt, 0.45 at ss_cold and 0.52 at ff_hot, against the 0.65 that a
half step and the half step's own error allow, and the offset after trim was at most 0.325 mV at
every corner. The item has left the pending list.

The figures of section 1 come from run J, ``.ci/run`` on a clean clone of commit 1ff5a5c,
24 December 2026, whose trim testbench prints ``trim_centring`` (the found code's trip point over the
step) for every seed.
