.. ------------------------------------------------------------------------
.. design_review.rst  Design review findings and their coverage
.. ------------------------------------------------------------------------

=======================
trait-key design review
=======================

1. Findings
===========

The plan was read against the requirements by reviewers with no part in it, who worked concrete
cases through it by hand and reported only faults that they could show. Each finding below was
fixed in the plan before design work started, and each names the testbench or run that now holds
the fix. Severity is *serious* where silicon would fail and *minor* where a figure or a flag would be
wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Output inverters between the StrongARM and a NAND SR latch force both latch inputs low in
       the precharge phase, so Q holds the forced 1 exactly where the controller samples it.
     - serious
     - The latch takes the precharged-high outputs through non-inverting buffers, so Q holds from
       one decision to the next.
     - comparator bench (``q_errors``) and the top bench, which samples Q as the RTL does.
   * - R2
     - A 3-bit counter wraps at 8 ones during calibration, and a 4-bit counter's MSB never sets
       after 7 fires, so the search rails or every response reads 0.
     - serious
     - One 4-bit counter cleared at every window. Calibration decides on 5 or more of 8 and a
       response on 4 or more of 7.
     - logic bench (every count from 0 to 8 occurs) and the top bench calibrating at transistor
       level.
   * - R3
     - The nfet mismatch was taken without the kit's size factor (4.15 at 0.42/0.15), so a
       minimum tail spreads the cell currents from 1 nA to 200 nA and breaks the model's
       exponential law.
     - serious
     - Tail 0.42/0.5 (16 mV). The pfet diode stays near minimum as the entropy source, and the
       comparator input pair is sized from the scaled figure.
     - spread, agree and trim benches (``array_spread``, ``model_agreement``, ``offset_raw``).
   * - R4
     - A one-bit challenge settles with a time constant of 130 ns to 270 ns, so after the all-60
       state its bit depends on the previous challenge.
     - serious
     - The controller waits 64 cycles for fewer than 8 set bits and 9 cycles otherwise (4 until
       R53 was closed), and fires the comparator through the wait.
     - top bench, whose first challenge after calibration has one bit set.
   * - R5
     - The DAC string runs from VDDA, so a code held while the supply moves leaves up to 2.7 mV
       of offset.
     - serious
     - Calibration at every reset and on RECAL. The drift of a held code is recorded.
     - logic bench's RECAL sequence, and the trim bench's ``vos_held_mv`` (the offset at each
       corner of the code found at 1.8 V and 27 C).
   * - R6
     - A noise-free search with both inputs on OUTA yields only a code, so a trimmed-offset
       figure in millivolts could never fail.
     - minor
     - After the search the bench drives INN through an array-like impedance and bisects the
       trip point to 0.05 mV.
     - trim bench.
   * - R7
     - The residual after trim was budgeted at half a step, while a search without redundancy
       leaves up to one step.
     - minor
     - The step is held at or below 1.0 mV over the codes in use at every corner.
     - trim bench (``trim_step_mv``).
   * - R8
     - The CPU budget left out the planted faults, which rerun their rows at every corner.
     - minor
     - Faults are aimed at short rows (spread, agree, logic), and the trim search runs in one
       ngspice session.
     - CI log, time of each configuration.
   * - R9
     - An offset beyond the trim range ends the search at code 0 or 63 with no flag.
     - minor
     - CAL_RAIL output.
     - logic bench, with a comparator model offset beyond the range.
   * - R10
     - The comparator's noise and the vote's benefit were mis-budgeted.
     - minor
     - 50 fF to 65 fF on each integrating node, and a 22 uW power budget.
     - noise and power benches.
   * - R11
     - The top testbench set ``reltol=1e-3`` over the configuration's 1e-4 and ``xtrtol=7``. At
       ff_hot the StrongARM regenerates with a time constant of about 14 ps, and steps of 0.16 ns
       to 0.28 ns across the decision flipped the sign of the latch's growing difference, so the
       calibration railed at code 0. The notes had blamed the multiplexer kick.
     - serious
     - No testbench loosens the configuration's numerical settings. The top, trim and comparator
       testbenches cap the time step over every decision window with a breakpoint source (20 ps,
       and 40 ps at the slow process, where the latch grows by e every 76 ps), and each was rerun
       with a finer step over a fixed set of fires at ff_hot and ss_cold.
     - ``function_typical`` and ``function_corners`` at every corner, and the time-step record
       (``make timestep``, ``make timestep-trim``).
   * - R12
     - The DAC window near 0.78 VDDA against the array's 0.93 V common mode at ss_cold put the trim
       gain at about 0.29 there (0.175 at tt), so a step reached 1.8 mV and 9 of 20 seeds kept more
       than 1.2 mV after trim.
     - serious
     - The DAC window hangs from a replica of the array's common mode and carries a current from
       the array's own bias, so the trim pair sits near the input pair's common mode at every
       corner and the step no longer scales with VDDA.
     - ``offset_trimmed`` at every corner (20 seeds), the step printed by the trim bench
       (``trim_step_mv``), and the stand-in check (``make standin``).
   * - R13
     - The comparator testbench drove its inputs about a fixed 1.2 V, while the array's common mode
       is 0.93 V at ss_cold and about 1.65 V at ff_hot.
     - minor
     - The comparator testbench takes its common mode from a tk_array with every bit set, as the
       noise testbench does.
     - ``latch_holds_decision`` at every corner.
   * - R14
     - The drift of a held code and the crossings were not recorded.
     - minor
     - The trim testbench prints ``vos_held_mv``, and ``make crossings`` was run and recorded.
     - trim bench figure ``vos_held_mv``, and the crossings note.
   * - R15
     - ``make main`` stopped at a missed row before it printed the codes and responses.
     - minor
     - The main job prints each seed's calibration code and responses first, then names any
       missed row, and exits non-zero only then.
     - ``make main`` on a fresh clone.
   * - R16
     - The bit-error model declared its comparator: a trim step of 0.75 mV and a raw offset drawn
       at the specification's 6 mV limit, instead of the comparator simulated at the corner.
     - serious (model)
     - The model bench runs the trim testbench's own decks at its corner, seed, supply and
       temperature, and at 1.8 V and 27 C on the same die, and takes the raw offset, the step next
       to the found code and the residual from them. The noise comes from the noise deck at each
       of the two conditions.
     - ``ber_worst`` at every point, with the figures that the model used printed in its log, and
       the tests of the model bench.
   * - R25
     - The bit-error rate assumed a fresh calibration at every point, while the specification's
       rate is against each instance's typical response over supply and temperature, which a
       code held from 1.8 V and 27 C would also meet.
     - minor
     - ``ber_worst`` stays the rate with a fresh calibration after every reset, as the macro
       calibrates at every reset and on RECAL. The model bench also prints ``ber_held_pct``, the
       rate with the code found at 1.8 V and 27 C held at the point, as a figure that gates nothing.
     - ``ber_held_pct`` in the model bench's log, and its test with a known answer.
   * - R26
     - The controller's hold slack after routing was 0.094 ns at the worse of the slow and fast
       corners, close to the flow's 0.1 ns hold-repair margin.
     - minor
     - None needed, since the slack is positive with the 5 % derate. The flow prints the setup and
       hold slack at each corner, and the datasheet gives them.
     - the flow rows, and ``slow_hold_slack_ns`` and ``fast_hold_slack_ns`` in the flow's log.

