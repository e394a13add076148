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
testbench measured more on some seeds. At ff_hot, seed 1, the found code trips at +0.375 mV with a
step of 0.575 mV (0.65 of a step), while the next code would trip at -0.20 mV. At ss_cold, seed 1,
the figure was 0.52 of a step (+0.375 mV against -0.35 mV). Both runs are named in section 3.

2. Cause
========

Calibration decides with both comparator inputs on OUTA, and operation with INN on OUTB. Every fire
kicks the inputs, and the array output rectifies the kick, so the clocked level of OUTA sits above its
operating point. With both inputs on one node that node takes both kicks, and its clocked level is
higher than in operation: 1650 mV against 1638 mV at ff_hot, 1266 mV against 1259 mV at tt and 929 mV
against 925 mV at ss_cold (the trim testbench's ``vcm_clocked_cal_mv`` and ``vcm_clocked_op_mv``). The
comparator's offset moves with its common mode through the mismatch of its input pair, so each die
carries a small offset that calibration sees and operation does not, or the reverse. At ff_hot seed 1
it is at least 0.09 mV. Where the trip point lies close to the half step, that difference decides
which code is nearer in operation. The residual is therefore bounded by half a step plus the
difference between the two modes' offsets, not by half a step.

3. Fix and runs
===============

None in this release. The centring step halves the worst residual against the uncentred search, whose
bound was a whole step plus the same difference, and the offset after trim stays far inside its
1.2 mV limit. A calibration that holds the operating common mode, for example one that ties the two
array outputs together while each comparator input keeps its own array, would keep each node's kick as
in operation. That changes the multiplexer and the controller, was not simulated, and is left to a
later release. The item stands on
the pending list as ``trim-centring``, with the worst figure over the CI run's seeds.

The figures above come from ``signoff sim signoff/trait_key.toml trim --corner ff_hot --samples 2``
and ``--corner ss_cold --samples 2`` on commit 0b25c50, 24 December 2026, and the trim testbench
prints ``trim_centring`` (the found code's trip point over the step) for every seed of CI.
