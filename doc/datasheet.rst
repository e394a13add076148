.. ------------------------------------------------------------------------
.. datasheet.rst  trait-key PUF macro datasheet
.. ------------------------------------------------------------------------

==================================================
trait-key: strong PUF macro for SKY130, datasheet
==================================================

1. Description
==============

trait-key is a strong physical unclonable function for the secure-boot and device-identity block of
a SKY130 IoT SoC. Each 60-bit challenge gives one response bit. Two arrays of 60 subthreshold voltage
dividers turn threshold-voltage mismatch into a differential voltage, and a StrongARM comparator with
an auxiliary trim pair resolves it. A synthesisable SystemVerilog controller trims the comparator's
offset by a binary search at every reset and on request, and forms each response bit as the majority
of 7 fires. The macro runs from 1.62 V to 1.98 V over 0 C to 70 C, with a 12.5 MHz clock and a 1 uA
reference current from the SoC.

Each unit cell (tk_unit) is a 0.42/0.15 pfet_01v8 diode over a cascoded 0.42/0.5 nfet_01v8 tail of
about 40 nA, with a pfet challenge switch to the array output. A challenge connects the selected cells
of both arrays, and each output settles where the selected diodes together carry the selected tails'
current, so the difference of the two outputs carries the mismatch of the selected diodes.

The trim DAC (tk_dac) centres a 63-segment res_high_po string on the arrays' common mode, which a
replica of 38 unit-cell pfet diodes holds at tap 32, and a loop sets the string's current from a
quarter of VDDA across a sink resistor of the string's kind. A segment is then VDDA/4 times a ratio
of resistors and follows neither IREF nor the resistor corner. The trim pair is a half-size copy of
the input pair at the input pair's common mode, so the trim gain is their size ratio. TRIMP takes tap
CODE and TRIMN tap 63 - CODE.

2. Block diagram
================

The analog core (cells/tk_core.spice) is drawn below with the controller beside it.

.. code-block:: text

               IREF
                 |
             +--------+ VB,VC  +-----------+ OUTA  +----------+ INP  +---------------+ OUTP_N +----------+
             |tk_bias |------->| tk_array A|------>|          |----->|               |------->|          |  Q
             +--------+   |    +-----------+       | tk_inmux |      | tk_comparator |        | tk_latch |----+
                          |    +-----------+ OUTB  |          | INN  | StrongARM and |------->| NAND SR  |    |
                          +--->| tk_array B|------>|          |----->| trim pair     | OUTN_N |          |    |
                               +-----------+       +----------+      +---------------+        +----------+    |
                                     ^ SELN[59:0]       ^ CAL, CALN    ^ TRIMP, TRIMN ^ CLKC                   |
                                     |                  |          +--------+                                  |
                                     |                  |          | tk_dac |<- TRIMP, TRIMN codes           |
                                     |                  |          +--------+                                  |
                         +-----------+------------------+----------------+--------------------------+          |
                         |                      tk_ctrl (rtl/tk_ctrl.sv)                             |<---------+
                         +-------------------------------------------------------------------------+
                  CLK  RST_N  RECAL  START  CHALLENGE[59:0]  ->  RESPONSE  VALID  BUSY  CAL_DONE  CAL_RAIL  ERR

CLKC is CLK through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), whose enable is the
controller's CLK_EN.

3. Pins
=======

The macro has the pins below. VDDA and VDDD are held at the same voltage.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.62 V to 1.98 V
   * - VDDD, VSSD
     - supply
     - Controller and its output drivers, same voltage as VDDA
   * - IREF
     - input
     - Reference current, 1 uA into the pin
   * - CLK
     - input
     - 12.5 MHz comparator and controller clock
   * - RST_N
     - input
     - Asynchronous reset, active low. Its release starts calibration. It must be held low for at
       least 15 us after VDDA and IREF reach their levels (section 4).
   * - RECAL
     - input
     - Requests a new calibration, taken while BUSY is low
   * - START
     - input
     - Requests one response for CHALLENGE, taken while BUSY is low
   * - CHALLENGE[59:0]
     - input
     - Bit i set connects unit cell i of both arrays
   * - RESPONSE
     - output
     - Voted response bit, valid while VALID is high
   * - VALID
     - output
     - High from the end of a response until the next START
   * - BUSY
     - output
     - High during calibration and while a response is formed
   * - CAL_DONE
     - output
     - High once a trim code has been found
   * - CAL_RAIL
     - output
     - High when the search ends at code 63 or the centring step keeps code 0, so the offset may
       exceed the trim range
   * - ERR
     - output
     - High when the last request had an all-zero CHALLENGE

4. Operation and timing
=======================

4.1 Sequence
------------