2. Review of the replica-referenced trim DAC
============================================

The DAC's new window, which hangs from a replica of the array's common mode and carries a current from
the array's own bias, and the low-threshold switches of the DAC trees and the multiplexer, were read by
a reviewer with no part in them. The reviewer ran the DAC testbench at the three corners and at four
crossings (ss at 1.98 V and 0 C, ff at 1.62 V and 70 C, ff with res high, ss with res low), an
operating-point deck at ss_cold and ff_hot, and the trip points at codes 0 and 63 with no mismatch, and
read the 20-seed trim logs at ss_cold. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R17
     - The step is the sink current times one segment, so it follows the absolute res_high_po value and
       its temperature coefficient. With no mismatch the trip points at codes 0 and 63 were
       +-14.7 mV (ss devices, res low, 1.62 V, 0 C) and +-15.3 mV (ff_hot), against the
       specification's +-24 mV. At 5 mV of raw offset sigma about 0.3 % of dies would end the search
       at code 0 or 63 (CAL_RAIL).
     - serious
     - Partly fixed. The sink and the replica went from 25 to 38 unit copies (1.5 uA), which raises
       the DAC's span by 1.52 and keeps its window hanging from the array's common mode. At tt the
       step is 0.74 mV at the input (trim gain 0.129 times the DAC's 5.74 mV differential step, no
       mismatch) and the span about +-22.5 mV to +-23.3 mV, still short of +-24 mV, because the trim
       pair loses gain at the low taps. More sink units would push the step at the res-high crossings
       past 1.0 mV (section 3). A step set by a resistor ratio, or a wider trim pair, is left to the
       next release, and the item stands on the pending list (``trim-span``).
     - The trim testbench's ``trim_step_mv`` and ``trim_gain`` at every corner (20 seeds), and the
       DAC testbench's ``dac_span_mv`` and ``dac_step_mid_mv`` at every corner and crossing.
   * - R18
     - The step carries the mismatch of the sink units against the bias, about 10 % sigma
       (``dac_step_mv`` 3.64 mV to 5.25 mV over 20 seeds at ss_cold with the first sink), so the span
       of a low die shrinks by about a fifth and a high die has a larger step.
     - minor
     - None in this release. The step's spread is inside the 1.0 mV bound at every corner with the
       38-unit sink (see R17).
     - ``offset_trimmed`` (20 seeds at every corner), whose step stays at or below 1.0 mV.
   * - R19
     - The trim testbench takes 125 s to 140 s a sample with its step capped over every decision
       and a second search at 1.8 V and 27 C, about 130 core-minutes for 60 samples.
     - minor
     - Accepted. The CI log gives the time of each configuration.
     - CI log.
   * - R20
     - The plan's DAC description (about 0.9 MOhm, 2 uA, a step that scales with VDDA) is stale.
     - minor
     - The string is 121 kOhm at 1.5 uA, because a 0.9 MOhm window would leave about 1 MOhm behind
       each hold capacitor. The README states the DAC as built.
     - README, section 1.

