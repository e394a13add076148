.. ------------------------------------------------------------------------
.. timestep.rst  Time step across the comparator's decisions
.. ------------------------------------------------------------------------

==========================================
Time step across the comparator's decisions
==========================================

1. Regeneration and the integrator
==================================

After the rising CLK edge the StrongARM's cross-coupled pair (LP, LN) amplifies the small difference
left by the input pair, and while both sides still conduct the difference grows exponentially. In the
capped runs of the earlier record of section 4 (mismatch seed 1), LP - LN grows by a factor of e every
18 ps to 49 ps at ff_hot and every 18 ps to 76 ps at ss_cold, fitted from 3 mV to 60 mV in each fire
of the first 10 us. It grows from millivolts to the rail between 40.8 ns and 41.2 ns of the cycle at
ff_hot and between 41.6 ns and 42.6 ns at ss_cold. The clock input starts to rise at 40 ns.

A growing mode is where an implicit integrator fails. For dv/dt = v/tau and a step h, the
trapezoidal rule gives v(n+1) = v(n) (1 + h/2tau) / (1 - h/2tau) and backward Euler gives
v(n+1) = v(n) / (1 - h/tau). Once h exceeds 2 tau (tau for backward Euler) the factor is negative, so
each step reverses the sign of the difference while the true solution keeps its sign. When the
latch later leaves its linear region, the sign that it holds at that moment wins, which depends on
the number of steps taken and not on the input. ngspice's truncation-error control does not stop
this, because the error of each node is judged against reltol times the node voltage (about 1 V),
while the differential mode that goes wrong is millivolts in size at that point.

The whole-macro testbench once ran its transient at reltol 1e-3 with xtrtol 7. Its steps across the
decision were 0.16 ns to 0.28 ns, up to fifteen growth times at ff_hot, which puts the trapezoidal
factor near -1.5. The calibration at ff_hot then inverted the comparator: every search step
answered against the trim and the code railed at 0 (see the note on the whole-macro calibration
inverted at ff_hot).

2. Rules for the testbenches
============================

No testbench sets a tolerance looser than the configuration's [spice] options (reltol 1e-4) or gives
the transient a maximum step that can cross a comparator decision. A testbench that decides on the
latch caps the time step over each decision window, and a record shows that the decisions are those
of a finer step. The testbenches stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Testbench
     - Time step across decisions
   * - benches/top/top.py
     - Configuration tolerance. Step held under 20 ps over 2.5 ns at the tt and ff processes, and
       under 40 ps over 4.5 ns at the ss process, by the step limiter at each of the 161 counted
       decisions (48 search fires, 8 centring fires and 7 votes for each of 15 challenges), and
       measured after the transient. KLU solver, xtrtol 7 and device bypass
   * - benches/top/timestep.py
     - The record of section 3
   * - benches/power.py
     - Configuration tolerance, maximum step 5 ns. No decision is judged, only the mean supply
       current
   * - benches/ctrl_smoke.sp
     - No comparator. Q comes from a source
   * - benches/model/ber.py
     - The trim testbench's decks at 1.8 V and 27 C and at the point, with the trim testbench's step
       cap (see the note on the time step of the trim and comparator testbenches)
   * - benches/spread.sp, benches/model/agree.py, benches/model/hd.py,
       benches/harness/characterise.py
     - Operating points and .noise only

The cap is held by the step limiter (benches/harness/stepcap.py), a bench-only circuit on nodes of
its own. A PWL gate rises 0.2 ns before each window that the controller counts and falls at its end,
and it switches four pairs of sines in quadrature, each sine across its own 1 pF capacitor and the
pairs an eighth of a period apart (6.8e9 rad/s for the 40 ps cap, 1.36e10 rad/s for the 20 ps cap).
The truncation error of those capacitors holds ngspice's step near a fixed fraction of the sine's
period while the gate is high, and with eight phases one sine is always near the largest error, so
the step sits just under the cap: 0.84 of it at the median and 0.93 at the longest, against about
0.44 with one pair. The gate's corners are breakpoints, so no step straddles a window's edge. After
each transient the control script takes the longest step that starts and ends with the gate high,
and the testbench fails when it exceeds the cap. In run L (the note on sign-off run time) the
longest step was 37.5 ps at ss_cold and 18.7 ps at tt and ff_hot in the trim testbench, and 37.3 ps
and 18.7 ps in the top testbench. The earlier cap, a corner every cap interval, is kept for the
records' reference runs: ngspice restarts at first order with a tenth of the step after every
breakpoint, so it took about 1,000 time points a window at half the cap against about 150 for the
limiter. The clock input starts to rise at 40 ns, and the drawn comparator decides 1.61 ns after it
at tt, 1.08 ns at ff_hot and 3.71 ns at ss_cold (CLK to Q, comparator testbench on the extraction),
which sets the window's length by process.

The windows follow the controller's timing constants, which the testbench reads from rtl/tk_ctrl.sv.
Reset is released on the second falling edge after RST_N rises, and the falling edge that closes
cycle k samples the decision of cycle k. The first search step therefore counts cycles 55 to 62 and
the last cycles 175 to 182, the centring step counts cycles 199 to 206, and a heavy challenge started in cycle c counts cycles c + 10 to c + 16
(c + 65 to c + 71 for a light one). tests/test_top.py runs the RTL in Icarus with the testbench's
schedule and checks that the cycles in which the sequencer counts are exactly these.

