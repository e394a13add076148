.. ------------------------------------------------------------------------
.. failure-weights-kick.rst  Clocked array level against challenge weight
.. ------------------------------------------------------------------------

==================================================
Clocked array level moved by the comparator kick
==================================================

1. Failure
==========

Calibration ties OUTA to OUTB while each comparator input keeps its own array, so the trim is found
at the calibration's common mode and used at the operating one. The clocked level is the mean of
OUTA and OUTB just before a counted rising CLK edge, read before the first and the last of seven
counted fires after four warm-up fires. With the tie open it must stay within 1 mV of the
calibration's level (all 60 cells selected, tie closed) at weights 60, 30 and 16, at ss_cold and
ff_hot. The weights testbench prints the gap for each weight.

With always-on input switches the gap grew as the weight fell. The table below gives the range over
seeds 1 and 2 on the comparator of the release before (runs W0).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Weight 60 (mV)
     - Weight 30 (mV)
     - Weight 16 (mV)
   * - ff_hot
     - -0.90 to -0.20
     - +11.5 to +19.1
     - +18.6 to +21.0
   * - ss_cold
     - -0.36 to -0.30
     - +4.6 to +11.0
     - +5.3 to +7.5

The octet input pair of this release kicks the arrays harder, and the gap at weights 30 and 16 is
about twice as large at ff_hot. The table below gives the gap of run WL, range over seeds 1 and 2,
read as in runs W0 (the larger of the two counted reads). With 9 fires before the counted window,
as a heavy request now has, in place of 4, every figure moved by less than 0.1 mV (run WN), so the
gap is the kick's and not a settling that a longer wait would close.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Weight 60 (mV)
     - Weight 30 (mV)
     - Weight 16 (mV)
   * - ff_hot
     - -0.15 to +0.42
     - +26.6 to +34.8
     - +43.4 to +45.6
   * - ss_cold
     - -0.63 to -0.61
     - +7.4 to +14.0
     - +10.5 to +12.7

