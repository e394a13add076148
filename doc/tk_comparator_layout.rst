.. ------------------------------------------------------------------------
.. tk_comparator_layout.rst  Drawn comparator core and its sign-off
.. ------------------------------------------------------------------------

=====================================
tk_comparator layout
=====================================

1. Design
=========

The comparator of cells/tk_comparator.spice is drawn by layout/tk_comparator.py with klayout.db and
written to build/layout/tk_comparator.gds by ``make layout``. The schematic keeps every device,
size and net, and its estimated wire loads were removed, since the extraction now supplies them.
Every transistor is its own diffusion island, 0.29 um of diffusion either side of the gate as the
schematic's junction areas assume, with its gate contacted below the channel and its source and drain
strapped upwards in metal 1.

.. image:: tk_comparator_layout.png
   :width: 600

The picture is drawn from the GDS by ``python3 scripts/plot_layout.py``. The transistor rows are
placed, from the bottom, as the table below gives. Every row is centred, and its right half mirrors
its left half with dp, lp, lpb and OUTP_N exchanged for dn, ln, lnb and OUTN_N.

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - Row
     - Devices, left to right
     - Notes
   * - 1
     - XMTA1, XMTB, XMTA2
     - tail switches, the trim pair's on the axis
   * - 2
     - dummy, XM1A, XM2A, XM1B, XM2B, dummy
     - input octet, first row
   * - 3
     - dummy, XM2C, XM1C, XM2D, XM1D, dummy
     - input octet, second row
   * - 4
     - dummy, XM3A, XM4A, dummy
     - trim cross-quad, first row
   * - 5
     - dummy, XM4B, XM3B, dummy
     - trim cross-quad, second row
   * - 6
     - XM15, XM13, dummy, XM5, XM6, dummy, XM17, XM19
     - nfet latch pair between the buffer nfets
   * - 7
     - XM16, XM14, XM11, XM9, XM7, XM8, XM10, XM12, XM18, XM20
     - pfet latch pair, precharge and buffer pfets, in the n-well

The input octet alternates the two sides along each row and swaps them between the rows, so INP's
and INN's four fingers share one centroid and each side has two fingers of either orientation. The
trim cross-quad puts the two fingers of a side on a diagonal, so both sides share one centroid, and
each side has one finger of either orientation. The dummies have gate, source and drain on VSSA, so
LVS drops them as shorted devices. A substrate tap strip runs under the rows with a tap column at
each end of the nfet rows, and an n-well tap runs along the top.

Metal 2 tracks between the rows join the pins to metal 3 trunks. Nets whose halves cross (dp and dn,
lp and ln, INP and INN, TRIMP and TRIMN) have a trunk on each side, and each half of a channel takes
its pins to the trunk on its own side, so a net and its twin share a track. A link track just below
a pair's first pins joins its two trunks, with a VSSA track on each side of the pair's links. The
latch nets have the trunks nearest the rows, which keeps their wiring short, and the taila trunk runs on
the axis with the tail trunks either side of it. The four MIM capacitors sit on two metal 3 ground plates at the sides (input
capacitors 10 um by 10 um, integrating capacitors 5 um by 5 um), and metal 4 leads take their top
plates to the INP, INN, dp and dn trunks.

2. Ports
========

Each port is labelled on metal in the top cell, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Port
     - Layer
     - Place
   * - VDDA
     - metal 1
     - n-well tap strip
   * - VSSA
     - metal 3
     - left ground plate
   * - CLK, INP, INN, TRIMP, TRIMN, OUTP_N, OUTN_N
     - metal 3
     - a landing on the net's trunk

3. Sign-off
===========

The drawn core is judged by signoff/tk_comparator.toml (kind analog) at the three corners of the
macro's limits, and the macro's configuration simulates its extracted netlist wherever a testbench
uses tk_comparator. The figures below come from ``make layout`` followed by
``signoff run signoff/tk_comparator.toml -j 2`` on 24 December 2026 (SIGNOFF PASS, 121 s of wall time),
without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Check or figure
     - Result
     - Where
   * - Area
     - 2439 um2 (51.6 um by 47.3 um)
     -
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
     -
   * - LVS, Magic and netgen
     - 30 devices and 9 ports match
     - after dummies and parallel fingers are merged
   * - Wiring capacitance, capacitance-only extraction
     - 198.3 fF
     - sum of all extracted capacitors (18.8 fF on lp, 33.5 fF on dp)
   * - Fires with Q against the input's sign (``core_decisions``)
     - 0 of 8 at each step
     - tt, ss_cold, ff_hot
   * - Trip point without mismatch (``systematic_offset``, stretch)
     - -0.085 mV, -0.026 mV, -0.231 mV
     - tt, ss_cold, ff_hot
   * - Planted fault ``cap_wrong_trunk``
     - caught by LVS
     -

The core testbench (benches/comparator_core.sp) drives the comparator from array-like sources
(30 kOhm, 200 fF) at 1 mV a side about the array's common mode, with a NAND set-reset latch as the
load. Both trim inputs sit at the trim DAC's level at code 32, the mean of taps 31 and 32, each
behind the DAC's output resistance at that code and a 1 pF hold capacitor. The trim pair then sees
the level and source that it has in the macro, with no trim difference. The testbench runs its
eight fires twice, the second time with the step held under 10 ps, and counts a fire as wrong in
either run. The trip point is bisected by benches/comparator_offset.sp in the same set-up.

The configuration gives the levels of both testbenches per corner, as the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - Array common mode
     - Taps 31 and 32
     - Trim inputs
     - TRIMP and TRIMN resistance
     - Trim source resistance
   * - tt
     - 1.2575 V
     - 1.1628 V, 1.1657 V
     - 1.1642 V
     - 117.0 kOhm, 119.0 kOhm
     - 118.0 kOhm
   * - ss_cold
     - 0.9248 V
     - 0.8194 V, 0.8226 V
     - 0.8210 V
     - 158.7 kOhm, 162.0 kOhm
     - 160.4 kOhm
   * - ff_hot
     - 1.6342 V
     - 1.5508 V, 1.5533 V
     - 1.5521 V
     - 109.7 kOhm, 111.4 kOhm
     - 110.6 kOhm

The common mode is read from the macro's comparator testbench. The trim levels come from
``python3 scripts/comparator_levels.py`` on 24 December 2026, which simulates the bias and the DAC,
with its common-mode replica, at code 32 without mismatch through ``signoff sim`` and probes each
output alone with 10 nA. The inputs take the mean of the two taps and the mean of the two
resistances. The script must be rerun, and the configuration updated, whenever the DAC or the bias
changes.

With the extracted comparator, ``signoff sim signoff/trait_key.toml comparator --corner CORNER`` gives
``q_errors = 0`` at tt, ss_cold and ff_hot, with decision delays of 1.59 ns, 3.16 ns and 1.08 ns (0.77
ns at tt on the schematic, whose wire estimates were 1 fF to 2 fF a node).
``signoff sim signoff/trait_key.toml noise --corner ff_hot`` gives 0.410 mV rms (estimate from .noise).