The top testbench sets three options of its own. KLU replaces the Sparse solver. It factors the same
matrices, and on the same deck it took the same 20,839 time points and 69,711 iterations over the
first 7 us and gave the same 16 decisions, in 0.69 of Sparse's CPU time. The XSPICE bridges of the
controller's co-simulation lower ngspice's truncation factor trtol from 7 to 1, and xtrtol sets the
7 back. That cut the time points of the same 7 us from 29,527 to 20,839 with the same decisions.
The first 7 us comparison was run by hand on the top testbench's tt deck of mismatch seed 1, cut to
two search steps, on a machine running about ten other simulations. Device bypass (``bypass=1``)
reuses a device's last evaluation while its terminal voltages have moved by less than the
convergence tolerance since, which spares the arrays and the DAC's switch trees between their
edges. It changes no tolerance. On 2.4 us of the same deck without a cap it took 0.75 of the CPU time
with 4,420 time points against 4,427, and in the trim testbench's decks it moved trip points by at
most 7.8 uV at the same stepping. The trim and model testbenches use the limiter and bypass too.
Every counted decision lies under the measured cap, and the record of section 3 compares the whole
setting with a run that has corners at half the cap, trtol 1 and every device evaluated at every
iteration.

3. Record on the drawn comparator
=================================

``make timestep`` runs benches/top/timestep.py at ff_hot and ss_cold on mismatch seed 1, the draw of
the top testbench's sample 1 (the record switches mismatch on in its header, as no row runs it). It
simulates the calibration with its centring step and the first three heavy challenges of the top
testbench, back to back from cycle 209 (77 counted fires, 21 us), twice and side by side. The bench
run has exactly the top testbench's settings: the step limiter, KLU, xtrtol 7 and device bypass. The
fine run halves the cap with a corner every 10 ps at ff and 20 ps at ss, leaves trtol at the XSPICE
value of 1 and evaluates every device at every iteration, so it is finer inside every window and
outside them. For each fire the record takes Q 1 ns before the sampling edge, LP - LN at the end of
the window, the time points in the window and the longest step there, and it checks that LP and LN
are still precharged at the window's start.

The record below was made with ``make timestep`` on commit c99d40e (run X2, 25 December 2026): the
octet comparator's extraction, the ratio-set DAC, the 9-cycle heavy wait fired through, the 0.2 ns
clock source and the resistive select, code and flag drivers of the whole-macro testbench. Three
to eight other simulations shared the 8 cores, so the elapsed times are only a guide. The counted
fires are those of the top testbench, and the uncounted fires run uncapped in both runs.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 14 14 14 14 12

   * - Corner
     - Run
     - Trim code
     - Fires unlike the fine run
     - Points a window
     - Largest step in a window
     - Time points
     - Elapsed (min)
   * - ff_hot
     - fine
     - 23
     -
     - 1,100 and more
     - 5.3 ps
     - 125,533
     - 24
   * - ff_hot
     - bench
     - 23
     - 0 of 77
     - 149 and more
     - 18.7 ps
     - 39,359
     - 7
   * - ss_cold
     - fine
     - 30
     -
     - 993 and more
     - 10.6 ps
     - 118,959
     - 23
   * - ss_cold
     - bench
     - 30
     - 0 of 77
     - 137 and more
     - 37.3 ps
     - 37,589
     - 8

Every one of the 77 fires gave the same Q and the same sign of LP - LN in both runs, at both corners,
and both runs ended on the code that the top testbench found in runs D and D2 (23 and 30). At
ss_cold 15 fires end their 4.5 ns window with LP - LN short of the VDD/2 that the record counts as
resolved, the same 15 in both runs, and each gives the same Q in both. The two runs follow the same
slow regeneration there, which is the input pair's small input near the trip point and not a step
artefact. The limiter takes 137 to 149 points a window, with its longest step at 0.93 of the cap.

Run X, on the comparator and DAC of the release before (with the gated clock and the merged copies,
25 December 2026), gave the same: 0 of 77 fires unlike the fine run at both corners,
codes 29 and 32, and 31 unresolved fires at ss_cold in both runs. The record of the netlist before
the copies were merged (24 December 2026, codes 24 and 25) also gave 0 of 77 fires unlike the fine
run at both corners.

4. Earlier record
=================

The first record was made on the schematic comparator and the first trim DAC, with 2 ns windows, at
the Sparse solver and trtol 1. It compared a run with no cap at all (free) with the 20 ps cap. Every
one of the same 69 fires agreed at both corners. The free run crossed the decision at ff_hot in steps
of up to 25.4 ps while LP - LN grew, and at ss_cold in steps of up to 154 ps, and the cap added about
380 points a window. Its trim codes were 38 at ff_hot and 32 at ss_cold.

5. Comparator and trim testbenches
==================================

The trim and comparator testbenches use the same kind of source. Their step check and its results are
in the note on the time step of the trim and comparator testbenches.
