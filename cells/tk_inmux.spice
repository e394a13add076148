* ------------------------------------------------------------------------
* tk_inmux.spice  Comparator input multiplexer
* ------------------------------------------------------------------------
.subckt tk_inmux VDDA VSSA OUTA OUTB CAL CALN INP INN

* positive input
* Held on so INP sees the same series switch as INN. Every switch is a
* low-threshold 2/0.35 pfet. At the array's 0.92 V common mode at ss_cold
* a standard 0.84/0.15 pfet passes with hundreds of kOhm, so the input
* kick of each fire was rectified into a level shift whose mismatch
* differed between calibration and operation by up to 2.5 mV.
XMP   INP  VSSA  OUTA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* positive-input dummy
* Always off. It gives INP the same off switch to OUTB that INN has to
* OUTA, so both inputs carry equal junction load and coupling, and the
* comparator's kickback stays common-mode.
XMPD  INP  VDDA  OUTB  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* negative input
* INN takes OUTA in calibration (CAL high) and OUTB in operation. CAL and
* CALN must not both be low, or the two arrays are shorted for that time.
XMNA  INN  CALN  OUTA  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMNB  INN  CAL   OUTB  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* wire load
Cinp  INP  VSSA  2f
Cinn  INN  VSSA  2f
.ends tk_inmux
