.. ------------------------------------------------------------------------
.. failure-top-calibration.rst  Whole-macro calibration inverted at ff_hot
.. ------------------------------------------------------------------------

==========================================
Whole-macro calibration inverted at ff_hot
==========================================

1. Failure
==========

The top testbench (calibration and eight voted responses, two seeds a corner) ran its transient at
reltol 1e-3 with xtrtol 7, against the configuration's reltol 1e-4. Each bit is compared with the
model's differential where the model's margin exceeds 3 mV. The results at that setting are below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 16 40

   * - Corner
     - Trim codes
     - Model misses
     - Flipped bits
     - Remark
   * - tt
     - 40, 23
     - 0, 1
     - 0, 0
     - seed 2 answers 0 at +5.5 mV of array differential
   * - ss_cold
     - 33, 39
     - 0, 0
     - 0, 0
     -
   * - ff_hot
     - 0, 0
     - 0, 1
     - 1, 1
     - CAL_RAIL on both seeds

The trim testbench finds codes from 20 to 49 at ff_hot over 20 seeds, so the calibration at ff_hot
did not follow the trim at all.

2. Cause
========

The transient was too loose to follow the comparator's regeneration, and the comparator answered
against its input. A rerun of the ff_hot calibration of seed 1 with the comparator inputs, the trim
levels and Q saved (the testbench's own deck at reltol 1e-3, cut at 15.2 us) showed the trim
difference TRIMP - TRIMN falling from +2.3 mV at code 32 to -146 mV at code 0, while INP - INN stayed
within 0.1 mV, and Q high in 136 of 140 sampled fires. The trim difference is what the DAC must give,
(2 code - 63) x 2.36 mV at 1.98 V, so the DAC and the multiplexer worked. Q high at a trim difference
of -146 mV is the comparator deciding against its input, which every step of the search then
followed down to code 0.

The transient's steps across each decision were 0.16 ns to 0.28 ns, ten to twenty times the
regeneration time constant of about 14 ps at ff_hot. With a step that long the integrator reverses the
sign of the growing LP - LN at each step (the note on the time step, section 1), and the latch
resolves to whichever sign it holds when it leaves its linear region. The first version of this note
blamed the kick of each fire through the multiplexer switches. That was wrong, since the same netlist
with only the tolerance line removed calibrates normally.

3. Fix
======

The testbench no longer sets a tolerance of its own and runs at the configuration's reltol 1e-4. It
also caps the time step over every decision that the controller counts, with a dummy PWL source whose
corners are breakpoints, and ``make timestep`` shows that its decisions are those of a finer run (see
the note on the time step across the comparator's decisions, sections 2 and 3).

4. Results
==========

The table gives the top testbench's figures at the configuration's tolerance, each seed's trim code
first. CAL_RAIL was low and all eight challenges were answered in every run listed. The flipped bits
are counted against the same seed at 1.8 V and 27 C on the same process.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 12 48

   * - Corner
     - Trim codes
     - Model misses
     - Flipped bits
     - Response words
     - Run and design
   * - tt
     - 36, 30
     - 0, 0
     - 0, 0
     - 118, 7
     - ``signoff sim signoff/trait_key.toml top --corner tt --samples 2 -j 2``, no step cap,
       schematic comparator and first DAC
   * - tt
     - 32, 36
     - 0, 0
     - 0, 0
     - 116, 71
     - ``signoff sim signoff/trait_key.toml top --corner tt -j 2``, 20 ps cap, drawn comparator,
       replica DAC with its 1.0 uA sink
   * - ss_cold
     - 31, 32
     - 0, 0
     - 0, 0
     - 84, 71
     - ``signoff sim signoff/trait_key.toml top --corner ss_cold,ff_hot -j 4``, 40 ps cap, KLU and
       xtrtol 7, drawn comparator, replica DAC with its 1.5 uA sink
   * - ff_hot
     - 30, 29
     - 0, 0
     - 0, 0
     - 116, 7
     - the same run, 20 ps cap
   * - tt
     - 31, 31
     - 0, 0
     - 0, 0
     - 84, 7
     - ``.ci/run`` on a clean clone, final design; its ss_cold and ff_hot figures are those of the
       run above

Seed 1 at ff_hot answers 0 at the corner and 1 at 1.8 V and 27 C for challenge ad9b0d441680402, whose
model margin is 0.29 mV, far inside the 3 mV that the rows leave out. The whole macro at every corner
on the final design is in the CI log, since CI runs the top testbench at all three corners.