The table below splits each gap of run WL into the part that the operating points alone give (the
unclocked level of the weight less that of calibration, which is the selected cells' mismatch) and
the kick part, which is the rest.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 16 16 16 20

   * - Corner
     - Seed
     - Weight
     - Gap (mV)
     - Operating points (mV)
     - Kick part (mV)
     - Clocked less unclocked level (mV)
   * - ff_hot
     - 1
     - 60
     - +0.42
     - -0.07
     - +0.50
     - +17.9
   * - ff_hot
     - 1
     - 30
     - +34.80
     - +7.28
     - +27.52
     - +45.0
   * - ff_hot
     - 1
     - 16
     - +45.60
     - +1.47
     - +44.13
     - +61.6
   * - ff_hot
     - 2
     - 60
     - -0.15
     - -0.01
     - -0.14
     - +16.2
   * - ff_hot
     - 2
     - 30
     - +26.59
     - +1.65
     - +24.94
     - +41.3
   * - ff_hot
     - 2
     - 16
     - +43.41
     - -0.40
     - +43.81
     - +60.2
   * - ss_cold
     - 1
     - 60
     - -0.63
     - -0.11
     - -0.51
     - +5.0
   * - ss_cold
     - 1
     - 30
     - +14.04
     - +7.41
     - +6.63
     - +12.2
   * - ss_cold
     - 1
     - 16
     - +12.73
     - +1.70
     - +11.03
     - +16.6
   * - ss_cold
     - 2
     - 60
     - -0.61
     - -0.02
     - -0.59
     - +4.7
   * - ss_cold
     - 2
     - 30
     - +7.40
     - +1.66
     - +5.74
     - +11.0
   * - ss_cold
     - 2
     - 16
     - +10.51
     - -0.12
     - +10.63
     - +15.9

In calibration the clocked level sits 17.4 mV and 16.3 mV above the unclocked level at ff_hot and
5.6 mV and 5.2 mV at ss_cold. The level of weight 16 still rose by 0.12 mV to 0.18 mV between the
two counted reads, so its gap after a longer run of fires is slightly larger than the table gives.
The operating-point part is the same as in runs W0 (7.3 mV and 1.5 mV to 1.7 mV on seed 1), while
the kick part at ff_hot grew from about 12 mV and 19 mV to about 25 mV to 28 mV and 44 mV.

2. Cause
========

The deck of run W0 at ff_hot, seed 1, was run again with its node voltages written out.
The table below compares the operating point, the mean of OUTA over the last clock period and OUTA
just before the last counted rising edge.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Mode
     - Period mean less operating point (mV)
     - Clocked level less operating point (mV)
     - OUTA swing over a period (mV)
   * - Calibration
     - +1.6
     - +8.8
     - 1621 to 1674
   * - Weight 60
     - +1.3
     - +7.2
     - 1606 to 1688
   * - Weight 16
     - +2.6
     - +25.8
     - 1612 to 1688

The mean over a period hardly moves, so rectification by the cells accounts for at most 2.6 mV.
The level before the rising edge is what moves. The rising edge pulls both array nodes down by
45 mV to 60 mV through the input pair's gate charge, and the reset at the falling edge returns that
charge and pushes them up by as much. A downward step relaxes within a few nanoseconds, because
it turns the cells' diodes on harder. An upward step turns them off, so it relaxes only through the
cells' tails at their fixed current. At weight 16 the node falls back as a straight ramp of about
0.4 mV/ns and is still 25 mV high when the next fire starts. At weight 60 the tails carry nearly
four times the current, and in calibration the tie's channel adds capacitance, so the reset kick has
largely decayed. The gap is therefore the unrelaxed reset kick, made slow by the cells' one-sided
conduction.

3. Attempts
===========

Each attempt below was run on the decks of runs W0, on the comparator of the release before, with
only tk_inmux changed. None has been run with the octet input pair. The kick part is the gap less
the gap between the operating points, which belongs to the cells' mismatch (section 5). Figures
are the worse of the two seeds at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input path
     - Kick part, weight 60 (mV)
     - Kick part, weight 30 (mV)
     - Kick part, weight 16 (mV)
   * - Always-on 2/0.35 switches
     - -0.90
     - +11.8
     - +19.5
   * - As above, with a 20 um x 20 um MIM capacitor a side on the inputs
     - +0.77
     - +3.7
     - +5.2
   * - 2/0.35 switches gated by CLK
     - +0.28
     - -1.35
     - -2.89
   * - 0.42/0.35 switches gated by CLK
     - +0.12
     - -0.15
     - -0.50

The capacitor only slows the kick, and it slows the array's settling by the same factor. With the
switches gated, the array no longer sees the comparator's kick, and what is left is the switch's own
channel charge, which falls with its area.

4. Gated switches, not adopted
==============================

In the third attempt the input switches of tk_inmux were driven by the comparator clock and were
on only while it was low. Through the evaluation and the reset edge each comparator input then held
on its own 200 fF, and the reset edge returned the charge that the rising edge took from the same
capacitor. The switches were 0.42/0.35 low-threshold pfets, with the cross dummies at the same
size. The table below gives the weights testbench with that netlist, range over seeds 1 and 2
(runs W3).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Weight 60 (mV)
     - Weight 30 (mV)
     - Weight 16 (mV)
   * - ff_hot
     - +0.05 to +0.11
     - +1.60 to +7.16
     - -0.84 to +0.98
   * - ss_cold
     - -0.07 to +0.03
     - +1.73 to +7.50
     - -0.25 to +1.59

The clocked level of every mode then lay within 0.5 mV of its operating point at ff_hot and within
0.3 mV at ss_cold, and the trim testbench at ss_cold, seeds 1 and 2, gave a trimmed offset of
0.325 mV and a centring figure of 0.42. The limit was still missed at weight 30 at both corners and
at weight 16 at ss_cold, seed 1, because the operating points alone differ by that much. With the
tie open, the level of each array is the current-weighted mean of its selected cells, so it carries
their mismatch (7.3 mV to 7.5 mV at weight 30 and 1.5 mV to 1.7 mV at weight 16 on seed 1, at both
corners). No change to the input path can remove it from OUTA and OUTB.

The gated switches also cost settling. The array node is less loaded while CLK is high, and it
overshoots further after a select change (+9.5 mV against +5.6 mV one cycle after the change at
ff_hot). From every cell to the weight-16 challenge of seed 1, the level four cycles after the change
was 0.52 mV off its final value at ff_hot and 0.13 mV at ss_cold, against 0.17 mV and 0.03 mV with
always-on switches. The held inputs also add about 0.13 mV rms of sampled thermal noise at 27 C.
The netlist was therefore not adopted, and this release still has the always-on switches.

The same switches were tried again on the octet input pair (note on the clocked array differential
moved by the kick). Run WG gave the weights testbench with them, seeds 1 and 2, with the 9 fires of
a heavy request before the counted window, in mV: at ff_hot +0.14 to +0.18 at weight 60, +2.01 to
+7.63 at weight 30 and -0.16 to +1.62 at weight 16, and at ss_cold -0.02 to +0.06, +1.97 to +7.70 and
+0.22 to +2.06. Every clocked level lay within 0.8 mV of its unclocked operating point, so what was
left is the selected cells' mismatch. They were set aside again for the trim step that they raised.

5. What the gap costs, and what is open
=======================================

The trip point at the found code was bisected again on the trim testbench's decks (ss_cold, seeds 1
and 2, run T3), to 0.03 mV, with the stand-ins' common level 10 mV above and 10 mV below the clocked
operating level. It moved by -0.022 mV and +0.009 mV per mV of common mode, so the 21 mV of the
worst gap at ff_hot of runs W0 shifts the trimmed offset by about 0.5 mV on a die like seed 1, and
the 7.5 mV that the cells alone give at weight 30 by about 0.17 mV. At the same rate the 45.6 mV of
run WL would shift it by about 1.0 mV. On the octet input pair run CM2 measured about 0.58 mV for it
(below).
The item stands on the pending list as ``weight-levels``. The record ``make cm`` runs the trim
testbench on 20 seeds with the operating level raised by the worst gap of each corner. Its ff_hot
half (21 mV, always-on switches, 24 December 2026) moved the offset after trim by at most 0.35 mV,
and the worst offset stayed at 0.425 mV against the 1.2 mV limit. Run T3 and this record were both
made before the octet input pair. The record's shifts (21 mV at ff_hot and 11 mV at ss_cold) are
below the worst gaps of run WL (45.6 mV and 14.0 mV). Run CM2 ran it again on the octet input pair
with 46 mV at ff_hot and 14 mV at ss_cold. Every seed kept its code, and the offset after trim moved
by at most 0.58 mV at ff_hot and 0.26 mV at ss_cold, to at most 0.84 mV and 0.59 mV against the
1.2 mV limit, with the found code's trip point up to 0.87 and 0.75 of a step. The worst rate is then
about 0.013 mV per mV at ff_hot. At ss_cold the reach measured at the raised level fell to 23.3 mV
on 11 of 20 seeds, so the trim pair's reach also shrinks as the inputs' common mode rises above
the trim holds.

