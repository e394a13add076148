.. ------------------------------------------------------------------------
.. failure-cosim-path-case.rst  Controller lost under a path with capitals
.. ------------------------------------------------------------------------

=========================================
Controller lost under a path with capitals
=========================================

1. Failure
==========

The whole-macro testbench gave d_cosim the absolute path of tk_ctrl.vvp. In a clone below a folder
whose name has a capital letter, ngspice printed "Unable to open input file" and then
"mismatched XSPICE/co-simulator input counts: 65/0", and went on to run the whole transient without
a controller. Every function row failed, but only after each transient had run its full length,
about 40 minutes of CPU a transient.

2. Cause
========

ngspice lowercases the text of a model card, the ``sim_args`` string of d_cosim included, so the
path that reached Icarus named a folder that does not exist. The load failure is only a message,
and the transient runs on with the co-simulator's outputs at their initial values.

3. Fix
======

The wrapper names the controller as ``tk_ctrl.vvp``, relative to the run folder, which is the
transient's working folder, and the testbench compiles the controller into that folder. Before the
first transient a 1 us deck loads the controller and checks that BUSY comes out of reset high. A
missing or unreadable tk_ctrl.vvp, or either ngspice message, stops the testbench there with a
message that names the controller. The same check runs in the time-step and settling records. The
Python tests set up the deck below a folder with capitals (``Projects/TraitKey/Run``) and run it up
to that check, and also check the stop with the file missing and with a file that is not a
compiled design.

4. The time-step record
=======================

The time-step record runs its bench and fine transients side by side, each in a folder of its own
below the run folder. Its first run with the relative path found no tk_ctrl.vvp there, and both
transients ran to their end without a controller, because the load check had run in the parent
folder only. The record now copies the controller into each folder and runs the load check there
before the transient.