The comparator evaluates while its clock is high, and the SR latch holds its decision through the
low phase. Its clock is CLK through a clock-gating cell of the kit (sky130_fd_sc_hd__dlclkp_1),
whose enable the controller launches on the falling edge of CLK, so the comparator fires only for
the decisions that are counted, for 4 warm-up fires before each counted window of calibration and
through the whole wait of a request. These uncounted fires bring the array nodes to the level that
the comparator's kick holds them at before the first counted fire, in calibration and in operation
alike. The controller (rtl/tk_ctrl.sv) samples Q, RECAL, START and CHALLENGE on the falling edge of
CLK and changes every output on that edge. RST_N is asserted asynchronously, and its release passes
through a two-stage synchroniser, so start-up begins on the third falling edge after RST_N rises.
RST_N must stay low for at least 15 us after VDDA and IREF have reached their levels at power-up: the
DAC's sink loop slews its 0.9 pF compensation capacitor with about 160 nA, and its string current
is within 1 % of its final value only 9.2 us (ff_hot) to 11.7 us (ss_cold) after a 0.2 us supply
ramp (transients of the DAC and bias with the reference divider of this release, note on the analog
power with the clock gate's loads), longer than the 32 start-up cycles. One
4-bit counter, cleared at the start of each window, counts the ones of Q.

The sequence is given in the table below, in cycles of 80 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Phase
     - Cycles
     - Action
   * - Start-up
     - 32
     - Every cell selected (SELN low), CAL high (OUTA tied to OUTB), code 32, while the bias and the
       DAC settle. The comparator does not fire.
   * - Calibration
     - 6 x (16 + 8)
     - For each code bit from the MSB, the bit is set, 16 cycles are waited (the last 4 fired but not
       counted) and the ones of 8 fires are counted. A count of 5 or more clears the bit, and 4 or fewer keeps it. Both DAC trees take
       the same code.
   * - Centring
     - 16 + 8
     - With the search's code c below 63, TRIMP's tree is set to c + 1 and TRIMN's to c, which puts
       the trim half-way between the two codes. 16 cycles are waited and the ones of 8 fires are
       counted. A count of 5 or more keeps c, and 4 or fewer takes c + 1, so the code nearer the
       comparator's trip is kept. At c = 63 the step is skipped.
   * - Untie
     - 8
     - CAL low opens the tie with every cell selected. BUSY stays high while the tie's channel
       charge settles on the array nodes.
   * - Idle
     -
     - CAL_DONE high, every cell selected, waiting for START or RECAL. The comparator does not
       fire.
   * - Response
     - 9 or 64, then 7
     - SELN takes the inverse of CHALLENGE. After a wait of 9 cycles for 8 or more set bits, or 64
       cycles for 1 to 7, the ones of 7 fires are counted, and RESPONSE is 1 for 4 or more. The
       comparator fires through the whole wait, so the node reaches its clocked level before the
       vote.

BUSY falls 210 falling edges after RST_N rises (2 + 32 + 7 x 24 + 8), or 186 when the search ends
at code 63. A recalibration also passes through the start-up and takes 208 cycles (184) from the
edge that takes RECAL. A response takes 16 cycles with 8 or
more set bits and 71 cycles with 1 to 7, from the edge that takes START to the edge that raises VALID.
At the end of every response SELN returns to every cell selected, so every challenge starts from the
same state. The waits follow the arrays' settling: a one-bit challenge drives OUTA from a single cell,
whose output resistance and the 200 fF of the output need about 45 cycles to settle a 50 mV step to
0.1 mV. An 8-cell node closes about half its distance to the clocked level each cycle after the
select step (0.53 a cycle at ss_cold and 0.50 at ff_hot, note on the settling of the array nodes),
so 9 fired cycles bring its vote's drift under 0.07 mV (run SN, section 7.1), where a 4-cycle wait
left 1.1 mV to 1.5 mV (run SL). Each trim step waits 16 cycles because the DAC's
outputs see up to about 250 kOhm into their 1 pF hold capacitors.

4.2 Requests and flags
----------------------

RECAL and START are levels, taken on a falling edge only while BUSY is low. Both are ignored while
BUSY is high. When both are high on the same edge, RECAL is taken. CHALLENGE is captured on the edge
that takes START. An all-zero CHALLENGE would leave the array outputs floating, so such a START is
refused: ERR is raised, BUSY stays low and no response is formed.

The flags are set and cleared as listed below. A reset clears all of them and raises BUSY.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Flag
     - Raised
     - Cleared
   * - BUSY
     - on an accepted RECAL or non-zero START, and at reset
     - at the end of calibration or of the response
   * - CAL_DONE
     - at the end of calibration
     - on an accepted RECAL
   * - CAL_RAIL
     - at the end of calibration, when the search ends at code 63 or the centring step keeps code 0
     - on an accepted RECAL
   * - VALID
     - at the end of a response
     - on the next accepted START
   * - ERR
     - on an accepted START with an all-zero CHALLENGE
     - on the next accepted START or RECAL

RESPONSE holds the last voted bit while VALID is high, and both are kept through a recalibration.
The input multiplexer (tk_inmux) connects INP to OUTA and INN to OUTB in every mode, through
low-threshold 2/0.35 pfets that open while the comparator's clock is high. Each input then decides on
its sample held on the comparator's 200 fF input capacitor, and the comparator's kick stays on that
capacitor instead of reaching the arrays. In calibration, CAL high and CALN low close a tie between
OUTA and OUTB (a low-threshold 160/0.35 pfet beside a 20/0.15 nfet, 112 Ohm at ss_cold and 41 Ohm at
tt), so the comparator sees zero while each of its inputs keeps its own array's load and common mode
and its own switch and hold capacitor. The offset trimmed in calibration is then the one met in
operation. The two lines change one cycle apart.

4.3 Calibration and supply changes
----------------------------------

The code is found at the supply and temperature of the last reset or RECAL. The DAC's step scales
with VDDA (a segment is VDDA/4 times a ratio of resistors), and the comparator's own offset moves
with supply and temperature, so a code found
at one condition leaves a larger offset at another (section 6). The macro must therefore be
recalibrated with RECAL after the supply or the temperature has moved. The bit-error rate of section
7 is given for both uses.

5. Electrical characteristics
=============================

The trim figures, the noise, the power and the decisions of this section come from run GS (section
12), and the others from run L unless another run is named.
The offset of the code found at 1.8 V and 27 C and held at the corner is not part of CI. The
held-code record (run Z) gave at worst 0.375 mV at tt, 1.68 mV at ss_cold and 4.15 mV at ff_hot over
20 seeds, which is why the macro is recalibrated at its operating condition (section 4.3).
The corners are the sign-off corners below. Every analog block but the comparator is simulated from
its schematic with junction areas and estimated wire loads, and the comparator from its
capacitance-only extraction.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 48

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

The characteristics at each corner are given in the table below. A range is the lowest to the highest
over the mismatch seeds, and a worst figure is the one that the limit judges.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Array output, every cell selected, 20 seeds
     - 1250.5 to 1274.4 mV
     - 917.6 to 940.9 mV
     - 1627.1 to 1650.9 mV
     - 
     - schematic
   * - Array differential sigma, every cell selected, 40 seeds
     - 5.70 mV
     - 5.63 mV
     - 5.60 mV
     - at least 4 mV
     - schematic
   * - Comparator raw offset sigma, 20 seeds
     - 3.43 mV
     - 2.92 mV
     - 4.72 mV
     - at most 6 mV
     - extracted
   * - Offset after trim, worst of 20 seeds
     - 0.475 mV
     - 0.375 mV
     - 0.425 mV
     - at most 1.2 mV
     - extracted
   * - Trim step next to the found code, 20 seeds
     - 0.863 to 0.963 mV
     - 0.813 to 0.963 mV
     - 0.888 to 0.963 mV
     - at most 1.0 mV
     - extracted
   * - Trim reach either side of the raw offset, codes 0 and 63, 20 seeds
     - 26.66 to 28.18 mV
     - 25.48 to 27.48 mV
     - 27.88 to 30.21 mV
     - at least 24 mV
     - extracted
   * - Trim gain, input over TRIMP - TRIMN, 20 seeds
     - 0.536 to 0.605
     - 0.567 to 0.672
     - 0.511 to 0.551
     - 
     - extracted
   * - DAC step at code 32, TRIMP - TRIMN, 20 seeds
     - 1.58 to 1.64 mV
     - 1.42 to 1.48 mV
     - 1.74 to 1.80 mV
     - 
     - schematic
   * - DAC output resistance, 20 seeds
     - 49 to 68 kOhm
     - 65 to 81 kOhm
     - 50 to 68 kOhm
     - 
     - schematic
   * - Found code's trip point over the step, worst of 20 seeds
     - 0.514
     - 0.429
     - 0.466
     - none (0.65 aimed)
     - extracted
   * - Tie's share of the all-selected differential, worst of 20 seeds
     - 0.007 mV
     - 0.022 mV
     - 0.005 mV
     - 
     - extracted
   * - Comparator input noise, estimated from .noise
     - 0.277 mV rms
     - 0.216 mV rms
     - 0.347 mV rms
     - at most 0.7 mV rms
     - extracted
   * - Fires with Q against the input, comparator testbench
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Analog supply power, firing every cycle
     - 39.4 uW
     - not run
     - not run
     - at most 40 uW at tt
     - extracted

The array outputs and the trim figures come from the trim testbench (bench ``trim``), the array
differential from the spread testbench, the noise from the noise testbench, the decisions from the
comparator testbench at the array's common mode and the power from the power testbench. At ff_hot
the largest raw offset, 11.5 mV, is trimmed to within the limit. The trim gain printed here is the
larger of the found code's two neighbour steps over the DAC's, so it carries the trip points'
0.05 mV resolution; the gain from the span is 0.50 to 0.60 (note on the trim step as a ratio). The found code's trip point over
the step is printed for the centring step and gates nothing (section 7). The tie's share is the
difference OUTA - OUTB left across the closed tie by the die's own all-selected differential on the
stand-ins, which the search trims in. The power is
bounded at tt only, and section 8 gives it at every corner.

6. PUF figures
==============

The PUF figures come from the Python model (model/tkmodel), which takes each unit cell's diode voltage,
current and slope from one-hot runs of the real arrays at the corner and seed, and the comparator's raw
offset, trim step, residual and noise from the trim and noise testbenches at the same corner, seed,
supply and temperature. The model agrees with the transistors on the settled array output, with
the comparator idle, within the figure below. While the comparator fires, as in a request, its input
switches are open through each evaluation and reset, so its kick stays off the arrays and the
differential that it decides on stays close to the settled one. The table gives the largest shift
of the clocked differential from the settled one over the near-margin challenges of the whole-macro
testbench beside the agreement.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Model against transistors, settled array output, comparator idle, rms over 64 challenges,
       2 seeds
     - 0.105 mV
     - 0.307 mV
     - 0.554 mV
     - at most 1.0 mV
   * - Clocked differential less settled, largest over 8 near-margin challenges, 2 seeds (transistors)
     - 0.31 mV
     - 0.23 mV
     - 0.46 mV
     - 
   * - Mean inter-die Hamming distance, 32 instances, 1,024 challenges
     - 0.485
     -
     -
     - 0.45 to 0.55
   * - Bit-error rate, freshly calibrated, worst over 1.62 V to 1.98 V and 0 C to 70 C, 2 seeds
     - 2.83 %
     - 5.57 %
     - 4.10 %
     - at most 15 % (11 % stretch)
   * - Bit-error rate without noise, same points
     - 1.17 %
     - 2.15 %
     - 0.59 %
     -
   * - Comparator noise at the points
     - 0.24 to 0.33 mV
     - 0.21 to 0.31 mV
     - 0.25 to 0.35 mV
     -

The inter-die distance is taken at the typical corner on 1,024 challenges, as the specification
defines it. The figures are those of run GS. The worst freshly calibrated rate, 5.57 %, is that
of seed 2 at ss_cold, 1.62 V and 0 C.
The rate with the code found at 1.8 V and 27 C held is not part of CI. The held-code record (``make
held``, run Z) gave at worst 12.5 % at tt, 8.79 % at ss_cold and 14.4 % at ff_hot, each on seed 1 at
1.98 V and 70 C, where the comparator's offset has moved furthest from the code found at 1.8 V and
27 C. It gates nothing, and it is why the macro must be recalibrated after the supply or the
temperature has moved (section 4.3).

The bit-error rate is the worst share of 1,024 response bits (challenges of 30 set bits) that differ
from the instance's typical response, enrolled at 1.8 V and 27 C with its own process and seed, over
four resets at the point. Freshly calibrated, every reset runs a modelled search from the simulated raw
offset and step at its own condition, as the macro does at every reset and on RECAL, and this is the
case that the specification's 15 % row covers. Held, the code found at 1.8 V and 27 C is kept at the
point, and its simulated offset there is used. The held rate gates nothing. The model's calibration
decides on the operating offset at the exact half step, so the centring step's errors of section 7
are not in these rates.

.. image:: ber.png
   :width: 550

The plot is drawn by ``scripts/plot_datasheet.py --ber`` from run N's values of the bit-error row.

The histogram below shows the all-60 differential of the 40 seeds at each corner. It is drawn by
scripts/plot_spread.py from the spread runs' logs of the first release's CI run, whose arrays have not
changed since.

.. image:: spread.png
   :width: 550

7. Trim and noise
=================

The trim pair adds (TRIMP - TRIMN) times the trim gain to the comparator's input. The binary search
alone leaves the found code between 0 and one full step from its trip point, so the controller ends
with a centring step (section 4.1). TRIMP's tree then sits one tap above TRIMN's, which sets the DAC's
differential exactly half-way between the two codes, and the code on the nearer side is kept. With the
trim pair of the release before, the half step lay 0.45 to 0.54 of the way between the codes at the
comparator, because the trim pair's two sides differ in gm (trip points bisected to 0.004 mV at tt,
seed 2, codes 5, 24 and 55); this was not measured again on the half-size trim pair, whose worst
found-code trip point over 20 seeds a corner is 0.514 of a step (tt, seed 13, section 5). Calibration
closes the tie between OUTA and OUTB while each input keeps its own array, so each node carries its
operating load and the crossing seen in calibration is the operating one at weight 60. The
tie's own share of the die's all-selected differential is trimmed in: the trim testbench's stand-ins
carry that differential through the search, and ``make tie`` gives the share at a 3-sigma
differential. The residual in operation is therefore bounded by half a step plus the half step's own
error (note on the centred trim residual in operation). At lower weights the clocked level sits above
the calibration's (section 7.1), which moves the trip point by a few hundredths of a millivolt per
millivolt. The model's calibration decides on the operating offset at the exact half step, so it
leaves these errors out. The step must stay at or below 1.0 mV over the codes in use. The step, the offset left
after the search and the found code's trip point in steps are given per corner in section 5.

