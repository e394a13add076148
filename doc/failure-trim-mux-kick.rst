.. ------------------------------------------------------------------------
.. failure-trim-mux-kick.rst  Calibration error from the input switches
.. ------------------------------------------------------------------------

==================================================
Calibration error from the input multiplexer
==================================================

1. Failure
==========

With the replica-referenced DAC, the time step capped over each decision and the search firing
through the controller's wait, the trim step at ss_cold was 0.55 mV to 0.70 mV on every seed, yet
9 of 20 seeds kept more than the specification's 1.2 mV after trim (largest 2.55 mV on seed 17).
The run was ``signoff sim signoff/trait_key.toml trim --corner ss_cold --samples 20 -j 3``. The
search ended on seed 17 at code 42, while the trip point at code 42 with INN on OUTB was
+2.55 mV and the code that nulled it was about 46.

2. Cause
========

The comparator kicks INP and INN at every rising CLK edge. The 0.84/0.15 pfet switches of tk_inmux
sit at the array's 0.92 V common mode at ss_cold, where they pass with about 100 kOhm to 500 kOhm,
and the local 200 fF input capacitors do not return to the source before the next fire. The kick
is rectified into a common-mode rise of about 12 mV, and the mismatch of the two switches in the
path turns part of it into a differential shift. Calibration takes INN through XMNA and operation
through XMNB, so the two modes see different shifts, and the search trims the wrong one.

For seed 17 at code 42 the table below gives INP - INN just before the 16th rising edge, less the
input applied at the sources, from the testbench's own core deck.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Mode
     - Shift of INP - INN (mV)
   * - CAL high, both inputs on OUTA
     - +2.00
   * - CAL low, -2.55 mV applied
     - -0.22
   * - CAL low, +2.55 mV applied
     - -0.53

The difference between the modes, 2.2 mV to 2.5 mV, is the residual that the trim left.

3. Fix
======

Every switch of tk_inmux is now a pfet_01v8_lvt of 2/0.35. At 0.92 V and ss_cold it passes with
about 10 kOhm, so each input settles within a few nanoseconds of the kick and no shift builds up.
The lengths of both pairs of the comparator and its input capacitors were left as they are.

The trim testbench was rerun at ss_cold on the same 20 headers with the new switches (the
comparator's mismatch draw changes with the devices placed before it, so the seeds are not the
same dies as before). The results are in the closing section of the note on the trimmed offset
miss at the slow, cold corner.
