# trait-key

trait-key is a strong physical unclonable function (PUF) macro for the secure-boot and device-identity
block of a SKY130 IoT SoC. It answers each 60-bit challenge with one response bit. Two arrays of 60
subthreshold voltage dividers turn threshold-voltage mismatch into a differential voltage, and a
trimmed StrongARM comparator resolves it. A SystemVerilog controller calibrates the comparator's
offset at every reset and forms each response as the majority of 7 fires.

The datasheet, doc/datasheet.rst, gives the pins, the operation and timing, the electrical
characteristics at each corner, the PUF figures, the trim and noise, the power, the controller's
timing and the layout of the comparator core, each figure with its source and the run that made it.

## 1. Block diagram

The analog core (cells/tk_core.spice) is drawn below with the controller beside it.

```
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
```

CLKC is CLK through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1), whose enable is the
controller's CLK_EN.

Each unit cell (tk_unit) is a 0.42/0.15 pfet_01v8 diode over a cascoded 0.42/0.5 nfet_01v8 tail
that draws about 40 nA, with a pfet challenge switch to the array output. The near-minimum diode is
the entropy source. A challenge connects the selected cells of both arrays, and each output
settles where the selected diodes together carry the selected tails' current.

The input multiplexer (tk_inmux) keeps INP on OUTA and INN on OUTB in every mode, through switches
that open while the comparator's clock is high, so the comparator decides on held samples and its
kick stays off the arrays. For calibration it closes a low-threshold tie of about 112 Ohm at ss_cold
between OUTA and OUTB, so the comparator sees zero while each input keeps its own array's load and
common mode, and the offset trimmed is the one met in operation. The comparator's clock passes through a clock-gating cell of the kit,
which the controller opens for the counted fires, for 4 warm-up fires before each counted window of
calibration and for the whole wait of a request (9 cycles with 8 or more set bits, 64 with fewer),
so the comparator does not fire while the macro idles.

The comparator (tk_comparator) is a StrongARM latch with a 12/0.5 nfet input pair in four 3 um
fingers a side and a trim pair that is its half-size copy (two 3 um fingers a side, a tail of half
the width). It is the drawn core of the macro: layout/tk_comparator.py draws the input pair as a
common-centroid octet and the trim pair as a cross-quad, and every testbench simulates its
capacitance-only extraction. The trim DAC (tk_dac) centres a 63-segment res_high_po string of about
118 kOhm on the arrays' common mode, which a replica of 38 unit-cell pfet diodes on its own sink holds
at tap 32. A loop holds a sink resistor of the string's kind at a quarter of VDDA, and the string
carries that current, so a segment is VDDA/4 times a ratio of resistors and follows neither IREF nor
the resistor corner. Both pairs then run at one current density, the trim gain is their size ratio,
and the step is a ratio too (note on the trim step as a ratio). TRIMP takes tap PCODE and TRIMN tap
63 - NCODE through low-threshold pfet trees, held on 1 pF MIM capacitors. Both trees take the same
code in operation. After its binary search the controller fires once more with PCODE one above
NCODE, which puts the trim half-way between two codes, and keeps the code nearer the comparator's
trip. The trim's reach and step at each corner are given in the datasheet, section 7.

## 2. Pins and operation

The pins, the calibration and response sequence, the requests and the flags are given in the
datasheet's sections 3 and 4. The controller calibrates at every reset and on RECAL, and the macro
must be recalibrated after the supply or the temperature has moved.

## 3. Results

The table below gives the worst case of each row over its corners and mismatch seeds, with the
source of each figure (schematic, extracted layout or model). Every figure comes from run GS, the CI
run of this release: `.ci/run` on a clean clone of commit 29f08ef with an empty HOME, 26 December
2026, which gave SIGNOFF PASS for tk_comparator and for trait_key, with every row met. Every analog block but the
comparator is simulated from its schematic with junction areas and estimated wire loads, and the
comparator from its capacitance-only extraction wherever the source says extracted. The comparator's
clock-gating cell is the kit's: the power testbench simulates it as Magic extracts the kit's layout,
with junction areas and its own capacitance, and the other testbenches take the kit's netlist of it.
The datasheet gives each figure at every corner.