With the first 1.0 uA sink the reviewer found sound: the sink's headroom at tap 0 (0.79 V at ss_cold
against a 1 % point of 0.59 V), the settling of the largest search step (13 cycles at ss_cold against
the 16-cycle wait), the leakage of the low-threshold switches at ff_hot (about 1 pA), the replica's
tracking of the array common mode (within 0.05 mV), the power (1.0 uA in the string) and the kick on
the hold capacitors (about 0.2 mV at the input, the same in both modes).

3. Review of the 38-unit sink
=============================

The change of the sink and the replica from 25 to 38 unit copies was read by a reviewer with no part in
it. The reviewer ran the DAC testbench at the four crossings (one core), a sweep of the sink's drain at
seven corners for its 1 % point, a DC model of the comparator's two pairs for the change of trim gain
with the window, and the DAC testbench at ss_cold with IREF at 1.25 uA for a die with 25 % more sink
current. The trim testbench was not run by the reviewer. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R21
     - The span at tt stays short of +-24 mV. The DAC's differential span of 361.9 mV needs a trim
       gain of 0.1326 for +-24 mV, and the gain falls by about 3 % as the trim pair's common mode
       drops with the deeper window, so the span is about +-22.3 mV to +-22.8 mV by the reviewer's
       estimate.
     - serious
     - None in this release (R17, ``trim-span``).
     - The trim testbench's ``trim_gain`` and ``trim_step_mv`` at tt.
   * - R22
     - At ss_cold tap 0 sits 205 mV below the common mode, at 720 mV, where the trim pair has little
       overdrive. The DC model gives a gain 14 % lower than with the first sink, and an end step 17 %
       below the middle one, so the span at ss_cold grows by only 1.25.
     - minor
     - None in this release. The step stays at or below 1.0 mV at every corner, and the search only
       needs the codes near the trip point.
     - The trim testbench at ss_cold (20 seeds).
   * - R23
     - The res-high crossings give the largest differential steps of the DAC (6.58 mV at ff with res
       high, 6.40 mV at ss, 1.98 V, 0 C). Scaled from the first sink's worst seeds, the input step
       there could reach 0.92 mV to 1.04 mV.
     - minor
     - Confirmed at ff_res_high, where the step reached 1.047 mV on one seed of eight (offset after
       trim 0.609 mV), and 1.016 mV once the stand-ins followed the array's clocked level. Listed on
       the pending list (``crossings``) with the fix of R17.
     - ``make crossings`` (trim testbench, 8 seeds at ss_cold_high and ff_res_high).
   * - R24
     - The README and the DAC's comments still gave 25 diodes, 1 uA and a window within 120 mV, and
       claimed +-24 mV at tt.
     - minor
     - Both now give the 38 units, 1.5 uA, a window of up to about 210 mV and about +-23 mV.
     - README, section 1.

The reviewer found sound: the sink's headroom (tap 0 at 720 mV at ss_cold against a 1 % point of
0.58 V, and 656 mV with 25 % more sink current), the settling of the largest search step (17 cycles to
0.1 mV at ss_cold, where the 0.13 mV left at the first counted fire is 0.017 mV at the input, and
0.047 mV for the die with 25 % more current), the switch trees, which conduct at every code (313 kOhm
at tap 0 at ss_cold), the replica's match to the sink, the kick on the hold capacitors (1.15 mV peak to
peak at the outputs at ss_cold, about 0.15 mV at the input) and the power (0.52 uA more, 0.94 uW at tt).

4. Review of the release that met the specification
===================================================

