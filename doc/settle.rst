.. ------------------------------------------------------------------------
.. settle.rst  Settling of the array nodes in the macro
.. ------------------------------------------------------------------------

=============================
Settling of the array nodes
=============================

1. Record
=========

Every request starts from the all-selected state with the comparator clock stopped. At START the
controller changes SELN to the challenge and fires the comparator through the wait, 9 cycles for a
request of 8 or more set bits and 64 cycles for a light one, and then counts seven fires. The
settling record (``make settle``) measures how far OUTA - OUTB still moves by then, and whether the
tie's turn-off charge has left the nodes when the first request follows calibration directly. It
gates no row.

The record runs the whole macro with its controller at seed 1, at ss_cold and at ff_hot. Each corner
has two transients from reset, each with three requests. The first request starts on the first cycle
with BUSY low, and the last repeats the first word long after the tie has opened. The requests are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Transient
     - First request
     - Second request
     - Third request
   * - Heavy
     - 8 bits (cells 20 to 27), cycle 215
     - Weight 2 (cells 17 and 41), cycle 229
     - 8 bits, cycle 303
   * - Light
     - Weight 1 (cell 17), cycle 215
     - Weight 4 (cells 3, 17, 29, 41), cycle 289
     - Weight 1, cycle 363

OUTA - OUTB and TRIMP - TRIMN are read 1 ns before every counted rising edge. The figures and their
aims are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Figure
     - Definition
     - Aim
   * - First-fire gap
     - OUTA - OUTB at the first counted fire of the first request, less the same at the third
       request of the same word (88 cycles later for 8 bits, 148 cycles for one bit)
     - at most 0.1 mV
   * - Drift over a vote
     - Range of OUTA - OUTB over the seven counted fires of one request
     - at most 0.3 mV
   * - Trim hold spread
     - Range of TRIMP - TRIMN over the 42 counted fires of both transients
     -
   * - Longest step
     - Longest time step inside a decision window
     - at most 40 ps (ss), 20 ps (ff)

2. Figures of this release
==========================

The controller of this release waits 9 cycles before an 8-bit vote, with the comparator fired
through the wait (section 3). The table below gives run SN, on that controller, beside run SL, which
was made on the same circuit with the 4-cycle wait and the testbench's earlier clock source and select
drivers (note on sign-off run time), and run U, on the comparator and DAC of the release before.
Figures are in mV.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - ss_cold, SN
     - ff_hot, SN
     - ss_cold, SL
     - ff_hot, SL
     - ss_cold, U
     - ff_hot, U
   * - First-fire gap, 8 bits
     - 0.000
     - 0.001
     - 0.005
     - 0.009
     - 0.001
     - 0.009
   * - First-fire gap, one bit
     - 0.007
     - 0.002
     - 0.003
     - 0.004
     - 0.002
     - 0.004
   * - Drift, weight 1 (two requests)
     - 0.102 and 0.099
     - 0.064 and 0.063
     - 0.068 and 0.073
     - 0.077 and 0.091
     - 0.047 and 0.058
     - 0.059 and 0.046
   * - Drift, weight 2
     - 0.010
     - 0.011
     - 0.026
     - 0.020
     - 0.023
     - 0.049
   * - Drift, weight 4
     - 0.017
     - 0.066
     - 0.006
     - 0.083
     - 0.012
     - 0.033
   * - Drift, 8 bits (two requests)
     - 0.062 and 0.064
     - 0.051 and 0.048
     - 1.540 and 1.547
     - 1.068 and 1.057
     - 1.15 and 1.15
     - 0.64 and 0.62
   * - Trim hold spread
     - 0.005
     - 0.010
     - 0.020
     - 0.026
     - 0.011
     - 0.077
   * - Longest step in a window (ps)
     - 37.3
     - 18.7
     - 37.4
     - 18.6
     -
     -