The step is set as a ratio (note on the trim step as a ratio): a segment is VDDA/4 times a ratio
of res_high_po resistors, and the trim gain is the size ratio of the trim pair to the input pair,
0.50 to 0.60 from the span. Over the 20 seeds of each corner the trim reaches 25.48 mV to 30.21 mV
either side of the raw offset, and the step next to the found code is 0.813 mV to 0.963 mV (run
GS). The gain is highest at ss_cold, where the inputs held through each evaluation raise it by about
6 % over always-on input switches, whose reach fell to 24.01 mV on seed 18 at ss_cold (run CB). The DAC's step does not move with IREF, but the trim
gain does, because the arrays' clocked level rises above the replica's static level as IREF falls.
At 0.8 uA the reach fell to 23.89 mV at ss_cold (seed 18 of 20) and the step rose to 1.0125 mV at
ff_hot (seed 1 of 3), so the trim figures are given for IREF of 1 uA only, and the span at other
currents and at the supply crossings stands on the pending list (runs made in the review of the
ratio-set DAC, design review section 7).

The trip point against code is shown below for two seeds at each corner, from the DAC and trim pair
of the release before; ``make trimcurve`` has not been run on this release. The run (run Y, section 12)
bisects the trip point to 0.05 mV at every fourth code, at codes 31, 32 and 63, with the trim
testbench's stand-ins and step cap, with the tie open. The trip falls as the code rises.