| Row                                  | Limit          | Worst      | Where                     | Source     |
|--------------------------------------|----------------|------------|---------------------------|------------|
| Comparator offset after trim         | at most 1.2 mV | 0.475 mV   | tt, seed 13 of 20         | extracted  |
| Trim step over the codes in use      | at most 1.0 mV | 0.963 mV   | every corner              | extracted  |
| Trim reach either side of raw offset | at least 24 mV | 25.48 mV   | ss_cold, seed 18 of 20    | extracted  |
| DAC sink loop phase margin           | at least 60 deg| 70.5 deg     | ff_hot                    | schematic  |
| Comparator raw offset sigma          | at most 6 mV   | 4.72 mV    | ff_hot, 20 seeds          | extracted  |
| Comparator noise, from .noise        | at most 0.7 mV | 0.347 mV  | ff_hot                    | extracted  |
| Comparator core decisions            | 0              | 0          | every corner              | extracted  |
| Latch decision errors (project row)  | 0              | 0          | every corner              | extracted  |
| Analog supply power                  | at most 40 uW  | 39.4 uW  | tt                        | extracted  |
| Array spread sigma, 40 seeds         | at least 4 mV  | 5.60 mV | ff_hot                    | schematic  |
| Whole macro, model misses            | 0              | 0     | tt, seeds 1 and 2         | extracted  |
| Whole macro, flipped bits            | 0              | 0     | every corner, 2 seeds     | extracted  |
| Whole macro, challenges answered     | at least 8     | 8    | every corner, 2 seeds     | extracted  |
| Whole macro, seeds differ (sigma)    | at least 0.5   | 9.19     | ss_cold                   | extracted  |
| Near-margin challenges, flipped bits | 0              | 0    | every corner, 2 seeds     | extracted  |
| Near-margin challenges, model misses | 0              | 0    | every corner, 2 seeds                  | extracted  |
| Model against transistors, settled array output, comparator idle, rms | at most 1.0 mV | 0.554 mV | ff_hot, seed 2 | model |
| Bit-error rate, freshly calibrated, over supply and temp. | at most 15 % | 5.57 % | ss_cold, 1.62 V, 0 C, seed 2 | model |
| Inter-die distance                   | 0.45 to 0.55   | 0.485     | tt                        | model      |
| Controller bench and reset test      | 0 errors       | 0          |                           | RTL        |
| Controller flow, setup and hold slack| at least 0     | 12.439 ns, 0.092 ns  | slow, fast                | flow       |

The bit-error rate is that of a fresh calibration after every reset, with the comparator's raw
offset, trim step and noise simulated at the same corner, seed, supply and temperature. The rate with
the code found at 1.8 V and 27 C held gates nothing; `make held` gave at worst 14.4 % at ff_hot,
1.98 V and 70 C on an earlier release (run L), so the macro is recalibrated after the supply or the
temperature moves (datasheet, section 6). The model agreement compares the model with the arrays'
settled differential, with the comparator idle. While the comparator fires, its input switches are
open, and the differential that it decides on stays within 0.46 mV of the settled one (section 3.1).
The found code's trip point in operation lies within 0.514 of a step at tt, 0.429 at ss_cold and
0.466 at ff_hot over the 20 seeds of each corner.

### 3.1 Whole macro

The whole macro calibrates and answers the eight challenges of the top testbench, a one-bit
challenge first and an all-zero request fourth, on mismatch seeds 1 and 2 at each corner. In run GS
every bit whose model margin exceeds 3 mV matched the model at tt and its own seed's bit at 1.8 V and
27 C at every corner, the all-zero request was refused with ERR, and every calibration, centring step
included, ended on a code from 24 to 33, none at a rail.

