.. ------------------------------------------------------------------------
.. design_review.rst  Design review findings and their coverage
.. ------------------------------------------------------------------------

=====================
trait-key design review
=====================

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
     - The controller waits 64 cycles for fewer than 8 set bits and 4 cycles otherwise.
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
       its temperature coefficient. With no mismatch the trip points at codes 0 and 63 are
       +-14.7 mV (ss devices, res low, 1.62 V, 0 C) and +-15.3 mV (ff_hot), against the
       specification's +-24 mV. At 5 mV of raw offset sigma about 0.3 % of dies end the search at
       code 0 or 63 (CAL_RAIL).
     - serious
     - None in this release. A sink current set across a res_high_po resistor, which makes the step
       a resistor ratio, or a seventh code bit, would restore the span. The item stands on the
       pending list (``trim-span``).
     - The trim testbench's step (``trim_step_mv``) and the DAC testbench's step at every corner.
   * - R18
     - The step carries the mismatch of the 25 sink units against the bias, about 10 % sigma
       (``dac_step_mv`` 3.64 mV to 5.25 mV over 20 seeds at ss_cold), so the span of a low die
       shrinks to about +-12 mV and a high die at ff with res high reaches about 0.9 mV a step.
     - minor
     - Larger sink units, with the same fix as R17.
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
     - The string is 121 kOhm at 1.0 uA, because a 0.9 MOhm window would leave about 1 MOhm behind
       each hold capacitor. The README states the DAC as built.
     - README, section 1.

The reviewer found sound: the sink's headroom at tap 0 (0.79 V at ss_cold against a 1 % point of
0.59 V), the settling of the largest search step (13 cycles at ss_cold against the 16-cycle wait), the
leakage of the low-threshold switches at ff_hot (about 1 pA), the replica's tracking of the array common
mode (within 0.05 mV), the power (1.0 uA in the string) and the kick on the hold capacitors (about 0.2 mV
at the input, the same in both modes).