The release that first met the specification was run on a clean clone, and its cells, layout script,
controller and testbenches were read by a review and by one design reviewer with no part in the design.
The findings are listed below. Sign-off time has no number of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Time
     - The sign-off took 81 to 108 minutes on the release's own machines, and over three hours on
       a slower one, where the top testbench's 115-minute time-out stopped its transients. The
       landing refuses a run past 120 minutes.
     - serious
     - The work that decides nothing left CI, and the work that decides got cheaper, with no row,
       corner, seed, sample, tolerance or decision-window cap reduced (the note on sign-off run
       time): the trim search takes a trial's fires, the bisections start from predicted brackets,
       the held-code figures moved to ``make held``, the clocked levels are read without a cap, the
       decision windows are capped by the step limiter, the comparator testbenches use device bypass
       and the top testbench packs its requests.
     - The note on sign-off run time (CPU table and same-machine ratios), ``make timestep`` and
       ``make timestep-trim`` on this release, and the CI time in the README. Partly met: run J took
       63.6 minutes against 60, and a top transient 0.75 of its former CPU against 0.5
       (``signoff-time``).
   * - R27
     - The search cleared the bit under test on 5 or more ones of 8, so the found code always
       tripped between 0 and +1 step, and the worst residual was a whole step.
     - serious
     - A centring step after the search fires with TRIMP's tree at c + 1 and TRIMN's at c, half-way
       between the two codes, and keeps the nearer. The DAC takes a code for each tree. The
       controller, its logic testbench and reference model, the trim testbench's search and the
       model's calibration follow. The residual in operation is bounded by half a step plus the
       difference between the calibration and operating offsets (``trim-centring``, met in run GS).
     - The logic testbench (crossings at 0.3 and 0.7 of a step, codes 0, 62 and 63), the trim
       testbench's ``trim_centring`` at every corner, and the top testbench's calibration.
   * - R28
     - The step is the sink current times one segment, and the sink is 1.52 times IREF, so an IREF
       of +-20 % moves the step and the span with it.
     - serious
     - Fixed in the ratio-set DAC (section 7). A loop holds a sink resistor of the string's kind at a
       quarter of VDDA, so a segment is VDDA/4 times a ratio of resistors, and the trim pair is a
       half-size copy of the input pair at its common mode (note on the trim step as a ratio).
     - The trim testbench's ``trim_half_span`` and ``trim_step`` rows at every corner, and
       ``make crossings`` with IREF at 0.8 uA and 1.2 uA at ss_cold and ff_hot.
   * - R29
     - The offset is trimmed and measured with every cell selected. One selected cell gives about
       1 uS of output conductance against 66 uS, so a fire's kick settles over several periods.
     - minor
     - Recorded in part: at ss_cold on seeds 1 and 2 weights 8 to 30 trip within 0.26 mV of weight
       60, and weight 1 moved by 0.73 mV on seed 1 and 0.12 mV on seed 2. Weights 2 and 4 and ff_hot
       were not run, and the datasheet's figures cover challenges of 8 or more set bits
       (``light-challenges``).
     - ``make weight-trips`` (runs WT and WT3), and the top testbench's one-bit challenge.
   * - R30
     - The drawn comparator's own testbenches held TRIMP and TRIMN at 0.777 VDD behind 190 kOhm,
       0.3 V to 0.5 V above where the DAC holds them.
     - minor
     - Both testbenches take the DAC's mean of taps 31 and 32 and its output resistance at code 32
       at each corner, which scripts/comparator_levels.py derives from the bias and the DAC.
     - ``core_decisions`` and ``systematic_offset`` in signoff/tk_comparator.toml.

5. Review of the centred search and the step limiter
====================================================