.. image:: trim_curve.png
   :width: 550

The plot is drawn by ``scripts/plot_datasheet.py --trim-curve`` from run Y. Its figures are given in
the table below. The half-span is half the difference of the trips at codes 0 and 63, and the gain
is the least-squares slope over every code bisected.

.. list-table::
   :header-rows: 1
   :widths: 12 8 16 16 12 12 12 12

   * - Corner
     - Seed
     - Gain (mV a code)
     - Half-span (mV)
     - Trip, code 0 (mV)
     - Trip, code 31 (mV)
     - Trip, code 32 (mV)
     - Trip, code 63 (mV)
   * - tt
     - 1
     - 0.734
     - 22.83
     - +16.97
     - -5.40
     - -6.18
     - -28.69
   * - tt
     - 2
     - 0.703
     - 21.90
     - +24.34
     - +2.81
     - +2.08
     - -19.46
   * - ss_cold
     - 1
     - 0.709
     - 21.73
     - +17.50
     - -3.64
     - -4.42
     - -25.95
   * - ss_cold
     - 2
     - 0.672
     - 20.70
     - +23.71
     - +3.39
     - +2.66
     - -17.70
   * - ff_hot
     - 1
     - 0.594
     - 18.51
     - +9.55
     - -8.62
     - -9.25
     - -27.47
   * - ff_hot
     - 2
     - 0.583
     - 18.19
     - +19.60
     - +1.73
     - +1.10
     - -16.77

With that design the half-span lay between 18.2 mV and 22.8 mV against the specification's
+-24 mV. The present trim reaches at least 25.48 mV, 5.4 times the worst raw offset sigma of
section 5 (4.72 mV at ff_hot). A die whose offset lies beyond the range ends its search at code 63, or at code 0, which
the centring step then keeps, and raises CAL_RAIL.