To the weight-8 challenge at ss_cold neither input path settles in four cycles (6.5 mV and 5.7 mV
off the final level). The node decays by a factor of about 0.67 a cycle and needs 15 cycles for
0.1 mV, so the first counted fires of an 8-bit vote see part of the select step. The settling of an
8-bit request with the octet input pair is given in the note on the settling of the array nodes.

6. Runs
=======

- Runs W0: ``make weights`` (weights testbench, seeds 1 and 2, ss_cold and ff_hot) on the netlist of
  the release before the octet input pair, 24 December 2026.
- Run WL: ``make weights`` on commit cb1e354, 25 December 2026, with ``-j 1`` in place of ``-j 2``
  and other simulations on the machine. Its four transients took 7.2 minutes of wall time and
  7.2 CPU-minutes. The attempts of section 3, the gated-switch netlist of section 4, the trip point
  against common mode of run T3 and ``make cm`` were not run again on this release.
- Run CM2: ``make cm`` with 46 mV at ff_hot and 14 mV at ss_cold on commit 8f11443, 25 December
  2026, beside the time-step record.
- Run WN: ``make weights`` with 9 fires before the counted window, on the tree that changes the
  heavy request's wait to 9 cycles, 25 December 2026, beside other simulations.
- Runs W1 to W3: the decks of runs W0 with tk_inmux replaced by each attempt's netlist, and W3 also
  through ``signoff sim`` with that netlist in place.
- Run T3: the trim testbench at ss_cold, seeds 1 and 2, with the gated-switch netlist, and its decks
  bisected again at the shifted common levels.
- Run WG: ``make weights`` with the input switches gated by the comparator clock on the octet input
  pair, 26 December 2026, beside other simulations.
