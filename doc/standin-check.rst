.. ------------------------------------------------------------------------
.. standin-check.rst  Trim testbench stand-ins against the real blocks
.. ------------------------------------------------------------------------

==============================================
Trim testbench stand-ins against the real blocks
==============================================

1. Method
=========

The trim testbench replaces the arrays by two linear sources (30 kOhm and 200 fF at the array common
mode) and the DAC by its own tap levels behind its output resistance and hold capacitors. The check
``make standin`` (scripts/standin.sh, benches/trim/standin.py) measures the same figure with the real
blocks on the same corner and mismatch seed. It first runs the trim testbench, then rewrites that
testbench's own core deck: the stand-ins are removed, the two stand-in hold capacitors are parked on
spare nodes, and the bias, both arrays with every cell selected, the DAC with its bit drivers and a
bench current source into OUTA are appended after the comparator. ngspice draws mismatch in netlist
order, so the multiplexer, comparator and latch keep exactly the draw of the trim testbench, while the
arrays and the DAC take fresh draws of the same seed.

The search then runs with CAL high, both inputs on array A, following the trim testbench's own wait,
fires and step cap. The trip point is taken with CAL low, each input on its own array, by bisecting the
current into OUTA, which moves OUTA through the array's own output impedance, and it is quoted as
V(OUTA) - V(OUTB) at the deciding edge. It is taken at the real search's code and at the trim
testbench's code. ``standin_gap_mv`` is the difference of the two trip points at the testbench's code,
and the stand-ins hold if it stays within 0.3 mV.

2. Results
==========

The table below gives the one run that completed, ``CORNERS=tt SAMPLES=2 CORES=2 scripts/standin.sh``,
made on the first DAC (taps near 0.78 VDDA) and the schematic comparator, before the DAC was
redesigned.

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 14 16 16 14

   * - Corner
     - Seed
     - Code, testbench
     - Code, real
     - Trip, testbench (mV)
     - Trip, real (mV)
     - Gap (mV)
   * - tt
     - 1 and 2
     - 36 and 39
     - 36 and 39
     - 0.098 to 0.137
     - 0.112 to 0.159
     - 0.025 to 0.061

Both seeds found the same code with the real blocks as with the stand-ins, and the gap stayed below
0.07 mV against the 0.3 mV allowed.

3. Open
=======

The check on the final design, four seeds at each of tt, ss_cold and ff_hot, was started and stopped
before it finished, because a real-block sample takes about half an hour of CPU at tt and the
machine was needed for the whole-macro runs. It is not recorded in this release and stands on the
pending list (``standin-corners``).
