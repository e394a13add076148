.. ------------------------------------------------------------------------
.. trim-step.rst  Trim step as a ratio, and its spread
.. ------------------------------------------------------------------------

===============================
Trim step as a ratio
===============================

1. Design
=========

The input-referred trim step is the trim gain G, the trim pair's transconductance over the input
pair's, times the DAC's differential step D. The half-span is about 31.5 G D, so a half-span of at
least 24 mV and a step of at most 1.0 mV together leave a total spread of G D of 1.31 over every
corner, seed, crossing and IREF point. The release before set D by a sink of 1.52 times IREF through
one string segment and G by a 2/1 trim pair 185 mV below the input common mode, and G alone spread
from 0.084 to 0.145. Both are now ratios.

The DAC's string hangs between a current source at its top and a sink at its bottom, and its tap 32
is held at the arrays' common mode by 38 copies of the unit cell's pfet diode on their own sink of
38 cell tails. A loop holds 80 resistors, each of eight segments' length, at a quarter of VDDA
(res_high_po throughout), and the string carries that current, so one segment drops

    V_seg = (VDDA / 4) x R_segment / R_sink

which follows neither IREF nor the resistor corner. The top source is a degenerated pfet copy of the
sink, and only its difference from the sink reaches the replica, moving the window by a few tenths
of a millivolt. The loop's amplifier is a pfet pair with a 0.9 pF capacitor on its output, and its
loop gain, opened for AC at its input, has a phase margin of 76 degrees and a unity-gain frequency
of 170 kHz to 200 kHz at every corner (``dac_loop_margin``).

The comparator's trim pair is a half-size copy of its input pair: the input pair has four fingers a
side of 3/0.5 in a common-centroid octet, the trim pair two fingers a side of 3/0.5 in a cross-quad,
and their tails are two and one fingers of 2/0.15. The DAC's window is centred on the input common
mode, so both pairs run at one current density and G is their size ratio at every corner. The
fingers share one width, because the kit's narrow fingers carry less current per micrometre (a
0.75 um finger 8 % to 23 % less than a 3 um finger at ss_cold), which made a quarter-size copy in
0.75 um fingers lose its ratio. The input pair was doubled so that the trim pair's own offset, scaled
by G, leaves the raw offset sigma within its limit.

2. Spread
=========

The spread of this design is given per corner in the table below, from the trim testbench's 20
seeds a corner (run W, section 4). D is the DAC's differential step per code at the taps, and G is
the trim gain from the span, the mean of the trip shifts at codes 0 and 63 over 31.5 D. The step is
the larger of the found code's two neighbour steps, each the difference of two trip points bisected
to 0.05 mV, so a single step carries up to 0.1 mV of resolution.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 14 16 14

   * - Corner
     - G, range (sigma)
     - D (mV), range (sigma)
     - G D, mean (mV)
     - Half-span (mV)
     - Step (mV)
   * - tt
     - 0.514 to 0.550 (1.7 %)
     - 1.581 to 1.639 (0.9 %)
     - 0.852
     - 26.14 to 27.61
     - 0.825 to 0.925
   * - ss_cold
     - 0.529 to 0.572 (2.0 %)
     - 1.423 to 1.476 (0.9 %)
     - 0.796
     - 24.19 to 26.04
     - 0.725 to 0.925
   * - ff_hot
     - 0.501 to 0.544 (2.0 %)
     - 1.740 to 1.803 (0.9 %)
     - 0.918
     - 28.03 to 30.07
     - 0.913 to 0.975

