.. ------------------------------------------------------------------------
.. timestep.rst  Time step across the comparator's decisions
.. ------------------------------------------------------------------------

==========================================
Time step across the comparator's decisions
==========================================

1. Regeneration and the integrator
==================================

After the rising CLK edge the StrongARM's cross-coupled pair (LP, LN) amplifies the small difference
left by the input pair, and while both sides still conduct the difference grows exponentially. In
the capped runs of the record of section 3 (mismatch seed 1), LP - LN grows by a factor of e every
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
answered against the trim and the code railed at 0 (failure-top-calibration.rst).

2. Rules for the testbenches
============================

No testbench sets a tolerance looser than the configuration's [spice] options (reltol 1e-4), sets
xtrtol, or gives the transient a maximum step that can cross a comparator decision. A testbench that
decides on the latch caps the time step over each decision window, and a record shows that the
decisions are those of a finer step. The testbenches stand as follows.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Testbench
     - Time step across decisions
   * - benches/top/top.py
     - Configuration tolerance. Step capped by breakpoints every 20 ps over each of the 97 counted
       decisions (48 search fires and 7 votes for each of 7 challenges)
   * - benches/top/timestep.py
     - The record of section 3
   * - benches/power.sp
     - Configuration tolerance, maximum step 5 ns. No decision is judged, only the mean supply
       current
   * - benches/ctrl_smoke.sp
     - No comparator. Q comes from a source
   * - benches/spread.sp, benches/model/, model/tkmodel/characterise.py
     - Operating points and .noise only

The cap is a bench-only PWL source on a node of its own (VSTEP to a 1 kOhm resistor to ground),
constant at 0 V, with a corner every 20 ps from 40.5 ns to 43.0 ns of each cycle whose decision the
controller counts. Every corner of a PWL source is a breakpoint that the transient must land on, so
no step inside the window exceeds 20 ps. ngspice also cuts the step after each breakpoint to a tenth
of the spacing and lets it double from there, so the steps in a window are 10.7 ps at most, with about
450 time points a window against 50 to 80 without the cap. The rest of each cycle runs at the
configuration's own tolerance.

The windows follow the controller's timing constants, which the testbench reads from rtl/tk_ctrl.sv.
Reset is released on the second falling edge after RST_N rises, and the falling edge that closes
cycle k samples the decision of cycle k. The first search step therefore counts cycles 55 to 62 and
the last cycles 175 to 182, and a heavy challenge started in cycle c counts cycles c + 5 to c + 11
(c + 65 to c + 71 for a light one). tests/test_top.py runs the RTL in Icarus with the testbench's
schedule and checks that the cycles in which the sequencer counts are exactly these.

3. Record
=========

``make timestep`` runs benches/top/timestep.py at ff_hot and ss_cold on mismatch seed 1, the draw of
the top testbench's sample 1 (the record switches mismatch on in its header, as no row runs it). It
simulates the calibration and the first three heavy challenges of the top testbench, back to back
from cycle 190 (69 counted fires, 19 us), twice: at the configuration's tolerance alone, and with the
20 ps cap. For each fire it takes Q 1 ns before the sampling edge, LP - LN at the end of the window
and the time points in the window, and it checks that LP and LN are still precharged at the window's
start and more than VDD/2 apart at its end.

The record was run at both corners with ``signoff sim signoff/trait_key.toml timestep --corner
ff_hot -j 1 --out build/timestep_ff`` and the same with ``--corner ss_cold``, which is what ``make
timestep`` runs. The ff_hot run printed its waves with ngspice's default six digits, which round the
time to 10 ps past 10 us, and stopped at its own check of the time column. Its decisions and point
counts were read from those waves by the record's own functions after the repeated time points were
dropped, and its step figures come from the windows before 10 us. The record now prints twelve
digits. Both runs shared the machine with up to twelve other simulations, so their CPU times are
only a guide.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 14 14 14 14 10

   * - Corner
     - Run
     - Trim code
     - Fires unlike the free run
     - Points a window
     - Largest step in a window
     - Largest step while LP - LN grows
     - CPU (min)
   * - ff_hot
     - free
     - 38
     -
     - 72 to 82
     - 235 ps
     - 25.4 ps
     - 17
   * - ff_hot
     - 20 ps cap
     - 38
     - 0 of 69
     - 447 to 457
     - 10.6 ps
     - 10.5 ps
     - 33
   * - ss_cold
     - free
     - 32
     -
     - 49 and more
     - 159 ps
     - 154 ps
     - 26
   * - ss_cold
     - 20 ps cap
     - 32
     - 0 of 69
     - 441 and more
     - 10.7 ps
     - 10.7 ps
     - 43

Every one of the 69 fires gave the same Q and the same sign of LP - LN with the cap as without it, at
both corners. The growth of LP - LN is counted from 1 mV to VDD/2. At ss_cold the free run crosses
it in steps of up to 154 ps, two to eight growth times, and still decides as the capped run does.
The whole transient has 43,914 time points free and 70,019 capped at ff_hot, and 42,774 and 69,544
at ss_cold, so the cap adds about 380 points a window and 60 % to the points of this schedule.

At ss_cold the eight fires of the last search step (code 33, one step from the trip point) are still
at -0.27 V of LP - LN at the window's close, so the record counts them as unresolved there. They
reach the rail by 42.8 ns at the configuration's tolerance, and the free run, whose steps in that
phase are 14 times longer, gives the same Q. In both runs LP - LN of these fires is +0.8 mV at
41.6 ns and changes sign before it grows, which is the input pair's own transient and not a step
artefact.

4. Windows on the drawn comparator
==================================

The record of section 3 was made on the schematic comparator and the first trim DAC, with a 2 ns
window. Once every testbench simulated the comparator's extraction, its decision slowed to 1.59 ns at
tt, 1.08 ns at ff_hot and 3.66 ns at ss_cold (CLK to Q, comparator testbench on the extraction). The
windows were therefore set by process. The top and trim testbenches cap the step at 20 ps over 2.5 ns
after each rising edge at the tt and ff processes, and at 40 ps over 4.5 ns at the ss process, where
the latch grows by e every 76 ps or more. The comparator testbench keeps 20 ps over 4.6 ns at every
corner, since it is short. The record was not repeated on the extraction in this release.

5. Comparator and trim testbenches
==================================

The trim and comparator testbenches use the same kind of source. Their step check and its results are
in the note on the time step of the trim and comparator testbenches.