ngspice's devices are silent in transient, so the comparator's noise is an estimate from a .noise
analysis (benches/noise.sp). A second comparator is held in its integration phase at the array's
common mode, taken from a tk_array with every cell selected, and the difference of the currents
integrated on its two nodes, referred to INP, gives the input noise density S(f). The rms noise is
the integral of S(f) sinc^2(pi f Tint) over frequency, which is S / (2 Tint) for white noise, where the
integration time Tint runs from the CLK edge until the latch pair turns on, read from a transient of
a third instance. The reset noise sampled on the integrating nodes is left out. The estimate gives
the noise figures of section 5.

7.1 Array level against weight, the tie and settling
----------------------------------------------------

Calibration is made with every cell selected, so its clocked level is that of weight 60. The weights
record (``make weights``, run WN, seeds 1 and 2, with the 9 fires of a heavy request before the
counted window) gives the operating clocked level less the calibration's in the table below, in mV,
against the aim of 1 mV. It was made with always-on input switches, which passed the comparator's
kick to the arrays, and has not been run with the gated switches of this release.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Weight 60
     - Weight 30
     - Weight 16
   * - ss_cold
     - -0.63 to -0.60
     - +7.4 to +14.0
     - +10.5 to +12.7
   * - ff_hot
     - -0.15 to +0.42
     - +26.6 to +34.8
     - +43.4 to +45.6

Most of the gap is the comparator's reset kick, which a node of few selected cells has not shed by
the next fire, and the rest is the mismatch of the selected cells themselves (7.4 mV at weight 30 on
seed 1 with no clock). The octet input pair of this release kicks harder than the pair of the release
before, whose gaps were at most 10.7 mV at ss_cold and 20.7 mV at ff_hot (run G). On the release
before, the comparator's trip point moved by -0.022 mV and +0.009 mV per mV of common mode at ss_cold
(seeds 1 and 2), so at that rate the 45.6 mV gap costs up to about 1 mV of offset in operation at
weight 16. The common-mode record (``make cm``, run CM2) ran the trim testbench on the 20 seeds of
each corner with the operating level raised by the worst gap, 46 mV at ff_hot and 14 mV at ss_cold.
Every seed kept its code, and the offset after trim moved by at most 0.58 mV at ff_hot (seed 18)
and 0.26 mV at ss_cold (seed 5), to at most 0.84 mV and 0.59 mV against 1.2 mV, with the found
code's trip point up to 0.87 and 0.75 of a step. At ss_cold the reach measured at the raised level
fell to 23.3 mV on 11 of 20 seeds. A challenge of weight 16 at ff_hot therefore keeps the offset
limit with 0.36 mV to spare, but not the half step that the centring aims at.

The tie's share of a 3-sigma all-selected differential was recorded with ``make tie`` (run V): 36 mV
across the trim testbench's 30 kOhm stand-ins drives the tie current of 18 mV across the arrays'
15 kOhm, and it left 0.065 mV to 0.067 mV across the tie at ss_cold on seeds 1 and 2, either way,
against 0.075 mV. Both seeds kept their codes (26 and 36) and their offsets after trim (0.075 mV and
0.175 mV).

The settling record (``make settle``, seed 1) runs the whole macro with the controller in two
transients from reset at each corner: calibration, an 8-bit request on the first cycle with BUSY low,
a request of weight 2 and the 8-bit request again, and calibration, a one-bit request on the first
cycle with BUSY low, a request of weight 4 and the one-bit request again. It reads OUTA - OUTB 1 ns
before each counted rising edge. The figures of run SN, with the 9-cycle wait of a heavy request,
are given in the table below in mV, with the 8-bit drift of run SL (4-cycle wait) beside them. The
first-fire gap compares the first counted fire of a request started on the first cycle with BUSY low
against the same word's first counted fire later in the run, and the drift is the range of OUTA -
OUTB over a vote's seven counted fires.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold
     - ff_hot
     - Aim
   * - First-fire gap, 8-bit request after the tie opens
     - 0.000
     - 0.001
     - at most 0.1
   * - First-fire gap, one-bit request after the tie opens
     - 0.007
     - 0.002
     - at most 0.1
   * - Drift over the vote, weight 1 (two requests)
     - 0.102 and 0.099
     - 0.064 and 0.063
     - at most 0.3
   * - Drift over the vote, weight 2
     - 0.010
     - 0.011
     - at most 0.3
   * - Drift over the vote, weight 4
     - 0.017
     - 0.066
     - at most 0.3
   * - Drift over the vote, weight 8 (two requests)
     - 0.062 and 0.064
     - 0.051 and 0.048
     - at most 0.3
   * - The same with the 4-cycle wait (run SL)
     - 1.54 and 1.55
     - 1.07 and 1.06
     -
   * - TRIMP - TRIMN, spread over every counted fire
     - 0.005
     - 0.010
     -

Every request fires through its whole wait, so its node is at its clocked level when the vote
begins. With the 4-cycle wait of the release before, an 8-bit node was still closing on that level
at about half its distance a cycle over the vote (note on the settling of the array nodes), and the
9-cycle wait brings this word's drift to the light requests' figures. Another 8-bit word, of the
weight-trips testbench at ss_cold on seed 1, drifted by 0.70 mV to 0.74 mV over its counted fires
after the same wait (run WT2), which is not traced and stays open. The spread of the trim holds is under
0.002 mV at the input.

8. Power
========