The DAC's share over corner is VDDA's own: D at ff_hot is 1.222 times D at ss_cold, which is 1.98 V
over 1.62 V, and it follows neither IREF nor the resistor corner. Its share over mismatch is 0.9 %
sigma, from the amplifier's offset, the sink copy and the segments. The comparator's share over
corner is 1.06 (G highest at ss_cold), and over mismatch 1.7 % to 2.0 % sigma, from the trim
pair's and the input pair's threshold mismatch and their tails'. Together G D spans 1.153 over the
corners' means, and the half-span 1.243 over every seed, against the 1.31 that a 24 mV half-span and
a 1.0 mV step allow. The half-span is 24.19 mV at worst (ss_cold) and the step 0.975 mV at worst
(ff_hot), so the margins are about 1 % and 2.5 %.

The input switches of the current release open while the comparator's clock is high, so each input
is held through the evaluation. That raises G by about 6 % at ss_cold and less at the other corners,
which offsets part of D's fall at ss_cold. In run GS (the CI run of that release, same
testbench and seeds) G from the span lies between 0.498 and 0.601, the half-span is 25.48 mV at
worst (ss_cold) and the step 0.963 mV at worst (every corner), so the margins are about 6 % and 4 %.

The supply is the term that is left. At the crossings the process and the supply no longer move
together: ss with 1.98 V keeps ss_cold's higher G with ff_hot's larger D, and ff with 1.62 V the
opposite, so the step and the span there move outside the corners' range: with ff at 1.62 V the
reach fell to 23.16 mV on 2 of 4 seeds, and with ss at 1.98 V the step rose to 1.0625 mV on 1 of 4
(runs made in the review of this design, design review R57). IREF does not move D, but at 0.8 uA the
arrays' clocked level rises further above the replica's static level and G with it: the reach fell
to 23.89 mV at ss_cold and the step rose to 1.0125 mV at ff_hot (R58). The figures of section 2
therefore hold for IREF of 1 uA at the three sign-off corners. A reference that follows neither the supply nor
temperature, a bandgap voltage across the sink resistor, removes the 1.222, and is the next step.

A 6-bit code holds the window. The raw offsets of the 60 seeds lie between -12.1 mV and +4.1 mV,
within the reach of 24.19 mV at worst, and the search found codes 18 to 36, at least 18 codes from
either rail.

3. Designs tried
================

The step was first set by a sink of 38 cell tails (R17, R21), then by the loop of section 1 with
trim pairs of three kinds. Each was run on the trim testbench, and the table below gives what each
showed.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Trim pair
     - Outcome
   * - The 2/1 pair of the release before, at the centred window
     - G 0.12 at ff_hot to 0.17 at ss_cold (2 seeds a corner), so the corners spread the step by 1.4
       against the supply's 1.22 in the other direction.
   * - Quarter-size copy in four 0.75/0.5 fingers
     - G 0.165 to 0.224 at ff_hot over 20 seeds, because the narrow fingers' own mismatch is large
       against the trim pair's overdrive. 10 of 60 steps above 1.0 mV and 2 half-spans below 24 mV.
   * - Half-size copy, one 3/0.5 finger a side, input pair unchanged
     - Span and step met (24.16 mV and 0.988 mV at worst), but the raw offset sigma at ff_hot was
       6.55 mV against 6 mV (6.40 mV with 76 fF integrating capacitors).
   * - Half-size copy of an octet input pair, 53 fF integrating capacitors
     - The raw offset sigma at ff_hot was 8.15 mV: the doubled tails halved the integration time,
       and the latch's offset reached the input with less gain.
   * - The same with about 150 fF integrating capacitors (this design)
     - Every trim row met at every corner (section 2).

4. Runs
=======

- Run W: ``signoff sim signoff/trait_key.toml trim --corner tt,ss_cold,ff_hot --samples 20`` on the
  netlists of commit 87db9e2, 25 December 2026. The trim testbench is deterministic, so CI runs of
  the same commit give the same figures.
- The designs of section 3 were run in the same way on the working tree before that commit, with the
  sink resistor of 25 to 78 units as each trim pair needed, 25 December 2026.
- Run GS: ``.ci/run`` on a clean clone of commit 29f08ef, with the input switches opened by the
  comparator clock, 26 December 2026.
