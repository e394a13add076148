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
121 kOhm from a replica of the array's common mode (38 of the unit cell's pfet diodes) and sinks
1.5 uA through 38 of the unit cell's cascoded tails. The trim pair therefore sits within about
210 mV below the input pair's common mode at every corner, so the trim gain hardly depends on where
the common mode sits, and the step is a current times a segment rather than a fraction of VDDA. TRIMP takes tap CODE and
TRIMN tap 63 - CODE through low-threshold pfet trees, held on 1 pF MIM capacitors. At tt the trim
spans about +-23 mV at the input in steps of about 0.74 mV.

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
found at 1.8 V and 27 C and held at each corner (``vos_held_mv``). The model testbench runs the trim
testbench's decks at its own corner and seed, at 1.8 V and 27 C and at its point, and takes the raw
offset, trim step and residual offset from them. Beside the row's rate with a fresh calibration
(``ber_pct``) it prints the rate with the code found at 1.8 V and 27 C held (``ber_held_pct``).

## 4. Results

The table below gives the worst case of each row over its corners and mismatch seeds, with the
source of each figure (schematic, extracted layout or model) and the run that made it. The runs are
listed after the table. Every analog block but the comparator is simulated from its schematic with
junction areas and estimated wire loads, and the comparator from its capacitance-only extraction
wherever the source says extracted.

| Row                                  | Limit          | Worst      | Where                     | Source     | Run  |
|--------------------------------------|----------------|------------|---------------------------|------------|------|
| Comparator offset after trim         | at most 1.2 mV | 0.766 mV   | tt, seed 15 of 20         | extracted  | A, D |
| Trim step over the codes in use      | at most 1.0 mV | 0.859 mV   | tt, 20 seeds              | extracted  | A    |
| Comparator raw offset sigma          | at most 6 mV   | 4.85 mV    | ff_hot, 20 seeds          | extracted  | A, D |
| Comparator noise, from .noise        | at most 0.7 mV | 0.410 mV   | ff_hot                    | extracted  | D    |
| Comparator core decisions            | 0              | 0          | every corner              | extracted  | D    |
| Latch decision errors (project row)  | 0              | 0          | every corner              | extracted  | D    |
| Analog supply power                  | at most 40 uW  | 24.7 uW    | tt                        | extracted  | D    |
| Array spread sigma, 40 seeds         | at least 4 mV  | 5.80 mV    | ff_hot                    | schematic  | D    |
| Whole macro, model misses            | 0              | 0          | tt, seeds 1 and 2         | extracted  | D    |
| Whole macro, flipped bits            | 0              | 0          | every corner, 2 seeds     | extracted  | B, D |
| Whole macro, challenges answered     | at least 8     | 8          | every corner, 2 seeds     | extracted  | B, D |
| Whole macro, seeds differ (sigma)    | at least 0.5   | 9.19       | ss_cold                   | extracted  | B, D |
| Model against transistors, rms       | at most 1.0 mV | 0.263 mV   | ss_cold, seed 2           | model      | D    |
| Bit-error rate over supply and temp. | at most 15 %   | 5.37 %     | ss process, 1.98 V, 70 C  | model      | D    |
| Inter-die distance                   | 0.45 to 0.55   | 0.485      | tt                        | model      | D    |
| Controller bench and reset test      | 0 errors       | 0          |                           | RTL        | D    |
| Controller flow, setup and hold slack| at least 0     | 12.2 ns, 0.094 ns | worse of slow and fast | flow  | D    |

The runs are the following. Runs A to C were made on a machine shared with other simulations, and D
is the CI run of this release.

- A: `signoff sim signoff/trait_key.toml trim --corner tt,ss_cold,ff_hot -j 5` on the final design.
  The held code's offset (`vos_held_mv`, a printed figure, no row) reached 0.77 mV at tt, 1.28 mV
  at ss_cold and 3.56 mV at ff_hot, and the trim gain was 0.090 to 0.144. Its offsets are those of D.
- B: `signoff sim signoff/trait_key.toml top --corner ss_cold,ff_hot -j 4` on the final design
  (trim codes 31 and 32 at ss_cold, 30 and 29 at ff_hot).