After them the testbench answers eight near-margin challenges on each seed, the first eight words of
a fixed random stream whose model margin lies between 3 mV and 4.5 mV, with the same sign, at the
point and at 1.8 V and 27 C. The input switches open while the comparator's clock is high, so its
kick stays on its held inputs, and the differential that it decides on lies within 0.46 mV of the
settled one. Every one of the 48 near-margin bits matched its seed's own bit at 1.8 V and 27 C, with
no model miss (datasheet, sections 6 and 9). With always-on switches (run CB) the arrays had
rectified the kick, the shift had reached 5.43 mV, and one bit had flipped at ff_hot on seed 2.

### 3.2 Open items

The items below are not met in this release. They stand on the pending list, signoff/pending, which
CI prints, and none is a locked row.

| Item             | State                                                                                  |
|------------------|----------------------------------------------------------------------------------------|
| crossings        | the trim step follows VDDA, so at the supply crossings (ff at 1.62 V, ss at 1.98 V) and with IREF at 0.8 uA the reach falls to 23.2 mV to 23.9 mV and the step rises to 1.01 mV to 1.06 mV on some seeds, after four designs of the span |
| light-challenges | weights 8 to 30 trip within 0.26 mV of weight 60 at ss_cold on two seeds (run WT3), but weight 1 moves 0.73 mV on seed 1; weights 2 and 4 and ff_hot were not run |
| heavy-settling   | with the 9-cycle wait an 8-bit request's drift over its vote fell to 0.05 mV to 0.06 mV in the settling record, but another 8-bit word drifted by 0.70 mV to 0.74 mV at ss_cold on seed 1 in the weight-trips testbench, not yet traced |
| signoff-time     | CI took 52.8 minutes in run GS and 59.3 minutes in run HS on the same decks, against the limit of 45 and the aim of 30 (81.2 minutes in run CB and 48.2 minutes in run D2 before the near-margin challenges) |
| weight-levels    | the clocked array level at weights 30 and 16 sat up to 45.6 mV above the calibration's at ff_hot against 1 mV (run WN, always-on input switches), after three attempts on the release before; not yet run with the gated switches |

## 4. Verification

Sign-off is made by the `signoff` command, which the project needs on the path
(`signoff help` describes it). It reads signoff/trait_key.toml, which includes the locked limits in
signoff/trait_key.limits.toml, runs every bench at the tt, ss_cold and ff_hot corners with fixed
mismatch seeds where a row asks for them, and plants the faults listed there. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

The project needs the following tools beside `signoff`: ngspice with XSPICE and d_cosim, Icarus
Verilog, Verilator, the OpenROAD flow scripts at $FLOW_HOME, the sky130A PDK at $PDK_ROOT, and
Python 3 with numpy, scipy, matplotlib and pytest.

Two commands do the set-up and the work. The main job runs the whole macro at typical on two
mismatch seeds, prints each seed's calibration code and responses, and then names any row that was
missed. It exits non-zero only when a row is missed or a seed printed no code:

    make main

The tests run the Python tests and then `signoff run` on every configuration in signoff/. CI runs
exactly this:

    make test