The centring step with its split DAC codes, and the step limiter with device bypass, were read by a
reviewer with no part in them. The reviewer ran the logic testbench, the trim and DAC testbenches at
tt, bisections of the half step and of the calibration and operating crossings at tt and ss_cold,
the levels deck with and without bypass and cap, and small decks of the limiter, about 15 minutes of
CPU on one core. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R36
     - The half step is not the midpoint at the comparator (0.45 to 0.54 of a step at tt, seed 2),
       and the crossing moves by -0.07 to +0.17 of a step between calibration and operation (about
       0.5 to 1 step on the worst of run J's 60 dies, ss_cold seed 12). A die
       with its calibration crossing just above the half step and a negative shift keeps the farther
       code, 0.537 of a step against 0.463 from the plain search. The model's calibration leaves both
       errors out.
     - minor
     - Stated in the datasheet (section 7) and the note on the centred trim residual in operation,
       with the item on the pending list (``trim-centring``) until run GS met it. The trim testbench prints the found
       code's trip point in steps.
     - The trim testbench's ``trim_centring`` at every corner and seed.
   * - R37
     - CAL_RAIL was raised for code 63 taken by the centring step, whose offset is in range, and
       for the search ending at 63 only through the code.
     - minor
     - CAL_RAIL is raised for code 0 kept by the centring step and for a search that ends at 63,
       and for nothing else.
     - The logic testbench (codes 0, 1, 62 and 63 from the centring step, and 63 without it).
   * - R38
     - The DAC testbench's half-step error at codes 31 and 32 was zero by construction, because both
       outputs then sit on tap 32.
     - minor
     - The figure was removed. The half step is judged at the comparator (R36).
     - The DAC testbench.
   * - R39
     - ``make held`` covered two corners at their own supply and temperature, while the datasheet
       cites the held-code figures over 20 seeds at every corner and at the model's ``at`` points.
     - minor
     - The record runs the trim testbench on 20 seeds at every corner and the model testbench at its
       ``at`` points. It was not run on this release, and the datasheet gives the held-code figures
       as those of the previous release.
     - ``make held``.

The reviewer found sound: the controller's sequence, with reset, START and RECAL during the centring
step; the DAC's decoding of every pair of codes; the settling of a one-tap move in the 16-cycle wait;
the limiter's measured step (within a picosecond of a recomputation from written data, correct for a
transient that ends inside a window, zero and refused for a transient with no window), the gate's
corners at every window edge and the sines on nodes of their own; device bypass, which moved trip
points by at most 7.8 uV at the same stepping and left the operating points unchanged; the clocked
levels without a cap (within 0.02 mV); the 7-fire trial, whose crossing at ss_cold seed 1 agreed with
the controller's count of fires 17 to 24 within 0.004 of a step; the predicted brackets (1.6 mV
misses at codes 5 and 55 against a 6.4 mV half-width); and the packed requests.

6. Review of the calibration common mode and the gated clock
============================================================

The release before this one was run on a clean clone, its whole-macro testbench was run again on
its own, and one tt transient of it was run with its accepted time points written out. The findings
of that review, and those of a reviewer who read the planned tie and clock gate by hand estimates,
are listed below with their fixes in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R40
     - ngspice lowercases the d_cosim ``sim_args``, so under a folder with a capital letter the
       controller did not load and every top transient ran its full length without it.
     - serious
     - The wrapper names tk_ctrl.vvp relative to the run folder, and a 1 us load check stops the
       testbench first, naming the controller (note on the controller lost under a path with
       capitals).
     - Python tests: the top testbench's check from ``Projects/TraitKey/Run``, and stops with the
       controller missing, not a compiled design, another design and held in reset. The time-step
       record runs its two transients in folders of their own, and its first run on this release
       ran both without the controller, so it now copies the controller into each and checks it
       there before the transient.
   * - R41
     - Calibration put both inputs on OUTA, whose clocked level sat 4 mV to 12 mV above operation,
       and the found code's trip point reached 0.98 of a step in operation.
     - serious
     - INP stays on OUTA and INN on OUTB, and calibration closes a 112 Ohm (ss_cold) tie between
       OUTA and OUTB. The trim testbench has both real arrays and the tie.
     - The trim testbench's ``trim_centring`` at every corner and seed: at most 0.48 at tt, 0.42 at
       ss_cold and 0.52 at ff_hot over 20 seeds each in run L, with the offset after trim at most
       0.375 mV.
   * - R42
     - The comparator fired on all 386 cycles of a top transient and counted 105.
     - minor
     - The controller gates the comparator's clock through sky130_fd_sc_hd__dlclkp_1 inside tk_core
       to the counted fires, 4 warm-up fires before each window and the whole wait of a request.
       The limiter holds the step at 0.84 of its cap.
     - The logic testbench (CLK_EN against the reference model), the power testbench by block, the
       same-machine ratio of 0.82, and 0.68 once the bias and DAC copies were merged (sign-off run
       time, section 3), and ``make timestep`` (run X).
   * - R43
     - The bit-error plot, the held-code figures, the trim curve and the power came from earlier
       designs.
     - minor
     - ``make power-corners``, ``make trimcurve`` and ``make held`` were run on this release (runs Q,
       Y and Z), and the bit-error plot was drawn again from this release's CI run.
     - Datasheet, sections 6 to 8, each figure with its run.
   * - R44
     - A tie of 10 kOhm would leave 1.5 mV per sigma of the all-selected differential in the trim.
     - serious
     - The tie is 112 Ohm at ss_cold, and the trim testbench's stand-ins carry the die's own
       differential through the search.
     - ``make tie`` (run V): 0.065 mV to 0.067 mV across the tie at ss_cold on seeds 1 and 2 with
       18 mV either way, and the same codes (26 and 36) and offsets after trim as with the dies' own
       differential.
   * - R45
     - The clocked level depends on the challenge's weight, so calibration at weight 60 matches
       all-selected operation only.
     - serious
     - Not met. Three attempts are recorded in the note on the clocked array level moved by the
       comparator kick, and the item stands on the pending list as ``weight-levels``.
     - ``make weights`` (up to +20.7 mV at ff_hot, run G) and ``make cm``: with the operating level
       21 mV higher at ff_hot (20 seeds, run M2) the offset after trim moved by at most 0.40 mV
       and stayed at or below 0.54 mV against 1.2 mV.
   * - R47
     - The tie's turn-off charge outlasts a heavy request's 4-cycle wait.
     - serious
     - The pfet opens first while the nfet holds the nodes together, then the nfet, with every cell
       selected, and BUSY stays high for 8 cycles.
     - ``make settle``: the first counted fire within 0.009 mV (8-bit) and 0.004 mV (one-bit) of
       the same word's later value at ff_hot, and 0.001 mV and 0.002 mV at ss_cold, against 0.1 mV
       (run U).
   * - R48
     - With the clock gated, a one-bit node would still climb to its clocked level during the vote.
     - serious
     - A light request fires through its whole 64-cycle wait.
     - ``make settle``: OUTA - OUTB drifted by at most 0.059 mV, 0.049 mV and 0.033 mV over
       the seven fires at weights 1, 2 and 4 at ff_hot, and 0.058 mV, 0.023 mV and 0.012 mV at
       ss_cold, against 0.3 mV (run U).

