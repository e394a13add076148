.. ------------------------------------------------------------------------
.. failure-power-clock-gate.rst  Analog power with the clock gate's loads
.. ------------------------------------------------------------------------

==============================================
Analog power with the clock gate's loads
==============================================

1. Failure
==========

The specification bounds the analog supply power at typical to 40 uW, with every schematic
simulated with junction areas and estimated wire loads. The power testbench simulated the kit's
clock-gating cell (sky130_fd_sc_hd__dlclkp_1) from its plain netlist, whose devices carry no
junction areas, and put no wire load on the gated clock net or on the comparator's outputs. The gate
runs from VDDA, and all three nets swing from VDDA every cycle, so the testbench left out exactly
the loads that cost power. Its 39.71 uW left 0.3 uW of margin.

2. Cause
========

The power testbench (benches/power.py) now extracts the gate from the kit's layout with Magic in
its run folder, with junction areas and its own parasitic capacitance, and takes the wire loads of
tk_core: 2 fF on the gated clock, as tk_inmux carries for each comparator input, and 2 fF on each
comparator output. The table below gives the power at tt in uW.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Testbench and circuit
     - Total
     - Trim DAC
     - Clock gate
   * - Gate from its plain netlist, no wire loads, release before (run D2)
     - 39.71
     - 5.65
     - 1.77
   * - Extracted gate and wire loads, release before (run PH)
     - 40.11
     - 5.65
     - 2.10
   * - Extracted gate and wire loads, this release (run PW)
     - 39.42
     - 4.97
     - 2.10

With the gate and its wiring counted, the release before reads 40.11 uW. Each femtofarad on the
gated clock costs about 0.03 uW.

3. Fix
======

The trim DAC spends less. Its quarter-VDDA reference divider takes units of 3000 um in place of
1000 um, which cuts its current to about 0.15 uA at tt, and the sink amplifier's bias branch takes
two units of the cells' cascode and tail in place of four, with two copies of its pfet diode setting
the amplifier's tail, so the tail current stays at about 160 nA. The attempts are listed below, with the
power at tt, the loop's phase margin at ff_hot and the string's power-up settling to 1 % at ss_cold
after a 0.2 us supply ramp. They were made on a tree whose input switches were gated by the
comparator clock and whose gated clock carried 4 fF (run PC1, note on the clocked array differential
moved by the kick), whose total sat 0.18 uW below that of this release's circuit. Both changes
together saved 0.69 uW on that tree and on this release's (runs PH and PW).

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Change
     - Power (uW)
     - Phase margin (deg)
     - Power-up (us)
     - Result
   * - None (run PC1)
     - 39.93
     - 76.2
     - 10.8
     -
   * - Divider units of 2000 um
     - 39.52
     - 72.5
     - 11.1
     - too little alone
   * - Divider units of 3000 um
     - 39.38
     - 70.5
     - 11.6
     - kept
   * - Divider units of 4000 um
     - 39.32
     - 70.2
     - 12.4
     - power-up 15 % slower
   * - Bias of two units, one 2 um tail device
     - 39.65
     - 79.2
     - 19.4
     - tail fell to 86 nA
   * - Bias of two units, two 1 um tail devices
     - 39.78
     - 76.2
     - 10.8
     - kept
   * - Bias of two units, tail halved, 0.45 pF compensation
     - 39.64
     - 71.3
     - 14.0
     - power-up 29 % slower
   * - Replica of 19 cells
     - 38.56
     - 76.2
     - 10.8
     - replica level sigma 6.9 to 8.7 mV

The longer divider lets the reference follow the amplifier's tail through the input device's gate
capacitance, which costs 6 degrees of phase margin and 0.9 us of power-up settling, both inside
their limits (60 degrees, and the 15 us reset hold of the datasheet's section 4.1). Every figure of
the DAC testbench was unchanged at every corner, and the trim testbench gave the same step and reach
on two seeds at ss_cold and ff_hot. With both changes the power at tt is 39.42 uW (run PW).

4. Runs
=======

- Run PH: the power testbench of this release on the tree of commit eb1d616, the release before,
  26 December 2026.
- Run PC1: ``signoff sim signoff/trait_key.toml power --corner tt`` on a tree with the gated input
  switches and the DAC of the release before, 26 December 2026.
- The attempts: the same testbench at tt, the ``dac`` and ``dacloop`` testbenches at each corner,
  a transient of the DAC and bias from a 0.2 us ramp of VDDA and IREF, and the trim testbench on
  seeds 1 and 2 at ss_cold and ff_hot, on copies of the tree of run PC1 with each change, 26 December
  2026.
- Run PW: ``signoff sim signoff/trait_key.toml power --corner tt,ss_cold,ff_hot`` on commit bc602af,
  26 December 2026, beside the CI run of that commit.