The top, trim and comparator testbenches run at the configuration's tolerance and hold their time
step under a cap over each comparator decision (20 ps over 2.5 ns at the tt and ff processes, 40 ps
over 4.5 ns at the ss process), which they measure after every transient. The top testbench also
uses the KLU solver, sets xtrtol back to ngspice's own 7 and turns on device bypass. The record
`make timestep` compares its decisions with a finer run that has neither option, and `make
timestep-trim` does the same for the trim and comparator testbenches: 0 of 77 whole-macro fires
differ at ff_hot and ss_cold on an earlier release with always-on input switches (run X2, note on
the time step across the comparator's decisions), and the record has not been run with the gated
switches, and on the release before (run X) every search, centring and comparator fire of the
trim testbenches was the same; seven bisections of three of the four trim seeds ended within two resolution steps
of the finer run's trips, one of them after a trial that parted 0.76 mV from its trip, which was not
traced (note on the time step of the trim and comparator testbenches). The bias and the DAC write their parallel copies of the unit cell's devices as one
instance each with m and mult, which a test checks against separate copies. Run GS, `.ci/run` on
a clean clone of commit 29f08ef with an empty HOME, 26 December 2026, with the power corner record
beside it for its first minutes, took 52.8 minutes of wall time and 376 CPU-minutes, of which the
whole-macro testbench took 195.9, and run HS, on the records commit 579f057 with the same decks,
59.3 minutes and 434 CPU-minutes. Run CB, the same on commit bc602af with always-on input switches,
took 81.2 minutes and 589 CPU-minutes (331.6 for the whole-macro testbench), with the testbench's
eight near-margin challenges a seed, which lengthen each of its transients from 428 to 580 cycles. Run D2, `.ci/run` on a clean clone of commit 8f11443 with an
empty HOME and nothing else running on this machine's 8 cores, 25 December 2026, took 48.2 minutes
of wall time and 349 CPU-minutes, against 103.5 minutes and 462 CPU-minutes for run O, the CI run
of the octet comparator, and 52.0 minutes for run L before it. Run D, one commit earlier, took 47.6
minutes with two other simulations beside it for five minutes. The whole-macro testbench's clock now
reaches the kit's clock buffer with a 0.2 ns edge, and the controller's select lines, code bits and
flags leave the co-simulation through a buffer's output resistance rather than 78 transistor-level
buffers, which cut its CPU from 265 CPU-minutes in run O to 151 in run D. One top transient of ss_cold run side by side with the same
transient of commit f7cbd5c took 0.55 of its CPU time (runs R2), against the aim of 0.6. The note on
sign-off run time gives each testbench's share and each measure with its evidence. Every one of
these runs misses the limit of 45 minutes and the specification's aim of 30, and the item stands on the pending
list.

The records below run outside CI. Each is written up in a note in doc/, named in the table.

| Target                | Record                                                   | Note                                                  |
|-----------------------|----------------------------------------------------------|-------------------------------------------------------|
| `make layout`         | builds the comparator's GDS (also part of `make test`)   | tk_comparator layout                                  |
| `make timestep`       | top testbench decisions against a finer run              | time step across the comparator's decisions           |
| `make timestep-trim`  | trim and comparator decisions at a finer step            | time step of the trim and comparator testbenches      |
| `make standin`        | trim testbench against the real arrays and DAC (not yet adapted to the tie, so it does not run on this release) | trim testbench stand-ins against the real blocks |
| `make crossings`      | shortest testbench of each block at the crossings        | short testbenches at the corner crossings             |
| `make trimcurve`      | trip point against trim code at each corner              | datasheet, section 7                                  |
| `make held`           | offset and bit-error rate with the code found at 1.8 V and 27 C held | sign-off run time                         |
| `make power-corners`  | analog power by block at every corner                    | datasheet, section 8                                  |
| `make weights`        | clocked array level against the challenge's weight       | clocked array level moved by the comparator kick      |
| `make settle`         | array nodes after the tie opens and in every vote        | settling of the array nodes                           |
| `make tie`            | the tie's share of a 3-sigma all-selected differential   | datasheet, section 7.1                                |
| `make cm`             | offset after trim with the operating level raised        | clocked array level moved by the comparator kick      |
| `make weight-trips`   | operating trip point against the challenge's weight      | comparator trip point against the challenge's weight  |

## 5. Files

The project is laid out as shown below.

| Folder      | Contents                                                               |
|-------------|------------------------------------------------------------------------|
| cells/      | SPICE subcircuits, one block a file                                    |
| rtl/        | Controller RTL                                                         |
| benches/    | ngspice decks, command testbenches and their ngspice harness           |
| model/      | Python model: divider, array, comparator, reliability and metrics      |
| flow/       | OpenROAD flow configuration and script for the controller              |
| layout/     | klayout.db script that draws the comparator core                       |
| signoff/    | Sign-off configuration, locked limits and pending list                 |
| tests/      | Python tests, planted faults and test inputs                           |
| scripts/    | Main job, crossing record and plots                                    |
| doc/        | Datasheet, design review, records and notes on design failures         |