R46 belongs to the trim span and stands on the pending list as ``trim-span``.

A reviewer with no part in the tie and the clock gate read the change by hand, with no simulation.
The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R49
     - The trimmed offset is judged at the all-selected level only, while votes at lower weight sit
       up to about 20 mV higher. By square law the input pair's gm, and so the trim's input-referred
       gain, follows the common mode, an estimated 0.5 mV to 1.1 mV on a large-offset die.
     - serious
     - Measured rather than estimated: the trim testbench with the operating level raised by the
       worst gap of each corner.
     - ``make cm``: with the operating level 21 mV higher at ff_hot (20 seeds, run M2) the offset
       after trim moved by at most 0.40 mV and stayed at or below 0.54 mV against 1.2 mV.
   * - R50
     - The weights and settling records gate nothing, and the weight-level gap was not on the
       pending list.
     - serious
     - The gap stands on the pending list as ``weight-levels`` with its best figures, and the
       records' figures are in the datasheet with their runs.
     - Pending list, ``make weights`` and ``make settle``.
   * - R51
     - The clock gate stood in the testbenches only, so a user wiring CLK to the core would fire
       the comparator every cycle.
     - moderate
     - The gate is part of tk_core, with CLK and CLK_EN pins, and runs from VDDA.
     - Top and power testbenches on tk_core.
   * - R52
     - The trim holds' kick level now follows the fire history, and TRIMP and TRIMN may see it
       differently near the ends of the code range.
     - moderate
     - Recorded: the settling record prints the spread of TRIMP - TRIMN before every counted fire
       of six requests.
     - ``make settle``: TRIMP - TRIMN spread by 0.011 mV at ss_cold and 0.077 mV at ff_hot over
       the 42 counted fires, under 0.011 mV at the input at the trim gain of 0.10 to 0.14 (run U).
   * - R53
     - An 8-bit request has only its 4-cycle wait before the vote, and nothing recorded its drift.
     - moderate
     - Recorded: the settling record prints the drift of every vote, the 8-bit ones included. The
       gated-switch attempt found that an 8-cell node needs about 15 cycles to settle to 0.1 mV at
       ss_cold, so the first counted fires of an 8-bit vote see part of the select step. Open.
     - ``make settle``: the 8-bit votes drifted by 1.15 mV at ss_cold and 0.64 mV at ff_hot over
       their seven fires (run U), and by 1.54 mV and 1.07 mV on the octet input pair (run SL). The
       heavy wait is now 9 cycles with the comparator fired through it, and the drift fell to
       0.062 mV and 0.051 mV (run SN, section 8). Another 8-bit word drifted by 0.70 mV to 0.74 mV
       in the weight-trips testbench (R64), so R53 stays open.
   * - R54
     - The controller load check passed on BUSY alone, which a controller held in reset also
       shows.
     - minor
     - The check also needs CALN low, which the controller sets only once it runs, and BUSY above
       0.75 VDD.
     - Python tests with the controller held in reset and with another design.
   * - R55
     - The stand-ins have 30 kOhm a side against the arrays' 15 kOhm, so the trim testbench sees half
       the tie's share.
     - minor
     - The tie record drives 36 mV on the stand-ins, the tie current of 18 mV (3 sigma) on the arrays.
     - ``make tie``.
   * - R56
     - The tie's nfet opens a cycle after the pfet, so the comment that it returns the pfet's charge
       was wrong.
     - minor
     - Comment corrected. The pfet's charge lands as common mode, and the nfet's settles in the
       8-cycle wait.
     - ``make settle``: the first-fire figures of R47 (run U).

