.. ------------------------------------------------------------------------
.. weight-trips.rst  Comparator trip point against the challenge's weight
.. ------------------------------------------------------------------------

======================================================
Comparator trip point against the challenge's weight
======================================================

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
the clocked OUTA - OUTB 1 ns before the first counted rising edge. The unclocked OUTA - OUTB of each
challenge is first found at an operating point with the comparator idle, and a probe trial is run
at the x that cancels it. The bisection bracket is 51.2 mV wide and centred on the x that cancels
the probe's clocked differential, because at low weight the clocked and unclocked differentials can
lie up to 81 mV apart (section 3). The clocked differential moves by less than 0.4 mV across
a bracket, and the raw offset at code 32 lies within 10 mV of zero on the trim testbench's seeds, so
the bracket holds the trip point with margin. x is bisected to 0.05 mV in 10 trials, and the trip
point is x half-way between the last trials voted low and high plus the mean of their clocked
differentials. A weight takes 11 transients.

A trip point within 0.05 mV of either end of its bracket fails the run, after every other weight of
the seed has been printed, and any failed simulation fails it at once. The shift of a weight is its
trip point less that of weight 60 on the same corner and seed, and a shift beyond 0.5 mV is
reported. The testbench prints, for each weight, the trip point, the shift, the unclocked
differential, the bracket centre, the clocked differential and its drift over the counted fires,
and the clocked level (the mean of OUTA and OUTB). Every trial is written to trials.txt in the run
folder.

The step is capped by the trim testbench's limiter over the decision window of every fired cycle,
at 40 ps at ss_cold and 20 ps at ff_hot, with device bypass on and reltol at 1e-4. The longest step
inside a window is measured after every trial, and the testbench fails above the cap.

2. Results
==========

The record is not complete. At ss_cold weights 1, 8, 16, 30 and 60 were bisected on seeds 1 and 2,
weight 1 in run WT and the others in run WT3, on the controller with the 9-cycle heavy wait (weight
1's decks are the same on both commits). The trip points, their shifts from weight 60 on the same
seed and the drift of OUTA - OUTB over the vote at the trip point are given in the table below, in
mV, with the clocked level.

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 14 14 14 10

   * - Seed
     - Weight
     - Trip point
     - Shift from weight 60
     - Drift
     - Clocked level
     - Run
   * - 1
     - 1
     - +1.147
     - +0.733
     - -0.342
     - 963.0
     - WT
   * - 1
     - 8
     - +0.479
     - +0.065
     - +0.590
     - 968.0
     - WT3
   * - 1
     - 16
     - +0.635
     - +0.221
     - +0.002
     - 945.6
     - WT3
   * - 1
     - 30
     - +0.665
     - +0.252
     - 0.000
     - 947.0
     - WT3
   * - 1
     - 60
     - +0.414
     - 0
     - 0.000
     - 932.3
     - WT3
   * - 2
     - 1
     - -6.414
     - -0.122
     - -0.013
     - 948.3
     - WT
   * - 2
     - 8
     - -6.376
     - -0.085
     - -0.017
     - 945.5
     - WT3
   * - 2
     - 16
     - -6.331
     - -0.039
     - +0.049
     - 936.9
     - WT3
   * - 2
     - 30
     - -6.307
     - -0.015
     - 0.000
     - 933.8
     - WT3
   * - 2
     - 60
     - -6.292
     - 0
     - 0.000
     - 925.8
     - WT3

At ss_cold every heavy weight stays within 0.26 mV of weight 60, and weight 1 moves by 0.73 mV on
seed 1, beyond the 0.5 mV criterion, and by 0.12 mV on seed 2. The figures of the datasheet
therefore cover the heavy challenges (8 set bits or more) at ss_cold on these seeds, and a one-bit
challenge may trip up to 0.73 mV away from the calibrated point. The 8-bit challenge of seed 1 drifts
by 0.59 mV over its vote at the trip point even after the 9-cycle wait, the drift that the
settling record's own 8-bit word does not show (pending item heavy-settling).

The weights that were not bisected are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Corner
     - Weights
     - State
   * - ss_cold
     - 2
     - The probe and the first 2 of 10 trials on each seed (run WT)
   * - ss_cold
     - 4
     - Not run
   * - ff_hot
     - 1, 2, 4, 8, 16, 30, 60
     - Not run

3. Clocked and unclocked differentials
======================================

The probe trials measure how far the clocked differential of a challenge lies from its unclocked
one. The figures of every probe that was run are given in the table below, in mV.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 22 22 22

   * - Corner
     - Seed
     - Weight
     - Unclocked OUTA - OUTB
     - Clocked OUTA - OUTB
     - Clocked level
   * - ss_cold
     - 1
     - 1
     - 0.00
     - -81.48
     - 962.6
   * - ss_cold
     - 2
     - 1
     - +21.79
     - +20.59
     - 948.1
   * - ss_cold
     - 1
     - 2
     - -27.18
     - -28.03
     - 940.0
   * - ss_cold
     - 2
     - 2
     - +0.39
     - +0.64
     - 942.7
   * - ss_cold
     - 1
     - 8
     - +27.03
     - +27.97
     - 968.1
   * - ss_cold
     - 2
     - 8
     - +9.44
     - +8.99
     - 945.5

At weight 1 on seed 1 the clocked differential lies 81 mV below the unclocked one, and it stayed
between -79.39 mV and -79.59 mV over the bisection, whatever the vote. Everywhere else the two lie
within 1.5 mV. A bracket centred on the unclocked differential would have held x within 25.6 mV of
zero, while this vote flips at x = +80.58 mV, so the bracket follows the probe. A node of one cell
sheds the reset kick of each fire only through that cell's tail (note on the clocked array level
moved by the comparator kick, section 2), so its clocked level is set by the one selected cell of
each array, and a mismatch between those two cells is likely to part the arrays' levels by far more
than their unclocked outputs. This was not confirmed with the node voltages written out.

