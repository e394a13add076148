* ------------------------------------------------------------------------
* tk_comparator.spice  Trimmed StrongARM latch comparator
* ------------------------------------------------------------------------
.subckt tk_comparator VDDA VSSA CLK INP INN TRIMP TRIMN OUTP_N OUTN_N

* tail switches
* The trim pair and its tail are a half-size copy of the input pair and
* its tail, in fingers of the same width, and the DAC centres its window
* on the input common mode. Both pairs then run at one current density
* and the trim gain is their size ratio at every corner.
XMTA1 tail  CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMTA2 tail  CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMTB  taila CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* input pair
* Four fingers a side in a common-centroid octet, so that the pair's
* offset, about 1.9 mV sigma, leaves room for the trim pair's.
XM1A  dp INP tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM1B  dp INP tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM1C  dp INP tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM1D  dp INP tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2A  dn INN tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2B  dn INN tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2C  dn INN tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2D  dn INN tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58

* trim pair, a cross-quad
XM3A  dp TRIMP taila VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM3B  dp TRIMP taila VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM4A  dn TRIMN taila VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM4B  dn TRIMN taila VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58

* regenerative latch
* Widened to 2 um so that the latch share of the raw offset stays small.
XM5   lp ln dp   VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM6   ln lp dn   VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM7   lp ln VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM8   ln lp VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58

* precharge
XM9   dp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM10  dn CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM11  lp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM12  ln CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* input capacitors
* About 200 fF each. The tail node falls by about 0.7 V at every rising
* CLK edge and kicks both gates through Cgs. Behind the mux switches alone
* the gates dropped 300 mV during integration, and the mismatch of that
* kick moved the offset by up to 12 mV between calibration (both inputs
* on OUTA) and operation. Held locally, the kick is small and settles the
* same way in both modes.
XCIP  INP VSSA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCIN  INN VSSA sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* integration capacitors
* About 150 fF each. The octet and the trim pair draw 2.4 times the
* release before's tail current, and the larger capacitors give back the
* integration time, which keeps the latch's share of the offset and the
* noise where they were.
XC1   dp VSSA sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XC2   dn VSSA sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* output buffers
* Two inverters a side keep the outputs high during precharge.
XM13  lpb lp VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM14  lpb lp VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM15  OUTP_N lpb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM16  OUTP_N lpb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM17  lnb ln VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM18  lnb ln VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XM19  OUTN_N lnb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XM20  OUTN_N lnb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

.ends tk_comparator
