.. ------------------------------------------------------------------------
.. failure-raw-offset-integration.rst  Raw offset raised by a shorter integration
.. ------------------------------------------------------------------------

===============================================
Raw offset raised by a shorter integration
===============================================

1. Failure
==========

The trim pair was made a half-size copy of the input pair so that the trim gain would be a ratio.
The first version kept the input pair and added one 3/0.5 finger a side with a 1 um tail. Over the
trim testbench's 20 seeds the raw offset sigma rose to 5.41 mV at tt and 6.55 mV at ff_hot, against
the specification's 6 mV and 4.89 mV at ff_hot in the release before. The trim pair's own mismatch,
about 3.9 mV between its two fingers and a gain of 0.47, accounts for only 1.8 mV of it. Stripping
the extraction's capacitors from the same netlist left the figure at 5.47 mV at tt, so the wiring was
not the cause.

2. Cause
========

Both pairs' tails discharge dp and dn together, and the latch turns on when their common mode has
fallen by about a threshold. The larger trim tail made that happen sooner, so the input pair
integrated its differential for a shorter time, and the latch pair's own offset reached the input
with less gain. The effect is largest at ff_hot, where the devices are fastest. Doubling the input
pair to a four-finger octet, with the trim pair a cross-quad of its half, lowered the pairs' own
share but doubled the tail current again, and the sigma at ff_hot rose to 8.15 mV.

3. Fix
======

The integrating capacitors grew from 5 by 5 um to 8.5 by 8.5 um of MIM, about 150 fF, which gives
back the integration time for the 2.4 times larger tail current. The raw offset sigma is now 3.43 mV
at tt, 2.82 mV at ss_cold and 4.98 mV at ff_hot (run W of the note on the trim step as a ratio), and
the input-referred noise fell with the longer integration.
