Trim step across corners
========================

With the DAC taps centred at 0.6 VDDA, the trim pair's gain against the
input pair was 0.14 at tt, 0.11 at ss_cold and 0.16 at ff_hot. The string
scales with VDDA, so the trim step moved by a factor of 0.71 at ss_cold and
1.26 at ff_hot. A 0.75 mV step at tt would have been 0.95 mV at ff_hot with
no margin for mismatch, and 0.53 mV at ss_cold, where the span would no
longer cover the raw offset.

The trim pair was starved at ss_cold, where its common mode of 0.97 V left
little overdrive above the tail switch. Raising the tap window to
0.78 VDDA gave a gain of 0.175 at tt, 0.155 at ss_cold and 0.185 at
ff_hot, so the step now stays within 0.80 and 1.16 times its tt value. The
higher window also gives the pfet switch trees full overdrive at every
corner.

These gains were taken with both comparator inputs at VDDA - 0.54 V, which is 1.08 V at ss_cold
rather than the array's 0.93 V. With the array common mode the trim testbench measures a step of mostly
1.0 mV to 1.3 mV at ss_cold (gain about 0.29), against 0.73 mV to 0.82 mV at tt. The note on the
trimmed offset miss at the slow, cold corner keeps the figures.

Replica-referenced window
=========================

The string no longer runs from VDDA. Its top hangs from 25 copies of the unit cell's pfet diode
(0.42/0.15, each its own instance), and its bottom sinks 25 copies of the cell's cascode and tail on
VB and VC, about 1 uA. Every replica diode then carries a cell's current, so the top of the string
sits at the array's common mode with the mismatch of 25 diodes averaged, and the 64 segments
(res_high_po_1p41, l = 7 um) hang about 120 mV below it. The trim pair's gate is then within about
65 mV of the input pair's at every corner, and the step is the sink current times one segment, so
it no longer scales with VDDA.

The levels below are from operating points without mismatch (bias, one array with every bit set,
and the DAC), and the gains from the 20 seeds of each corner in the closing section of the note on
the trimmed offset miss at the slow, cold corner.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 16 18 20

   * - Corner
     - Array common mode (mV)
     - Window drop (mV)
     - Segment (kOhm)
     - DAC step, TRIMP - TRIMN (mV)
     - Trim gain, 20 seeds
   * - tt
     - 1257.5
     - 121
     - 1.89
     - 3.78
     - 0.146 to 0.174
   * - ss_cold
     - 924.8
     - 135
     - 2.11
     - 4.21
     - 0.126 to 0.156
   * - ff_hot
     - 1634.2
     - 107
     - 1.48
     - 3.33
     - 0.134 to 0.170

The trim gain now moves by less than 20% between corners, against 0.175 to 0.29 before. Most of the
spread of the step within a corner comes from the sink current, whose 25 tails and the 25 tails of
tk_bias each carry about 10% of current mismatch, so the DAC step spreads by about 14% (3.64 mV to
5.25 mV over the 20 seeds at ss_cold). The resistor corner (high at ss_cold, low at ff_hot) and the
trim gain partly cancel, so the input-referred step stays between 0.39 mV and 0.80 mV over every
seed and corner.

The specification's DAC of about 0.9 MOhm over a span of about +-24 mV at 0.75 mV a step is not
kept in its resistance. The string now spans only the window, 121 kOhm in all. At 0.9 MOhm it would
carry 130 nA, and its lowest taps would present about 1 MOhm to the 1 pF hold capacitors, a time
constant near the controller's 1.28 us wait. The span is 63 steps, about +-20 mV at 0.63 mV a step.

The DAC testbench (``signoff sim signoff/trait_key.toml dac --corner CORNER``) steps the code from
32 to 16, the largest step of the search, with the comparator clocked on the outputs. The results
are given below, with the error of TRIMP - TRIMN at the 17th rising edge after the step, the first
fire that the controller counts.

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 24 26

   * - Corner
     - String current (uA)
     - Tap 0 resistance (kOhm)
     - Edges to settle within 0.1 mV
     - Error at the first counted fire (mV)
   * - tt
     - 1.00
     - 201
     - 5
     - 0.006
   * - ss_cold
     - 1.00
     - 262
     - 13
     - 0.048
   * - ff_hot
     - 1.13
     - 189
     - 7
     - 0.014

The string draws 1 uA against 2 uA before, and the analog power at tt is 19.8 uW
(``signoff sim signoff/trait_key.toml power --corner tt``).