The analog supply power is taken from VDDA's average current over eight cycles, with the core
clocked at 12.5 MHz through its clock gate, the gate enabled so that the comparator fires every
cycle as in a vote, code 32 and every second cell selected (benches/power.py). Every block hangs on
its own ammeter, and VDDA carries the reference current too. The clock gate is the kit's layout of
sky130_fd_sc_hd__dlclkp_1 as Magic extracts it in the testbench's run folder, with junction areas
and its own capacitance, and the gated clock and the comparator's outputs carry the wire loads of
tk_core (4 fF on the gated clock, which also drives the two input switches, and 2 fF on each
output), since all three swing from VDDA every cycle. The other testbenches take the
gate from the kit's netlist. The idle figure is taken after the gate has closed, as between
requests. The controller runs from VDDD and is not included. The table below gives the power of run
PG in uW at the corner voltages and temperatures. The limit of 40 uW applies at tt, where run GS
gave the same figure.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - Arrays, both
     - 8.64
     - 7.77
     - 9.51
   * - Reference current and bias
     - 1.80
     - 1.62
     - 1.98
   * - Trim DAC
     - 4.97
     - 4.15
     - 6.44
   * - Input multiplexer and tie
     - 0.00
     - 0.00
     - 0.00
   * - Comparator, firing every cycle
     - 21.60
     - 17.71
     - 26.43
   * - Comparator clock gate, with the input switches' gates
     - 2.42
     - 1.84
     - 3.20
   * - Latch
     - 0.000
     - 0.000
     - 0.083
   * - Total, firing every cycle
     - 39.43
     - 33.09
     - 47.65
   * - Total, clock gated off
     - 15.73
     - 13.79
     - 18.48

The comparator takes 55 % of the power at tt while it fires, and the arrays 22 %. Counted with its
junctions and wiring and with the input switches' gates on its output, the clock gate draws
2.42 uW, 0.32 uW more than with always-on switches (run PW on the release before), and the
comparator 0.31 uW less, which leaves 0.57 uW of margin at tt. With the clock gated off
the comparator draws next to nothing. A recalibration fires it on 84 of its 208 cycles and a heavy
request on all 16 of its cycles, so over a calibration followed by requests the average lies between
the two totals. The bias draws no current of its own from VDDA, and its row is the reference current.
The clock gate runs from VDDA beside the comparator. At ff_hot the figure firing every cycle is
47.6 uW, which the specification does not bound.

9. Whole macro
==============

The whole macro runs at transistor level in ngspice with the controller in d_cosim (benches/top/
top.py): it calibrates, then answers eight challenges with voting, a one-bit challenge first and an
all-zero request fourth, on mismatch seeds 1 and 2 at each corner and at 1.8 V and 27 C on the same
seeds. The results of run GS are given in the table
below. A model miss is a bit at tt that differs
from the model where the model's margin exceeds 3 mV, and a flipped bit one that differs from the
seed's own bit at 1.8 V and 27 C where the margin exceeds 3 mV. Every all-zero request was refused
with ERR, and the two seeds' responses differ at every corner.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 10 10 12 12 12

   * - Corner
     - Seed
     - Trim code
     - CAL_RAIL
     - Answered
     - Model misses
     - Flipped bits
     - Response word
   * - tt
     - 1
     - 27
     - 0
     - 8
     - 0
     - 0
     - 86
   * - tt
     - 2
     - 33
     - 0
     - 8
     - 0
     - 0
     - 71
   * - ss_cold
     - 1
     - 29
     - 0
     - 8
     - 0
     - 0
     - 84
   * - ss_cold
     - 2
     - 33
     - 0
     - 8
     - 0
     - 0
     - 71
   * - ff_hot
     - 1
     - 24
     - 0
     - 8
     - 0
     - 0
     - 84
   * - ff_hot
     - 2
     - 33
     - 0
     - 8
     - 0
     - 0
     - 71

After the eight challenges the testbench answers eight near-margin challenges on each seed, the
first eight words of a fixed random stream whose model margin lies between 3 mV and 4.5 mV, with the
same sign, at the point and at 1.8 V and 27 C, and it reads each word's settled differential from an
operating point of the idle core. The table below gives their flipped bits and model misses, which
the rows ``function_near_margin`` and ``function_near_margin_model`` hold to zero at every corner,
and the largest shift of the differential read before the fourth counted fire from the settled one.
Both rows are met. With always-on input switches (run CB) the shift reached 5.43 mV and one bit
flipped at ff_hot on seed 2.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 20 36

   * - Corner
     - Seed
     - Flipped bits
     - Model misses
     - Largest shift, clocked less settled, in magnitude
   * - tt
     - 1
     - 0
     - 0
     - 0.28 mV
   * - tt
     - 2
     - 0
     - 0
     - 0.31 mV
   * - ss_cold
     - 1
     - 0
     - 0
     - 0.21 mV
   * - ss_cold
     - 2
     - 0
     - 0
     - 0.23 mV
   * - ff_hot
     - 1
     - 0
     - 0
     - 0.36 mV
   * - ff_hot
     - 2
     - 0
     - 0
     - 0.46 mV

The comparator fires on 379 of the transient's 580 cycles: 84 in calibration, 71 for the one-bit
request and 16 for each of six heavy and eight near-margin requests. The longest step inside a decision window was 18.7 ps
at tt and ff_hot against the 20 ps cap and 37.4 ps at ss_cold against 40 ps.

10. Controller timing
=====================

The controller is placed and routed by the PDK's stock OpenROAD flow for sky130hd (flow/run_flow.py)
and timed after routing, with parasitics, at two Liberty corners: slow (ss, 1.60 V, 100 C) and fast
(ff, 1.95 V, -40 C). The constraints (flow/constraint.sdc) set an 80 ns clock with 0.25 ns of
uncertainty, input and output delays of 16 ns, a 0.02 pF load on every output and a 5 % derate (0.95
early, 1.05 late) at both corners. The slack at each corner is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Setup slack
     - Hold slack
   * - slow
     - 12.439 ns
     - 0.801 ns
   * - fast
     - 20.886 ns
     - 0.092 ns

The routed controller has no detailed-route violation, with a core margin of 4 um that keeps the
edge pins clear of the power straps (note on the controller routing stuck at the edge pins). The
figures are those of run D2, on the controller with the 9-cycle heavy wait. The logic
testbench (Icarus and Verilator, around a comparator model with noise and settling) compares every
output with a reference model of the sequence after every falling edge and reported 0 failures, and
the Icarus reset test reported 0 unknown outputs.

