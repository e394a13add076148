* ------------------------------------------------------------------------
* tk_inmux.spice  Comparator input switches and calibration tie
* ------------------------------------------------------------------------
.subckt tk_inmux VDDA VSSA OUTA OUTB CAL CALN CLK INP INN

* input switches
* Open while the comparator's clock is high, so each input decides on
* its sample held on the comparator's 200 fF, and the reset edge returns
* the charge that the rising edge took from the same capacitor. The kick
* stays off the array nodes, which relax from an upward step only at
* their tails' current, each by its own selected cells. Low-threshold
* 2/0.35 pfets pass a 0.92 V node at ss_cold. At 0.42/0.35 the trip
* point's step next to the found code spread to 1.025 mV at ss_cold.
XMP   INP  CLK   OUTA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMN   INN  CLK   OUTB  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* cross dummies
* Always off. Each input also sees an off switch to the other array, so
* both inputs carry equal junction load and coupling, and the
* comparator's kickback stays common-mode.
XMPD  INP  VDDA  OUTB  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMND  INN  VDDA  OUTA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* calibration tie
* CAL high and CALN low tie OUTA to OUTB, so the comparator sees zero
* while each array node keeps its operating load and common mode.
* The all-selected differential (about 6 mV sigma) drives a current
* through the tie and about 15 kOhm of output resistance a side, and the
* tie's share of it is trimmed in. The pair is sized for 112 Ohm at
* ss_cold (41 Ohm at tt), which leaves 0.07 mV at a 3-sigma die. The
* pfet opens first while the nfet still holds the nodes together, so its
* charge lands as common mode. The nfet opens a cycle later and moves
* both nodes by tens of millivolts, so the controller opens the tie with
* every cell selected and waits before the first request.
XMTP  OUTA CALN  OUTB  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=160 L=0.35 nf=16
+ AD=26.1 AS=26.1 PD=185 PS=185
XMTN  OUTA CAL   OUTB  VSSA  sky130_fd_pr__nfet_01v8_lvt  W=20 L=0.15 nf=2
+ AD=5.8 AS=5.8 PD=24 PS=24

* wire load
Cinp  INP  VSSA  2f
Cinn  INN  VSSA  2f
.ends tk_inmux
