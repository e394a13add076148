.. ------------------------------------------------------------------------
.. weight-trips.rst  Comparator trip point against the challenge's weight
.. ------------------------------------------------------------------------

===================================================
Comparator trip point against the challenge's weight
===================================================

1. Method
=========

Calibration trims the comparator with every cell selected, and a request then selects only the cells
of its challenge. The weights record shows that the arrays' clocked level moves with the weight, so
the trip point in operation is recorded here against the weight with the real arrays.

The testbench (benches/trim/weight_trips.py) holds both arrays of 60 cells on per-cell selects, the
bias at an IREF of 1 uA, the DAC at code 32, the multiplexer with the tie open (CAL low) and the
comparator clocked at 12.5 MHz through the kit's clock gate, with the latch behind it. Its deck is
that of the weights testbench with two changes. An ideal source is placed in series between each
array output and its multiplexer input, +x/2 on the OUTA side and -x/2 on the OUTB side, and the
clock gate's enable is driven from the request. Both arrays take the same challenge, and a weight's
cells are drawn once from the weights testbench's fixed generator seed, so each weight selects the
same cells in every run.

Each trial follows the controller's request (rtl/tk_ctrl.sv). It starts from the operating point
with every cell selected and the comparator idle, and the challenge and the clock enable arrive on
a falling CLK edge one cycle later. The comparator then fires on every rising edge. The sequence
for each kind of request is given below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Request
     - Weights recorded
     - Fires before the vote
     - Counted fires
   * - Heavy (8 or more bits set)
     - 8, 16, 30, 60
     - 9 (HEAVY_WAIT)
     - 7
   * - Light (fewer than 8 bits set)
     - 1, 2, 4
     - 64 (LIGHT_WAIT)
     - 7

Q is read on the falling edge that ends each counted fire, and the vote is high with 4 or more ones.
The trip point is the differential at the multiplexer inputs where the vote flips, that is x plus
the clocked OUTA - OUTB 1 ns before the first counted rising edge. x is bisected to 0.05 mV in 10
trials, and the trip point is x half-way between the last trials voted low and high plus the mean of
their clocked differentials. The bracket is 51.2 mV wide and centred on the x that cancels the
unclocked OUTA - OUTB of the challenge (an operating point with the comparator idle). It holds the
raw offset at code 32, which the trim testbench's seeds place within 10 mV of zero, and the gap
between the clocked and unclocked differentials, which a settled array keeps within 0.6 mV. A trip
point within 0.05 mV of either end of its bracket fails the run, as does any failed simulation. The
shift of a weight is its trip point less that of weight 60 on the same corner and seed, and a shift
beyond 0.5 mV is reported.

The step is capped by the trim testbench's limiter over the decision window of every fire, warm-up
fires included, at 40 ps at ss_cold and 20 ps at ff_hot, with device bypass on. The longest step
inside a window is measured after every trial, and it stayed at or below 37.4 ps at ss_cold and
18.7 ps at ff_hot.

2. Results
==========

The trip points and shifts of the record (run WT, section 5) are given in the table below, in mV.
The drift is the change of OUTA - OUTB from the first to the last counted fire, at the trip point.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - Weight
     - ss_cold 1, trip
     - ss_cold 1, shift
     - ss_cold 2, trip
     - ss_cold 2, shift
     - ff_hot 1, trip
     - ff_hot 1, shift
     - ff_hot 2, trip
     - ff_hot 2, shift
     - Drift, largest