On seed 1 the weight-8 challenge drifted by +0.70 mV to +0.74 mV over the counted fires in all 4
trials of run WT2, whichever way they voted, after the 9-cycle wait. On seed 2 it drifted by -0.03
mV to +0.03 mV.

4. Time step and run time
=========================

The longest step inside a decision window was 37.35 ps over every trial of runs WT and WT2 at
ss_cold, against the cap of 40 ps. At ss_cold a light trial (72 decision windows) took about 245 s
to 335 s of CPU time, 295 s on average over 28 trials, and a heavy trial (17 windows) about 40 s to
74 s, 58 s on average over 9 trials, on 8 cores shared with other simulations. A seed at ss_cold
then needs 33 light and 44 heavy transients, about 205 CPU-minutes, so the whole record at both
corners needs about 820 CPU-minutes if ff_hot costs the same, or about 7 hours at 2 jobs. No trial
was run at ff_hot.

The CPU time of each run is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Run
     - Wall time (minutes)
     - CPU time (minutes)
     - Transients finished
   * - WT
     - 72.5
     - 139.7
     - 28 trials and 2 operating points
   * - WT2
     - 5.2
     - 9.6
     - 9 trials and 2 operating points

5. Runs
=======
- WT3: ``TRIP_WEIGHTS=8,16,30,60 TRIP_JOBS=3 signoff sim signoff/trait_key.toml weighttrips
  --corner ss_cold --samples 2 -j 2`` on commit c99d40e, 25 December 2026, beside the time-step
  records. It ended on its own, and its longest step inside a window was 37.4 ps.
- WT: ``make weight-trips`` (``signoff sim signoff/trait_key.toml weighttrips --corner
  ss_cold,ff_hot --samples 2 -j 2 --out build/weight-trips``) on commit cb1e354 with this
  testbench's edits in the working tree (the probe-centred bracket and the fine-step follow mode),
  25 December 2026. It was terminated after 72.5 minutes, in the third trial of weight 2 on both
  ss_cold seeds, and ff_hot was never started. Its testbench differs from that of commit 1e7462a
  only in the heavy request's wait (4 cycles against 9), and the decks of weights 1, 2 and 4 are
  identical on both commits, so its figures hold for this release.
- WT2: ``TRIP_WEIGHTS=8,16,30,60 signoff sim signoff/trait_key.toml weighttrips --corner ss_cold
  --samples 2 -j 2 --out build/weight-trips-heavy`` on commit 1e7462a, 25 December 2026. It was
  terminated after 5.2 minutes, in weight 8 on both seeds.

Runs WT and WT2 did not end on their own, so the CPU time of each is the CPU time of its testbench processes'
finished ngspice children, as the kernel accounts it, plus that of the transients cut off, sampled
every 5 s.
