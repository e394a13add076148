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
38 cell tails. A loop holds 69 resistors, each of eight segments' length, at a quarter of VDDA
(res_high_po throughout), and the string carries that current, so one segment drops

    V_seg = (VDDA / 4) x R_segment / R_sink

which follows neither IREF nor the resistor corner. The top source is a degenerated pfet copy of the
sink, and only its difference from the sink reaches the replica, moving the window by a few tenths
of a millivolt. The loop's amplifier is a pfet pair with a 0.9 pF capacitor on its output, and its
loop gain, opened for AC at its input, has a phase margin of 77 degrees at every corner
(``dac_loop_margin``).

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

RESULTS

3. Runs
=======

RUNS
