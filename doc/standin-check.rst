.. ------------------------------------------------------------------------
.. standin-check.rst  Trim testbench stand-ins against the real blocks
.. ------------------------------------------------------------------------

================================================
Trim testbench stand-ins against the real blocks
================================================

1. Method
=========

The trim testbench replaces the arrays by two linear sources (30 kOhm and 200 fF) and the DAC by its
own tap levels behind its output resistance and hold capacitors. The sources sit at the level that
the real array takes while the comparator fires, read just before a rising CLK edge, once with both
inputs on OUTA (calibration) and once with INN on OUTB (operation). The check
``make standin`` (scripts/standin.sh, benches/trim/standin.py) measures the same figures with the real
blocks on the same corner and mismatch seed. It first runs the trim testbench, then rewrites that
testbench's own core deck: the stand-ins are removed, the two stand-in hold capacitors are parked on
spare nodes, and the bias, both arrays with every cell selected, the DAC with its bit drivers and a
bench current source into OUTA are appended after the comparator. ngspice draws mismatch in netlist
order, so the multiplexer, comparator and latch keep exactly the draw of the trim testbench.

The arrays and the DAC of that real deck are drawn after the comparator, so they are other dies than
the ones that the trim testbench's level deck drew. The check therefore takes the real deck's own
array common mode and DAC taps from an operating point of the real deck, and its clocked levels from
two short transients of the real deck at code 32, and feeds them to the trim testbench's stand-ins.
Its level in operation is OUTB's, because the bench current moves OUTA onto OUTB at the real trip
point. With those levels the stand-in deck runs the trim testbench's search and trip
points (``vos_standin_mv`` at code ``trim_code_standin``). The real deck then runs the search with CAL
high, both inputs on array A and every cell selected, following the testbench's wait, fires and step
cap. Its trip points are taken with CAL low and each input on its own array, by bisecting the current
into OUTA, which moves OUTA through the array's own output impedance. Each is quoted as
V(OUTA) - V(OUTB) at the deciding edge. The trip point is taken at the stand-in deck's code, and at
the real search's code where that differs. ``standin_gap_mv`` is the difference of the two trip
points at the stand-in deck's code, and the stand-ins hold if it stays within 0.3 mV. The real deck
runs with the KLU solver, which factors the same matrices as Sparse.

2. Results
==========

The table below gives the run ``CORNERS=ss_cold,tt,ff_hot SAMPLES=4 CORES=6 scripts/standin.sh`` on the
final design (drawn comparator, DAC with its 1.5 uA sink, stand-ins at the clocked levels), with four
seeds a corner, on commit 0275173. It printed ``row standin_gap, met on the schematic: 0.0566 mV (at
most 0.3) at tt sample 4; 12 values from 0.0051 to 0.0566``. The code of the trim testbench and the
levels fed to the stand-ins are given beside the trip points.

.. list-table::
   :header-rows: 1
   :widths: 9 5 9 9 8 10 10 8 11 11 10

   * - Corner
     - Seed
     - Code, testbench
     - Code, stand-ins
     - Code, real
     - Trip, stand-ins (mV)
     - Trip, real (mV)
     - Gap (mV)
     - OUTA, operating point (mV)
     - OUTA, clocked, calibration (mV)
     - OUTB, clocked, operation (mV)
   * - tt
     - 1
     - 28
     - 27
     - 27
     - +0.578
     - +0.573
     - 0.005
     - 1271.0
     - 1284.0
     - 1272.6
   * - tt
     - 2
     - 23
     - 22
     - 22
     - +0.266
     - +0.257
     - 0.009
     - 1260.2
     - 1270.8
     - 1250.6
   * - tt
     - 3
     - 33
     - 33
     - 33
     - +0.109
     - +0.089
     - 0.020
     - 1252.7
     - 1261.3
     - 1265.4
   * - tt
     - 4
     - 29
     - 29
     - 29
     - +0.734
     - +0.791
     - 0.057
     - 1254.8
     - 1264.5
     - 1261.3
   * - ss_cold
     - 1
     - 29
     - 28
     - 28
     - +0.766
     - +0.712
     - 0.053
     - 937.7
     - 944.8
     - 937.3
   * - ss_cold
     - 2
     - 22
     - 22
     - 22
     - +0.266
     - +0.259
     - 0.007
     - 926.9
     - 932.9
     - 917.0
   * - ss_cold
     - 3
     - 34
     - 34
     - 34
     - +0.391
     - +0.343
     - 0.048
     - 920.2
     - 925.2
     - 931.3
   * - ss_cold
     - 4
     - 31
     - 31
     - 31
     - +0.266
     - +0.276
     - 0.010
     - 921.1
     - 926.8
     - 928.2
   * - ff_hot
     - 1
     - 25
     - 24
     - 24
     - +0.391
     - +0.371
     - 0.020
     - 1647.1
     - 1670.2
     - 1652.7
   * - ff_hot
     - 2
     - 22
     - 21
     - 21
     - -0.047
     - -0.038
     - 0.009
     - 1636.3
     - 1655.8
     - 1629.9
   * - ff_hot
     - 3
     - 31
     - 30
     - 30
     - +0.391
     - +0.384
     - 0.007
     - 1629.0
     - 1645.2
     - 1644.4
   * - ff_hot
     - 4
     - 24
     - 26
     - 26
     - +0.234
     - +0.283
     - 0.049
     - 1631.3
     - 1649.3
     - 1640.2

