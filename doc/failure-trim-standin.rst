.. ------------------------------------------------------------------------
.. failure-trim-standin.rst  Trim testbench sources and stand-ins
.. ------------------------------------------------------------------------

===========================================
Trim testbench: sources and stand-ins
===========================================

1. Failure
==========

The first trim testbench drove INN through 30 kOhm and 200 fF, as an array-like source, while INP
stayed on array A. With no mismatch the search settled on code 33, yet the bisection at that code
found the trip point at -1.4 mV, so the trimmed offset read 1.4 mV against the specification's
1.2 mV. Changing only the stand-in moved the trip point at code 33 from -1.4 mV (200 fF) to below
-4 mV (130 fF), and to +2 mV with a 100 Ohm source.

The input pair kicks both inputs at every rising clock edge, and when the two inputs see different
sources the common-mode kick becomes a differential error during integration. A second tk_array
on INN matched the sources but cost about 1.1 s of CPU a clock cycle and 3 minutes a sample, and it
still gave trimmed offsets up to 7.6 mV under mismatch. The cause was the size of the kick itself,
which is described in the note on the comparator offset moved by the input kickback.

2. Present testbench
====================

The trim testbench is a command testbench in two ngspice runs. The first takes the array common
mode from tk_bias and one tk_array with every bit set, and the DAC's two outputs at all 64 codes
from their operating points, with their output resistance from a 10 nA probe at code 32. The second
simulates tk_inmux, tk_comparator and tk_latch with OUTA and OUTB each driven through the same
30 kOhm and 200 fF, so that the two inputs see identical sources in both modes.

In the second run the DAC is represented by its own levels at the code under test, behind its
measured output resistance and the same hold capacitors as in tk_dac. Clocked for 30 cycles with
the full DAC in place, the difference of the two taps moved by at most 11 uV, about 2 uV at the
input, so the stand-in changes no figure, and it makes the transient about nine times faster.

The search follows the controller: from the MSB, each bit is set, 8 fires are counted, and the bit
is kept when 4 or fewer are ones. Each step starts from the operating point at the trial code in
place of the 16-cycle wait, since the DAC bench shows the taps settled within 15 cycles at ss_cold.
The trip points are then bisected with CAL low, OUTA at the common mode plus half the input and
OUTB at the common mode minus half. Each trial also starts from the operating point and reads Q
at the falling edge after the third fire. The trip points are quoted as V(OUTA) - V(OUTB).

3. Later changes
================

The DAC's switch trees carry no DC current, so its outputs at code k are exactly taps k and 63 - k.
The first run now reads all 64 taps from one operating point, checks the two outputs at code 32
against their taps to 20 uV, and probes each output alone. The earlier testbench probed both
outputs at once, and since each probe current also flows through the string segments above the
other tap, it read the output resistance about 60% high (281 kOhm against 168 kOhm for seed 1 at
ss_cold).

Each search step now fires 16 times before its 8 counted fires, and each trip-point trial reads the
seventh fire (see the note on trim decisions read before the input kick settled). A sample takes
about 90 s at tt and 130 s at ss_cold and ff_hot, where the search is also run at 1.8 V and 27 C for
the held-code figure.
