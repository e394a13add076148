.. ------------------------------------------------------------------------
.. failure-layout-offset.rst  Offset added by the first comparator routing
.. ------------------------------------------------------------------------

=============================================
Comparator offset from unbalanced wiring
=============================================

1. Failure
==========

The first drawn comparator passed DRC and LVS, but with its extracted netlist the macro's comparator
testbench missed the latch row at tt: ``signoff sim signoff/trait_key.toml comparator --corner tt``
gave ``q_errors = 1`` and a decision delay of 1.77 ns, against 0 and 0.77 ns on the schematic. A
slow decision at a 2 mV input points at an offset close to the input. The offset testbench of the
comparator alone (benches/comparator_offset.sp, no mismatch) found the trip point at 1.80 mV on that
layout, against 0.003 mV on the schematic.

In that routing each routing channel gave every net one metal 2 track. The cross-quads and the
cross-coupled latch make the two halves of a pair cross (dp and dn under the second row of each quad,
lp and ln under both latch rows), so a net and its twin sat on different tracks with different
neighbours. The extraction showed, for example, 0.96 fF from CLK to ln against 0.62 fF to lp, and
0.34 fF from dp to ln against 0.06 fF from dn to lp. With every coupling capacitance replaced by the
mean of itself and its mirror twin, the trip point fell to 0.009 mV, so the wiring alone was the cause.
Evening out one pair at a time moved the trip point by up to 4 mV, in both directions, and the
CLK coupling onto the latch nodes weighed most.

2. Fix
======

Every net that crosses has a trunk on both sides of the block. Each channel takes a net's pins on the
left to its left trunk and those on the right to its right trunk, so a net and its twin always share
a track, one on each half. The two trunks of each pair are joined once, by a link track just below
the pair's first pins, with a VSSA track on each side of the pair's two links. The script checks that every pin has a track, and
tests/test_layout.py checks that the pins and trunk landings of twin nets mirror each other.

The table below gives the trip point of the comparator alone for both routings, from
``signoff sim signoff/tk_comparator.toml offset --corner CORNER`` (no mismatch, step under 10 ps),
with TRIMP and TRIMN at 0.777 VDD behind 190 kOhm as that testbench then held them. Held at the DAC's
own levels, the mirrored routing gives -0.085 mV, -0.026 mV and -0.231 mV (datasheet, section 11).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Netlist
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - Schematic (``--schematic``)
     - 0.003
     - not run
     - not run
   * - First routing, one track a net
     - 1.80
     - not run
     - not run
   * - Mirrored routing
     - -0.108
     - -0.062
     - -0.226

With the mirrored routing the macro's comparator testbench gives ``q_errors = 0`` at tt, ss_cold and
ff_hot. The block grew from 1935 um2 to 2439 um2, mostly for the second trunk bank and the link tracks.