The real search found the same code as the stand-ins in every sample, and the two trip points lie
within 0.057 mV, so the stand-ins represent the real arrays and DAC at every corner. The trim
testbench's own code differs by one or two from the real deck's in seven samples, because its DAC is
another die (section 4).

3. Stand-ins at the operating point
===================================

Before the stand-ins followed the clocked levels, they sat at the operating point of array A. The run
``CORNERS=tt,ss_cold,ff_hot SAMPLES=2 CORES=6 scripts/standin.sh`` on commit d96b36e gave gaps of
0.026 mV and 0.085 mV at tt, 0.022 mV and 0.306 mV at ss_cold and 0.020 mV and 0.009 mV at ff_hot. The
0.306 mV of ss_cold seed 2 was over the 0.3 mV allowed. Its cause, the array's level while the
comparator fires and array B's level at the real trip point, is given in the note on the stand-in
level against the clocked arrays. A run of four seeds a corner at low priority beside CI reached the
check's 120-minute time-out on every sample.

4. First method
===============

The first version of the check compared the real deck's trip point with the trim testbench's own,
at the trim testbench's code, so the two sides held different DAC dies. Its run on the final design
(``CORNERS=tt,ss_cold,ff_hot SAMPLES=4 CORES=5 scripts/standin.sh``, stopped after five samples, on
the DAC with its first 1.0 uA sink) gave the gaps below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 18 18 12

   * - Corner
     - Seed
     - Code, testbench
     - Code, real
     - Trip, testbench (mV)
     - Trip, real, at the testbench's code (mV)
     - Gap (mV)
   * - tt
     - 1
     - 27
     - 25
     - +0.516
     - -0.296
     - 0.81
   * - tt
     - 2
     - 20
     - 18
     - +0.078
     - -0.626
     - 0.70
   * - tt
     - 3
     - 34
     - 34
     - +0.016
     - -0.218
     - 0.23
   * - tt
     - 4
     - 28
     - 28
     - +0.172
     - +0.603
     - 0.43
   * - ss_cold
     - 1
     - 28
     - 27
     - +0.703
     - +0.064
     - 0.64

The gaps take both signs and reach about one and a half steps. The DAC's step carries about 10 % of
mismatch (design review R18), and at codes 20 to 28 the two outputs lie 7 to 23 taps apart, so two DAC
dies differ there by one to two taps, a few millivolts at the DAC and several tenths of a millivolt at
the comparator input. The first method therefore measured the spread between DAC dies as much as the
stand-ins, and the method of section 1 replaced it. In the run of section 2 the real deck's DAC
differs from the trim testbench's DAC at its code by -8.6 mV to +15.6 mV at the DAC outputs
(``dac_draw_mv``), and the codes of the two differ by one or two in seven of twelve samples. The earliest run of
the first method, at tt on two seeds before the DAC was redesigned, had happened to give gaps of 0.025
mV and 0.061 mV.
