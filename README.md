# trait-key

trait-key is a strong physical unclonable function (PUF) macro for the secure-boot and device-identity
block of a SKY130 IoT SoC. It answers each 60-bit challenge with one response bit. Two arrays of 60
subthreshold voltage dividers turn threshold-voltage mismatch into a differential voltage, and a
trimmed StrongARM comparator resolves it. A SystemVerilog controller calibrates the comparator's
offset at every reset and forms each response as the majority of 7 fires.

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
                                  ^ SELN[59:0]       ^ CAL, CALN    ^ TRIMP, TRIMN ^ CLK                    |
                                  |                  |          +--------+                                  |
                                  |                  |          | tk_dac |<- TRIM[5:0]                      |
                                  |                  |          +--------+                                  |
                      +-----------+------------------+----------------+--------------------------+          |
                      |                      tk_ctrl (rtl/tk_ctrl.sv)                             |<---------+
                      +-------------------------------------------------------------------------+
               CLK  RST_N  RECAL  START  CHALLENGE[59:0]  ->  RESPONSE  VALID  BUSY  CAL_DONE  CAL_RAIL  ERR
```

Each unit cell (tk_unit) is a 0.42/0.15 pfet_01v8 diode over a cascoded 0.42/0.5 nfet_01v8 tail
that draws about 40 nA, with a pfet challenge switch to the array output. The near-minimum diode is
the entropy source. A challenge connects the selected cells of both arrays, and each output
settles where the selected diodes together carry the selected tails' current.

The comparator (tk_comparator) is a StrongARM latch with a 6/0.5 nfet input pair and an auxiliary
2/1 trim pair on its own clocked tail. It is the drawn core of the macro: layout/tk_comparator.py
draws it with both pairs as common-centroid cross-quads, and every testbench simulates its
capacitance-only extraction. The trim DAC (tk_dac) hangs a 64-segment res_high_po window of about
121 kOhm from a replica of the array's common mode (25 of the unit cell's pfet diodes) and sinks
1 uA through 25 of the unit cell's cascoded tails. The trim pair therefore sits within 120 mV below
the input pair's common mode at every corner, so the trim gain is set by geometry, and the step
is a current times a segment rather than a fraction of VDDA. TRIMP takes tap CODE and TRIMN tap
63 - CODE through low-threshold pfet trees, held on 1 pF MIM capacitors.

## 2. Pins

The macro has the pins below. VDDA and VDDD are held at the same voltage.

| Pin             | Direction | Description                                                          |
|-----------------|-----------|----------------------------------------------------------------------|
| VDDA, VSSA      | supply    | Analog supply, 1.62 V to 1.98 V                                      |
| VDDD, VSSD      | supply    | Controller and its output drivers, same voltage as VDDA              |
| IREF            | input     | Reference current, 1 uA into the pin                                 |
| CLK             | input     | 12.5 MHz comparator and controller clock                             |
| RST_N           | input     | Asynchronous reset, active low; its release starts calibration      |
| RECAL           | input     | Requests a new calibration; taken when BUSY is low                   |
| START           | input     | Requests one response for CHALLENGE; taken when BUSY is low          |
| CHALLENGE[59:0] | input     | Bit i set connects unit cell i of both arrays                        |
| RESPONSE        | output    | Voted response bit, valid while VALID is high                        |
| VALID           | output    | High from the end of a response until the next START                 |
| BUSY            | output    | High during calibration and while a response is formed               |
| CAL_DONE        | output    | High once a trim code is found                                       |
| CAL_RAIL        | output    | High when the search ended at code 0 or 63                           |
| ERR             | output    | High when the last request had an all-zero challenge                 |

## 3. Operation

The comparator evaluates while CLK is high and the SR latch holds its decision through the low
phase, so the controller samples Q and changes every output on the falling edge of CLK. The
sequence is given in the table below, in cycles of 80 ns.

| Phase       | Cycles           | Action                                                                   |
|-------------|------------------|--------------------------------------------------------------------------|
| Start-up    | 34               | all cells selected, CAL high, code 32, while bias and DAC settle         |
| Calibration | 6 x (16 + 8)     | for each code bit from the MSB, set it, wait, count the ones of 8 fires; 4 or fewer keeps the bit |
| Idle        |                  | CAL low, CAL_DONE high, all cells selected; waits for START or RECAL     |
| Response    | 4 or 64, then 7  | applies CHALLENGE, waits 4 cycles for 8 or more set bits and 64 for fewer, and RESPONSE is 1 for 4 or more ones of 7 fires |

An all-zero challenge leaves the array outputs floating, so it is refused with ERR and no response.
START and RECAL are ignored while BUSY is high. A held code no longer scales with VDDA, but the
comparator's own offset moves with supply and temperature, so the macro must be recalibrated
(RECAL) after the supply or temperature has moved. The trim testbench prints the offset of a code
found at 1.8 V and 27 C and held at each corner (``vos_held_mv``).

## 4. Results

Every figure below comes from the CI run of 22 December 2026, `.ci/run` on a clean clone (`signoff run
signoff/trait_key.toml`, SIGNOFF OPEN, 30 minutes on 8 cores). All transistor figures are from
schematics with junction areas and estimated wire loads, since no block is drawn yet. The table
gives the worst case of each row over its corners and mismatch seeds.

| Row                                  | Limit         | Worst     | Where                       | Status |
|--------------------------------------|---------------|-----------|-----------------------------|--------|
| Comparator offset after trim         | at most 1.2 mV | 2.87 mV  | ss_cold, seed 18 of 20      | missed (0.80 mV at ff_hot, 0.72 mV at tt) |
| Comparator raw offset sigma          | at most 6 mV  | 4.94 mV   | ff_hot, 20 seeds            | met |
| Comparator noise, from .noise        | at most 0.7 mV | 0.465 mV | ff_hot                      | met (estimate) |
| Array spread, all 60 bits set        | at least 4 mV | 5.80 mV   | ff_hot, 40 seeds            | met |
| Analog supply power                  | at most 40 uW | 21.9 uW   | tt                          | met |
| Whole macro, bits against the model  | 0             | 1         | tt, seed 2                  | missed (0 on seed 1) |
| Whole macro, challenges answered     | at least 8    | 8         | every corner and seed       | met |
| Whole macro, bits against typical    | 0             | 1         | ff_hot, seed 1              | missed (0 at ss_cold) |
| Whole macro, seeds differ            | sigma at least 0.5 | 10.6 | ss_cold                     | met |
| Model against transistors            | at most 1 mV rms | 0.263 mV | ss_cold, seed 2           | met |
| Worst bit-error rate (model)         | at most 15 %  | 5.57 %    | ss_cold, 70 C, 1.98 V       | met, and the 11 % stretch row too |
| Mean inter-die Hamming distance      | 0.45 to 0.55  | 0.4846    | tt, seed 2                  | met |
| Controller bench, failed checks      | 0             | 0         |                             | met |
| Controller unknown outputs after reset | 0           | 0         |                             | met |
| Controller setup and hold slack      | at least 0    | 12.25 ns, 0.094 ns | worse of slow and fast | met |
| Controller route violations          | 0             | 0         |                             | met |
| Latch decision errors (project row)  | 0             | 0         | every corner                | met |

The three planted faults (the challenge switch tapped on the tail drain, a minimum-length tail, and
a vote threshold of 5) were each caught in the same run. The histogram below shows the all-60
differential of the 40 seeds at each corner in that run. It is drawn by scripts/plot_spread.py from
the spread runs' logs.

![Array differential over 40 seeds](doc/spread.png)

In the whole macro at typical, seed 1 calibrated to code 40 and answered 118 (bits of the eight
challenges, first challenge in the LSB) and seed 2 calibrated to code 23 and answered 1. The misses
and their analysis are in the pending list and the notes in doc/.

## 5. Verification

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

The top testbench runs at the configuration's tolerance and caps its time step over each counted
comparator decision (doc/timestep.rst). One transient takes about half an hour of CPU, and a run at
ff_hot or ss_cold holds two. `make timestep` records, outside CI, that the decisions at ff_hot and
ss_cold are the same with and without the cap.

## 6. Files

The project is laid out as shown below.

| Folder      | Contents                                                               |
|-------------|------------------------------------------------------------------------|
| cells/      | SPICE subcircuits, one block a file                                    |
| rtl/        | Controller RTL                                                         |
| benches/    | ngspice decks and command testbenches                                  |
| model/      | Python model of the arrays and the comparator, and the measurements    |
| flow/       | OpenROAD flow configuration and script for the controller              |
| layout/     | klayout.db script that draws the comparator core                       |
| signoff/    | Sign-off configuration, locked limits and pending list                 |
| tests/      | Python tests, planted faults and test inputs                           |
| scripts/    | Main job, crossing record and plots                                    |
| doc/        | Design review and notes on design failures                             |