The flow's hold repair works to a margin of 0.1 ns, and the fast corner's hold slack ends 8 ps short of it.
It is positive with the derate, so the limit is met.

11. Comparator core layout
==========================

The comparator with its trim pair is the drawn core of the macro. layout/tk_comparator.py draws it with
klayout.db, and the note on the tk_comparator layout describes its floorplan. The input pair is a
common-centroid octet and the trim pair a cross-quad, with dummies at the row ends, the latch pairs are placed
symmetrically, and the kickback and integrating capacitors are MIM capacitors.

.. image:: tk_comparator_layout.png
   :width: 550

The results of the drawn core in run D2 are given in the table below. The analog configuration
(signoff/tk_comparator.toml) runs DRC, LVS and the capacitance-only extraction, and its core
testbench fires the extracted comparator at each corner. Both of its testbenches hold TRIMP and TRIMN
at the DAC's mean of taps 31 and 32 behind the DAC's output resistance at code 32, at each corner
(1.164 V and 118 kOhm at tt, 0.821 V and 160 kOhm at ss_cold, 1.552 V and 111 kOhm at ff_hot, from
scripts/comparator_levels.py on the bias and the DAC without mismatch).

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Check or figure
     - Result
   * - Area
     - 2635 um2 (51.60 um by 51.06 um)
   * - DRC, the PDK's KLayout deck and Magic
     - no violation (density and antenna rules not run)
   * - LVS, Magic and netgen
     - match
   * - Fires with Q against the input's sign, 1 mV a side, every corner
     - 0
   * - Trip point without mismatch (stretch row, +-0.5 mV)
     - -0.073 mV to -0.548 mV over the corners, -0.548 mV at ff_hot, outside the stretch aim
       (-0.026 mV to -0.231 mV on the pair of the release before, run L). The trim takes it in
       with the die's own offset.
   * - Planted layout fault (the dp integrating capacitor taken to the dn trunk)
     - caught by LVS

12. Not met, and the runs
=========================

The items below are not met in this release. They stand on the project's pending list, which CI
prints, and none is a locked row.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Item
     - State
   * - Crossings
     - The DAC's step follows VDDA, so with ff at 1.62 V the trim's reach fell to 23.16 mV on 2 of 4
       seeds, with ss at 1.98 V the step rose to 1.0625 mV on 1 of 4, and with IREF at 0.8 uA the
       reach fell to 23.89 mV at ss_cold and the step rose to 1.0125 mV at ff_hot (runs made in the
       review of the ratio-set DAC). Four designs of the span are recorded (note on the trim step as a
       ratio). The figures of this datasheet hold for IREF at 1 uA at the sign-off corners.
   * - Light challenges
     - The record of the trip point against the challenge's weight (``make weight-trips``) is built
       but was not finished on this release, so the trim figures hold for the all-selected array and
       the top testbench's one-bit challenge only.
   * - Weight levels
     - The clocked array level at weights 30 and 16 sits up to 45.6 mV above the calibration's at
       ff_hot and 14.0 mV at ss_cold, against 1 mV (section 7.1, run WN, made with always-on input
       switches). Three attempts, made on the release before, are recorded in the note on the
       clocked array level moved by the comparator kick. The weights record has not been run with
       the gated input switches of this release.
   * - Heavy settling
     - With the 9-cycle wait the settling record's 8-bit request drifts by 0.062 mV at ss_cold and
       0.051 mV at ff_hot over its vote (section 7.1, run SN), but another 8-bit word drifted by
       0.70 mV to 0.74 mV at ss_cold on seed 1 in the weight-trips testbench (run WT2). The cause
       is not traced.
   * - Sign-off time
     - Run GS took 52.8 minutes and run HS, on the same decks, 59.3 minutes against the limit of
       45 and the aim of 30, run CB 81.2 minutes
       with always-on input switches, and run D2 48.2 minutes before the near-margin challenges
       lengthened the whole-macro transients by a third (note on sign-off run time, where the
       attempts are recorded).

This release opens the comparator's input switches while its clock is high, so the comparator's
kick stays on its held inputs and no longer moves the array nodes, which had flipped a near-margin
bit at ff_hot (runs NB and CB). The trim figures of sections 5 and 7, the noise, the power at tt,
the bit-error rate, the model agreement, the whole-macro figures and the controller's timing come
from run GS, and the power at every corner from run PG. The weight levels (run WN), the settling
(run SN), the whole-macro time-step record (run X2) and the common-mode record (run CM2) were made
with always-on input switches on an earlier release, whose comparator is that of this release. The
tie, held-code, trim-testbench time-step and trim-curve records (runs V, Z, X and Y) were made on the
comparator and DAC of an earlier release and have not been run again. The figures of this datasheet
come from the runs below.

- GS: ``.ci/run`` on a clean clone of commit 29f08ef with an empty HOME, 26 December 2026:
  SIGNOFF PASS for tk_comparator and for trait_key with every row met, 52.8 minutes and 376
  CPU-minutes on 8 cores, with run PG beside it for its first minutes.
- HS: ``.ci/run`` on a clean clone of commit 579f057, which changes only documents and the pending
  list, 26 December 2026: SIGNOFF PASS for both configurations with every figure that of run GS,
  59.3 minutes on 8 cores.
- PG: ``signoff sim signoff/trait_key.toml power --corner tt,ss_cold,ff_hot`` on commit 29f08ef,
  26 December 2026, beside run GS.
