.. ------------------------------------------------------------------------
.. failure-ctrl-valid-recal.rst  VALID cleared by a recalibration
.. ------------------------------------------------------------------------

===================================
Controller: VALID cleared by RECAL
===================================

1. Failure
==========

VALID must stay high from the end of a response until the next START. The controller cleared VALID
and RESPONSE when it accepted RECAL, so a host that read the response after requesting a
recalibration found VALID low and RESPONSE 0. The earlier logic testbench did not catch it, because
it expected VALID to fall on RECAL and checked only the rise of VALID.

2. Cause and fix
================

The RECAL branch of the idle state reset VALID and RESPONSE with the other flags. The two lines were
removed, so both are now kept through a recalibration and VALID falls only on the next accepted START.
The logic testbench now compares every output with a reference model of the sequence after every
falling edge, so an output that departs from the pin rules in any cycle fails it. The logic testbench
run (``signoff sim signoff/trait_key.toml logic``) gave 0 failures after the fix, and the CI run of the
release (run E of the datasheet) met the logic rows.
