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
     - Configuration tolerance. Step capped by breakpoints every 20 ps over 2.5 ns at the tt and ff
       processes, and every 40 ps over 4.5 ns at the ss process, at each of the 97 counted decisions
       (48 search fires and 7 votes for each of 7 challenges). KLU solver and xtrtol 7
   * - benches/top/timestep.py
     - The record of section 3
   * - benches/power.sp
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

The cap is a bench-only PWL source on a node of its own (VSTEP to a 1 kOhm resistor to ground),
constant at 0 V, with a corner at every cap interval from 40.5 ns of each cycle whose decision the
controller counts. Every corner of a PWL source is a breakpoint that the transient must land on, so
no step inside the window exceeds the cap. ngspice also cuts the step after each breakpoint to a
tenth of the spacing and lets it double from there, so the steps in a 20 ps window are 10.6 ps at
most. The clock input starts to rise at 40 ns, and the drawn comparator decides 1.59 ns after it at
tt, 1.08 ns at ff_hot and 3.66 ns at ss_cold (CLK to Q, comparator testbench on the extraction),
which sets the window's length by process.

The windows follow the controller's timing constants, which the testbench reads from rtl/tk_ctrl.sv.
Reset is released on the second falling edge after RST_N rises, and the falling edge that closes
cycle k samples the decision of cycle k. The first search step therefore counts cycles 55 to 62 and
the last cycles 175 to 182, and a heavy challenge started in cycle c counts cycles c + 5 to c + 11
(c + 65 to c + 71 for a light one). tests/test_top.py runs the RTL in Icarus with the testbench's
schedule and checks that the cycles in which the sequencer counts are exactly these.

The top testbench sets two options of its own. KLU replaces the Sparse solver. It factors the same
matrices, and on the same deck it took the same 20,839 time points and 69,711 iterations over the
first 7 us and gave the same 16 decisions, in 0.69 of Sparse's CPU time. The XSPICE bridges of the
controller's co-simulation lower ngspice's truncation factor trtol from 7 to 1, and xtrtol sets the
7 back. That cut the time points of the same 7 us from 29,527 to 20,839 with the same decisions.
Every counted decision still lies under the cap, which does not depend on trtol, and the record of
section 3 compares the result with a run that is finer inside the windows and outside them. The
first 7 us comparison was run by hand on the top testbench's tt deck of mismatch seed 1, cut to two
search steps, on a machine running about ten other simulations.

3. Record on the drawn comparator
=================================

``make timestep`` runs benches/top/timestep.py at ff_hot and ss_cold on mismatch seed 1, the draw of
the top testbench's sample 1 (the record switches mismatch on in its header, as no row runs it). It
simulates the calibration and the first three heavy challenges of the top testbench, back to back
from cycle 190 (69 counted fires, 19 us), twice and side by side. The bench run has exactly the top
testbench's settings. The fine run halves the cap (10 ps at ff, 20 ps at ss) and leaves trtol at the
XSPICE value of 1, so it is finer inside every window and outside them. For each fire the record
takes Q 1 ns before the sampling edge, LP - LN at the end of the window and the time points in the
window, and it checks that LP and LN are still precharged at the window's start.

The record below was made with ``signoff sim signoff/trait_key.toml timestep --corner ff_hot,ss_cold
-j 2 --out build/timestep`` on the drawn comparator's extraction and the replica DAC with its first
1.0 uA sink, before the sink was raised to 1.5 uA. The machine ran about ten other simulations, so
the elapsed times are only a guide.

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
     - 26
     -
     - 1,094 and more
     - 5.3 ps
     - 115,530
     - 53
   * - ff_hot
     - bench
     - 26
     - 0 of 69
     - 548 and more
     - 10.6 ps
     - 61,997
     - 33
   * - ss_cold
     - fine
     - 35
     -
     - 986 and more
     - 10.6 ps
     - 108,090
     - 52
   * - ss_cold
     - bench
     - 35
     - 0 of 69
     - 501 and more
     - 21.3 ps
     - 58,123
     - 33

Every one of the 69 fires gave the same Q and the same sign of LP - LN in both runs, at both corners.
At ss_cold the eight fires of the last search step (code 35, one step from the trip point) end their
4.5 ns window at +0.534 V of LP - LN in the fine run and +0.536 V in the bench run, below the VDD/2
that the record counts as resolved, and both give Q = 0. The two runs follow the same slow
regeneration there, which is the input pair's small input and not a step artefact.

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