- G6, GT and P2: the trim testbench at ss_cold and ff_hot (20 seeds), the whole-macro testbench at
  ss_cold and ff_hot (seeds 1 and 2) and the core transient of the near-margin words with the
  gated 2/0.35 switches, 26 December 2026. These runs and the attempts before them (runs P0, P1,
  V1, H2, RC, A4, A5, F4 and G7) are described in the note on the clocked array differential moved
  by the kick.
- CB: ``.ci/run`` on a clean clone of commit bc602af with an empty HOME, 26 December 2026, with
  always-on input switches: SIGNOFF OPEN for trait_key, with every row met but the near-margin
  flipped bits, and SIGNOFF PASS for tk_comparator, 81.2 minutes on 8 cores.
- PW: ``make power-corners`` on commit bc602af, 26 December 2026, beside run CB, with always-on
  input switches.
- PH: the power testbench of this release on the tree of commit eb1d616, 26 December 2026.
- NB: the whole-macro testbench with the near-margin challenges on the tree of commit eb1d616 at
  ff_hot, 26 December 2026.
- D2: ``.ci/run`` on a clean clone of commit 8f11443 with ../shared beside it and an empty HOME,
  25 December 2026, with nothing else running: SIGNOFF PASS for tk_comparator and for trait_key
  with every row met, 48.2 minutes on 8 cores.
- D: ``.ci/run`` on a clean clone of commit 1e7462a in the same way, 25 December 2026, with two
  record simulations beside it for five minutes: SIGNOFF PASS for both, every figure that of run
  D2, 47.6 minutes.
- PB: ``make power-corners`` on commit cb1e354, 25 December 2026, beside other simulations.
- SN: ``make settle`` (seed 1, ss_cold and ff_hot) on the tree of commit 1e7462a, with the 9-cycle
  heavy wait, 25 December 2026, beside other simulations.
- SL: ``make settle`` on commit cb1e354, with the 4-cycle wait, 25 December 2026.
- WN: ``make weights`` (seeds 1 and 2, ss_cold and ff_hot) on the tree of commit 1e7462a, with 9
  lead fires, 25 December 2026.
- X2: ``make timestep`` (seed 1, ff_hot and ss_cold) on commit c99d40e, 25 December 2026, beside
  other simulations.
- WT, WT3: ``make weight-trips`` (weight 1 at ss_cold, seeds 1 and 2, on commit cb1e354 with the
  testbench's probe-centred bracket, stopped after weight 1) and its heavy weights 8 to 60 at
  ss_cold on commit c99d40e, 25 December 2026.
- CM2: ``make cm`` (the trim testbench on 20 seeds with the operating level raised by 46 mV at
  ff_hot and 14 mV at ss_cold) on commit 8f11443, 25 December 2026, beside the time-step record.
- W: ``signoff sim signoff/trait_key.toml trim --corner tt,ss_cold,ff_hot --samples 20`` on the
  netlists of commit 87db9e2, 25 December 2026 (the same testbench and netlists as run O).
- O: ``.ci/run`` on a clean clone of commit 87db9e2 with ../shared beside it and an empty HOME,
  25 December 2026, with a review's and a record's simulations beside it SIGNOFF PASS for tk_comparator and for trait_key with every row met, 103.5 minutes (6,211 s) on 8 cores.

- L: ``.ci/run`` on a clean clone of commit 7a55874 with ../shared beside it and an empty HOME,
  25 December 2026, with nothing else running: SIGNOFF PASS for tk_comparator and for trait_key,
  every one of the 19 rows met, in 52.0 minutes on 8 cores.
- N: ``.ci/run`` on a clean clone of commit f9a71fb in the same way, 25 December 2026, while the
  records below ran beside it, so its time (74.7 minutes) is no measure: SIGNOFF PASS for both
  configurations, every figure that of run L but the noise, which moved in its fourth digit. Commit e918c6c, which it includes, let the
  noise deck's step grow to 20 ps; every other deck is that of run L.
- Q: ``make power-corners``, 25 December 2026.
- G: ``make weights`` (seeds 1 and 2, ss_cold and ff_hot), 25 December 2026.
- Y: ``make trimcurve``, 25 December 2026.
- U: ``make settle`` (seed 1, ss_cold and ff_hot), 25 December 2026.
- V: ``make tie``, 25 December 2026.
- M2: the ff_hot half of ``make cm`` (``TRIM_OP_SHIFT_MV=21``, 20 seeds), 25 December 2026. Its
  ss_cold half was not run.
- X: ``make timestep`` and ``make timestep-trim``, 25 December 2026.
- Z: ``make held`` (the trim testbench on 20 seeds and the model testbench at every point, with the
  code found at 1.8 V and 27 C held), 25 December 2026.
- K: ``.ci/run`` on a clean clone of commit 7ade612, 24 December 2026: SIGNOFF PASS in 59.1 minutes,
  on the netlists before the bias and DAC copies were merged. Runs P, M, T, C and S of that day were
  made on the same netlists; no figure of this datasheet comes from them any more.
- J: ``.ci/run`` on a clean clone of commit 1ff5a5c with an empty HOME, 24 December 2026: SIGNOFF
  PASS for tk_comparator and for trait_key, in 63.6 minutes on 8 cores.
- E: ``.ci/run`` on a clean clone of commit 7bcca4d with an empty HOME, 23 December 2026: SIGNOFF
  PASS for tk_comparator and for trait_key, every one of the 19 rows met, in 81 minutes on 8 cores.
- H: ``.ci/run`` on a clean clone of commit 4d03f10 with an empty HOME, 23 December 2026, on another
  machine of 8 cores: SIGNOFF PASS for both configurations, with the worst figure of every row as in
  run E, in 108 minutes.
- F: ``make trimcurve`` (``signoff sim signoff/trait_key.toml trimcurve --corner tt,ss_cold,ff_hot
  --samples 2 -j 3``) on commit 8db5179, whose trim-curve testbench differs from the committed one
  only in the alignment of its constants.
