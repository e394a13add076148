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

The table below gives the run ``CORNERS=tt,ss_cold,ff_hot SAMPLES=2 CORES=6 scripts/standin.sh`` on the
final design (drawn comparator, DAC with its 1.5 uA sink), with two seeds a corner. A run of four seeds a
corner was started first, at low priority beside CI, and every sample reached the check's 120-minute
time-out, so seeds 3 and 4 are not recorded. The code of the trim testbench is given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 10 6 12 12 10 14 14 10

   * - Corner
     - Seed
     - Code, testbench
     - Code, stand-ins on real levels
     - Code, real
     - Trip, stand-ins (mV)
     - Trip, real (mV)
     - Gap (mV)
   * - tt
     - 1
     - 28
     - 27
     - 27
     - +0.547
     - +0.573
     - 0.026
   * - tt
     - 2
     - 23
     - 22
     - 22
     - +0.172
     - +0.257
     - 0.085
   * - ss_cold
     - 1
     - 29
     - 28
     - 28
     - +0.734
     - +0.712
     - 0.022
   * - ss_cold
     - 2
     - 22
     - 22
     - 22
     - -0.047
     - +0.259
     - 0.306
   * - ff_hot
     - 1
     - 25
     - 24
     - 24
     - +0.391
     - +0.371
     - 0.020
   * - ff_hot
     - 2
     - 22
     - 21
     - 21
     - -0.047
     - -0.038
     - 0.009

In every sample the real search found the same code as the stand-ins fed with the real levels, and in
five of six the two trip points lie within 0.09 mV. Seed 2 at ss_cold lies 0.306 mV apart, just over
the 0.3 mV allowed by less than the brackets on which the two bisections end (0.044 mV for the real
arrays and 0.031 mV for the stand-ins). Its cause was not found in this release. The
stand-ins' output resistance of the DAC is still taken from the trim testbench's own DAC die, and the
real arrays' kick and impedance at ss_cold are the first suspects. The item stays on the pending list
with this seed and the seeds not run.

3. First method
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
differs from the trim testbench's DAC at its code by 2.9 mV to 15.6 mV at the DAC outputs
(``dac_draw_mv``), and the codes of the two differ by one in five of six samples. The earliest run of
the first method, at tt on two seeds before the DAC was redesigned, had happened to give gaps of 0.025
mV and 0.061 mV.