The reviewer found sound: the gate's enable timing (launched on the falling edge, about 40 ns of
set-up, no runt pulse on reset), the parked comparator and latch, the warm-up-fire count of every
window, the tie's off-state leakage at ff_hot, the settling after the tie opens (about 50 ns against
the 560 ns of the wait) and the power testbench's every-cycle firing as the worst case.

Runs named in this section: run L is ``.ci/run`` on a clean clone of commit 7a55874 (note on
sign-off run time), and runs G, M2, Q, U, V, X, Y and Z ``make weights``, the ff_hot half of ``make
cm``, ``make power-corners``, ``make settle`` (seed 1, ss_cold and ff_hot), ``make tie``, ``make
timestep`` and ``make timestep-trim``, ``make trimcurve`` and ``make held`` on this release's
netlists, 25 December 2026 (datasheet, section 12).

7. Review of the ratio-set trim step
====================================

A reviewer with no part in the ratio-set DAC and the half-size trim pair read them with hand
estimates and ran the trim testbench at the supply crossings and at IREF of 0.8 uA and 1.2 uA, and
transients from a supply ramp, on commit 87db9e2 (25 December 2026). The findings and their fixes
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R57
     - The DAC's step follows VDDA (1.222 from 1.62 V to 1.98 V) while the trim gain is highest at
       ss_cold, so with ff at 1.62 V the reach fell to 23.16 mV on 2 of 4 seeds and with ss at
       1.98 V the step rose to 1.0625 mV on 1 of 4 seeds.
     - serious
     - None in this release. A reference that follows neither the supply nor temperature across the
       sink resistor is the fix (``crossings``).
     - The reviewer's trim runs at ff_hot_low and ss_cold_high; ``make crossings``.
   * - R58
     - At IREF of 0.8 uA the reach fell to 23.89 mV at ss_cold (seed 18 of 20) and the step rose to
       1.0125 mV at ff_hot (seed 1 of 3). The DAC's step does not move, but the arrays' clocked
       level rises above the replica's static level as IREF falls (+20 mV at ff_hot against
       +16 mV at 1 uA), and the trim gain with it.
     - serious
     - The datasheet gives the trim figures for IREF of 1 uA only, and the span at other currents
       stands on the pending list (``crossings``).
     - The reviewer's trim runs with TRIM_IREF_UA; ``make crossings``.
   * - R59
     - The sink loop slews its 0.9 pF capacitor with about 160 nA, so after a 0.2 us supply ramp the
       string current is within 1 % only after 8.6 us (ff_hot) to 10.8 us (ss_cold), longer than
       the 32 start-up cycles. A reset released with the supply could leave a wrong code.
     - serious
     - The datasheet requires RST_N low for at least 15 us after VDDA and IREF reach their levels.
       No testbench starts from a supply ramp.
     - The reviewer's transients from a supply ramp.
   * - R60
     - The power testbench gives 39.71 uW at tt against the 40 uW limit: the comparator rose from
       11.5 uW to 21.8 uW with the doubled tails, and the DAC from 2.8 uW to 5.7 uW.
     - minor
     - None in this release. The row is met, with 0.3 uW of margin.
     - ``power`` at tt in CI.
   * - R61
     - The octet kicks the arrays harder: with every cell selected the clocked level sits 16.0 mV
       above the static level at ff_hot (7.1 mV before) and 5.2 mV at ss_cold (2.7 mV), so the input
       pair runs up to 16 mV above the trim pair. A 40 mV operating shift moved the offset after trim
       by at most 0.40 mV.
     - minor
     - None. The offset after trim is met, and ``weight-levels`` stays open.
     - ``make cm`` (``TRIM_OP_SHIFT_MV``) in the review; ``make weights``.
   * - R62
     - Stale comments in the DAC (the replica's quarter-size copy, tap levels, the hold capacitors'
       settling, the amplifier's systematic error, the head resistance of a sink unit) and two
       datasheet sentences (the window's supply dependence, the IREF range).
     - minor
     - Corrected.
     - Reading.
   * - R63
     - The loop testbench measured the phase from its first point, so a loop of the wrong polarity
       could pass it.
     - minor
     - The testbench refuses a loop gain whose phase at the lowest frequency is more than 30 degrees
       from zero.
     - tests/test_dac_loop.py with a negated loop.

The reviewer found sound: every device's headroom at every corner, crossing and IREF point (the top
source at ff_hot keeps 0.22 V against 0.10 V), the replica's balance (the window's centre moves by
0.3 mV at most), the loop's phase margin of 76.1 to 76.6 degrees at the corners and both supply
crossings, confirmed by a voltage-injection check, the loop's start-up from zero, the DAC's step
over the resistor corner (within 0.4 %), the span bisections' brackets, the DAC's kick memory
(0.006 mV at the input), its settling in 4 to 6 cycles, the noise of the divider and string (0.05 mV
at most at the input), the raw offset sigma and the note's spread arithmetic.

