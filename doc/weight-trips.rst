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

The record is not complete. Two runs were made (section 5), and both were terminated before they
finished. Weight 1 was bisected at ss_cold on seeds 1 and 2, and weight 60 was not reached, so no
shift from weight 60 is known and the 0.5 mV criterion could not be applied to any weight. The
trip points found are given in the table below (run WT, section 5).

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 18 14 14 14

   * - Corner
     - Seed
     - Weight
     - Trip point (mV)
     - Shift from weight 60 (mV)
     - Drift (mV)
     - Clocked level (mV)
   * - ss_cold
     - 1
     - 1
     - +1.147
     - not known
     - -0.342
     - 963.0
   * - ss_cold
     - 2
     - 1
     - -6.414
     - not known
     - -0.013
     - 948.3

The drift is the change of OUTA - OUTB from the first to the last counted fire, as the mean of the
two trials either side of the trip point. On seed 1 the votes next to the trip point read 1110000
and 1111000, so the decision changes within the vote as the differential drifts by 0.34 mV over
its seven fires.

The weights that were not bisected are listed below, with what was run for each.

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
     - 4, 16, 30, 60
     - Not run
   * - ss_cold
     - 8
     - The probe and 4 trials on seed 1, and the probe and 3 trials on seed 2 (run WT2)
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

Neither run ended on its own, so the CPU time of each is the CPU time of its testbench processes'
finished ngspice children, as the kernel accounts it, plus that of the transients cut off, sampled
every 5 s.
