.. ------------------------------------------------------------------------
.. failure-flow-edge-pins.rst  Controller routing stuck at the edge pins
.. ------------------------------------------------------------------------

========================================
Controller routing stuck at the edge pins
========================================

1. Failure
==========

With the clock-enable output and the tie-settling state added, the controller's die grew to 152 um
and detailed routing no longer converged. It stopped improving with 20 to 22 met3 spacing
violations, all between a VSS strap and pins on the east edge.

2. Cause
========

At the new size a power strap fell at the core's east edge. With the flow's default core margin of
1 um, the met3 pads of the strap's via stack sat next to the edge pins, closer than the met3 spacing
rule, and the router had no track to move either to.

3. Fix
======

The floorplan sets a core margin of 4 um (flow/config.mk), which keeps the edge pins clear of any
strap at the core edge. The flow testbench then routed with no violation, 12.768 ns of setup slack
(slow) and 0.100 ns of hold slack (fast) at tt (``signoff sim`` of bench ``flow``, 24 December
2026).