- C: `signoff sim signoff/trait_key.toml top --corner tt -j 2` on the drawn comparator with the DAC's
  first 1.0 uA sink and the Sparse solver (trim codes 32 and 36, responses 116 and 71).
- D: `.ci/run` on a clean clone of main with an empty HOME, 23 December 2026: SIGNOFF PASS for
  tk_comparator and for trait_key, every row met, in 70 minutes on 8 cores.

The histogram below shows the all-60 differential of the 40 seeds at each corner. It is drawn by
scripts/plot_spread.py from the spread runs' logs of the first release's CI run, whose arrays have
not changed since.

![Array differential over 40 seeds](doc/spread.png)

The drawn comparator core is shown below, and its floorplan is described in the note tk_comparator
layout.

![Comparator core layout](doc/tk_comparator_layout.png)

### 4.1 Whole macro

The whole macro calibrates and answers the eight challenges of the top testbench, a one-bit
challenge first and an all-zero request fourth, on mismatch seeds 1 and 2 at each corner. Every bit
whose model margin exceeds 3 mV matched the model at tt and its own seed's bit at 1.8 V and 27 C at
every corner, the all-zero request was refused with ERR, and no search ended at a rail. The note on
the whole-macro calibration inverted at ff_hot lists every run of the top testbench.

### 4.2 Open items

The items below are not met in this release. They stand on the pending list, signoff/pending, which
CI prints, and none of them is a locked row.

| Item            | State                                                                                   |
|-----------------|-----------------------------------------------------------------------------------------|
| trim-span       | the trim spans about +-22.5 mV to +-23.3 mV at tt against the specification's +-24 mV  |
| standin-corners | stand-in check gap 0.306 mV on one of six samples against 0.3 mV; seeds 3 and 4 not run |
| crossings       | trim step 1.047 mV on one of eight seeds at ff with res high against the 1.0 mV bound  |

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

The top, trim and comparator testbenches run at the configuration's tolerance and cap their time
step over each comparator decision (20 ps over 2.5 ns at the tt and ff processes, 40 ps over 4.5 ns
at the ss process). The top testbench also uses the KLU solver and sets xtrtol back to ngspice's own
7, which together halve its CPU time, and one of its transients takes 28 to 30 minutes of CPU on a
loaded machine. The CI run D took 70 minutes of wall time and 462 minutes of CPU on 8 cores, while
other simulations ran at low priority beside it, so CI stays inside the 120-minute limit of a landing
but above its 30-minute aim. The top testbench's 10 transients, run side by side for about 48
minutes, and the trim testbench's 60 samples take most of it.

The records below run outside CI. Each is written up in a note in doc/, named in the table.

| Target                | Record                                                   | Note                                                  |
|-----------------------|----------------------------------------------------------|-------------------------------------------------------|
| `make layout`         | builds the comparator's GDS (also part of `make test`)   | tk_comparator layout                                  |
| `make timestep`       | top testbench decisions against a finer run              | time step across the comparator's decisions           |
| `make timestep-trim`  | trim and comparator decisions at a finer step            | time step of the trim and comparator testbenches      |
| `make standin`        | trim testbench against the real arrays and DAC           | trim testbench stand-ins against the real blocks      |
| `make crossings`      | shortest testbench of each block at the crossings        | short testbenches at the corner crossings             |

## 6. Files

The project is laid out as shown below.

| Folder      | Contents                                                               |
|-------------|------------------------------------------------------------------------|
| cells/      | SPICE subcircuits, one block a file                                    |
| rtl/        | Controller RTL                                                         |
| benches/    | ngspice decks, command testbenches and their ngspice harness           |
| model/      | Python model of the arrays and the comparator, and the metrics         |
| flow/       | OpenROAD flow configuration and script for the controller              |
| layout/     | klayout.db script that draws the comparator core                       |
| signoff/    | Sign-off configuration, locked limits and pending list                 |
| tests/      | Python tests, planted faults and test inputs                           |
| scripts/    | Main job, crossing record and plots                                    |
| doc/        | Design review and notes on design failures                             |