8. Review of the heavy wait and the testbench cuts
==================================================

A reviewer with no part in them read the controller's 9-cycle heavy wait and the whole-macro
testbench's clock source and select drivers (the tree before commit 1e7462a, 25 December 2026), ran
the Python tests of the top testbench and the logic testbench, and ran the logic testbench on a copy
with a 5-cycle wait. The findings and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R64
     - The 9-cycle wait rested on estimates from the weights testbench's circuit at seed 1, and the
       testbench that the settling record uses changed with it.
     - serious
     - The settling record was run on the new controller and testbench: the 8-bit votes drift by
       0.062 mV (ss_cold) and 0.051 mV (ff_hot), every first-fire gap is under 0.01 mV.
     - ``make settle`` (run SN). Seed 2 was not run. The weight-trips testbench's 8-bit challenge
       of seed 1 at ss_cold (other cells) drifted by 0.70 mV to 0.74 mV in all four of its trials
       after the same wait, and that of seed 2 by 0.03 mV (run WT2, stopped during weight 8). The
       cause is not traced, and ``heavy-settling`` stays on the pending list.
   * - R65
     - The weight-trips testbench and its test still held the 4-cycle wait and tied it to the
       warm-up count.
     - serious
     - Its wait is 9 cycles, read against the controller by its test, and the tie to the warm-up
       count is gone.
     - tests/test_weight_trips.py.
   * - R66
     - The logic testbench's settling model still settled an 8-bit node in 3.75 cycles, so a
       controller with a 5-cycle wait passed it.
     - moderate
     - The model settles it in 8.75 cycles, so a wait of 8 or less reads wrong bits.
     - Logic testbench (``logic_bench``).
   * - R67
     - Datasheet, notes, README and pending list still described the 4-cycle wait, its fire
       counts and the open heavy-settling item.
     - moderate
     - Corrected, and the item left the pending list.
     - Reading.
   * - R68
     - The run-time claims of the two testbench cuts were not recorded, and an earlier note had
       found a fast clock edge slower.
     - moderate
     - Each cut was measured on the first 5.2 us of the tt deck and the note gives both, with the
       earlier finding put in its context.
     - Runs B (note on sign-off run time, sections 2 and 3).
   * - R69
     - The resistive select drivers give the same edge at every corner, and the wrapper's comment
       claimed no change of any analog node.
     - moderate
     - The comment gives the measured shift (0.2 mV in common mode, at most 0.11 mV apart at tt). A
       test checks that every select and flag pin has one resistor and every other output one kit
       cell.
     - tests/test_top.py; run SN at ss_cold and ff_hot.
   * - R70
     - The clock's start and the decision window's opening were two unlinked constants.
     - minor
     - The clock's start is derived from the window's opening, and a test checks that the ramp's
       midpoint is there.
     - tests/test_top.py.
   * - R71
     - The weights testbench typed in its 9 lead fires.
     - minor
     - A test ties them to the controller's HEAVY_WAIT, and the comment gives run WN for the
       calibration reference taking the same lead.
     - tests/test_weights.py.
   * - R72
     - The planted vote-threshold patch held the old wait as context, which ``git apply --check``
       refused.
     - minor
     - Context refreshed.
     - The planted fault ``logic_vote_threshold``.
   * - R73
     - The controller's timing figures in the datasheet came from before the RTL change.
     - minor
     - Taken again from the CI run of this release.
     - ``flow`` bench in CI.
   * - R74
     - The change carried unrelated edits (the common-mode record's shifts, the power section's new
       run) without their description.
     - minor
     - Described in the commit and in the datasheet's list of runs.
     - Reading.

The reviewer found sound: the controller's timing (9 uncounted and 7 counted fires, VALID 16 edges
after START, the light request unchanged at 71), its reset paths, the controller load check through
the resistive BUSY driver (an undefined bridge output sits at VDD/2 and fails the check), and every
testbench that reads the timing from the controller.


9. Findings in verification
===========================

The faults below were found by testbenches after the heavy-wait release, not by a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R75
     - Each array rectified the reset kick by its own cells, so a near-margin bit flipped at ff_hot.
     - serious
     - Input switches opened by the comparator clock, 2/0.35, so the kick stays on the held inputs.
     - ``function_near_margin`` rows; runs NB and G6.
   * - R76
     - The power testbench left out the clock gate's junctions and the wire on nets swinging from
       VDDA: 40.11 uW, not 39.71 uW.
     - moderate
     - Gate extracted, wire loads in tk_core, less DAC bias current.
     - ``power`` row; run PH.