With the 9-cycle wait the 8-bit votes drift by 0.05 mV to 0.06 mV, as the estimate of section 3
gave, and every vote of both corners stays within a third of the 0.3 mV aim. The weight-trips
testbench's 8-bit challenge of seed 1 at ss_cold, on other cells, drifted by 0.70 mV to 0.74 mV over
its counted fires after the same wait in all four of its trials, and that of seed 2 by 0.03 mV (run
WT2, note on the comparator trip point against the challenge's weight). That is not traced, so the
record stands for its own word only. The light requests'
controller timing did not change, so their figures in runs SN and SL differ only through the
testbench's clock source and select drivers, by at most 0.034 mV.

In run SL the tie's charge was gone well before the first request, and every light vote stayed
within a third of its aim. The 8-bit votes drifted by 1.5 mV at ss_cold and 1.1 mV at ff_hot, a third
and two thirds more than in run U. Both 8-bit requests of a corner give the same OUTA - OUTB at every counted fire
(within 0.014 mV), because each starts from the all-selected state.

OUTA - OUTB at the seven counted fires of the 8-bit requests of run SL is given in the table below,
in mV.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - OUTA - OUTB, first 8-bit request
   * - ss_cold
     - -30.978, -31.719, -32.115, -32.317, -32.425, -32.485, -32.517
   * - ff_hot
     - -27.965, -28.497, -28.768, -28.914, -28.971, -29.016, -29.033

3. Drift of an 8-bit request
============================

The heavy transient at ss_cold was run again with the array nodes, the comparator inputs and the
selects written out (run SD). Its counted fires agree with run SL within 0.01 mV. With every cell
selected OUTA - OUTB is -4.62 mV. After the select change it approaches -32.59 mV, and its
distance from that value falls by a factor of 0.53 every cycle: 20.6 mV before the first warm-up
fire, 10.8 mV, 5.7 mV and 3.0 mV before the other three, and 1.6 mV before the first counted fire. That
is a time constant of about 125 ns. The node is not slewing but still settling from the select
step, and at the first counted fire, about 4.5 cycles after the change, 5.6 % of the 28 mV step is
left.

Whether the clock takes part was found on the weights testbench's circuit, with the selects moved
from all 60 to cells 20 to 27 on a falling edge and the comparator clock started with the change
(as the controller does), running before it, or stopped (runs SX, seed 1). The counted fires are the
5th to the 11th rising edge after the change. The table below gives the distance of OUTA - OUTB from
its final value at the first and last counted fire, and the drift, in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 16 16 16

   * - Corner
     - Clock
     - Final value
     - First fire
     - Last fire
     - Drift
   * - ss_cold
     - Started at the change
     - -32.59
     - 1.571
     - 0.033
     - 1.537
   * - ss_cold
     - Running before
     - -32.59
     - 1.614
     - 0.034
     - 1.580
   * - ss_cold
     - Stopped
     - -30.64
     - 1.166
     - 0.032
     - 1.134
   * - ff_hot
     - Started at the change
     - -29.05
     - 1.066
     - 0.017
     - 1.049
   * - ff_hot
     - Running before
     - -29.05
     - 0.360
     - -0.023
     - 0.476
   * - ff_hot
     - Stopped
     - -26.52
     - 0.254
     - -0.011
     - 0.290

The testbench's first case reproduces the macro's counted fires within 0.05 mV and its drift
within 0.02 mV at both corners. At ss_cold it makes no difference whether the clock starts with the
change or runs before it, and the node settles at 0.51 to 0.56 a cycle even with the clock stopped.
At ff_hot the node alone settles faster, but the clocked level builds up over the first fires. The
common mode of OUTA and OUTB rises by 29 mV in about five cycles, through the one-sided relaxation
of the reset kick described in the note on the clocked array level moved by the comparator kick.
The clocked differential exceeds the unclocked one by 2.5 mV, and that part settles with the build-up,
at 0.50 a cycle.

The smallest fix is a longer HEAVY_WAIT in the controller, with the comparator fired through the
whole wait as in a light request. The controller as built keeps the clock stopped for the first
HEAVY_WAIT - WARMUP_FIRES cycles of the wait, which at ff_hot would start the build-up only 4 fires
before the vote. The table below gives the figures of the first case of runs SX with the vote moved
later, in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - HEAVY_WAIT
     - ss_cold, first fire from final
     - ss_cold, drift
     - ff_hot, first fire from final
     - ff_hot, drift
   * - 4 (built)
     - 1.571
     - 1.537
     - 1.066
     - 1.049
   * - 6
     - 0.436
     - 0.427
     - 0.272
     - 0.267
   * - 7
     - 0.230
     - 0.225
     - 0.136
     - 0.133
   * - 8
     - 0.121
     - 0.118
     - 0.069
     - 0.068
   * - 9
     - 0.063
     - 0.062
     - 0.036
     - 0.035

A wait of 7 cycles meets the 0.3 mV drift aim on seed 1 at both corners, and 9 cycles puts the first
counted fire within 0.1 mV of the final value. The residue scales with the select step, so a die
whose 8-bit differential lies twice as far from its all-selected one needs one cycle more. A wait of
9 cycles lengthens an 8-bit response from 11 to 16 cycles. The controller now waits 9 cycles and
fires the comparator through the wait of every request, and run SN (section 2) confirms the estimate
in the macro.

4. What was not run
===================

The record was run at seed 1 only, at ss_cold and ff_hot. No other 8-bit word, no heavier challenge
and no tt corner was simulated in the macro. Waits other than 4 and 9 cycles are estimates from the
testbench's circuit at seed 1. Run SD covers ss_cold only.

5. Runs
=======

- Run SN: ``make settle`` with the 9-cycle wait, the 0.2 ns clock source and the resistive select
  drivers (the tree committed with this note), 25 December 2026, beside other simulations.
- Run SL: ``make settle`` on commit cb1e354, 25 December 2026, with ``-j 1`` in place of ``-j 2``
  beside other simulations. It took 43.7 minutes of wall time and 72.9 CPU-minutes (heavy
  transients 12.7 minutes at ff_hot and 16.9 minutes at ss_cold, light transients 19.4 minutes and
  24.0 minutes).
- Run SD: the heavy deck of run SL at ss_cold with more nodes saved and written out, and with the
  shorter windows and 20 ps step cap of the ff decks, 15.7 minutes.
- Runs SX: the circuit of the weights testbench (arrays, bias, DAC at code 32, input multiplexer with
  the tie open, comparator behind its clock gate, latch) with the mismatch of seed 1 of run WL
  (note on the clocked array level moved by the comparator kick), three clock cases at ss_cold and
  ff_hot, 40 fires after the select change, 11.4 minutes for the six transients.
- Run U: ``make settle`` on the netlists of the release before (seed 1, ss_cold and ff_hot),
  25 December 2026.
