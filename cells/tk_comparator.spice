* ------------------------------------------------------------------------
* tk_comparator.spice  Trimmed StrongARM latch comparator
* ------------------------------------------------------------------------
.subckt tk_comparator VDDA VSSA CLK INP INN TRIMP TRIMN OUTP_N OUTN_N

* tail switches
* The trim pair has its own tail, so its current follows the DAC's common
* mode rather than the input common mode.
XMT   tail  CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
+ AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMTA  taila CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ AD=0.145 AS=0.145 PD=1.58 PS=1.58

* input pair, two fingers a side for a common-centroid quad
XM1A  dp INP tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM1B  dp INP tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2A  dn INN tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58
XM2B  dn INN tail VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1
+ AD=0.87 AS=0.87 PD=6.58 PS=6.58

* trim pair
* Long devices keep the pair linear over the DAC span and its mismatch,
* scaled by the trim gain, under 1 mV.
XM3A  dp TRIMP taila VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM3B  dp TRIMP taila VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4A  dn TRIMN taila VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58
XM4B  dn TRIMN taila VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ AD=0.29 AS=0.29 PD=2.58 PS=2.58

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
* About 53 fF each, so the integration time keeps the noise within limits.
XC1   dp VSSA sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2   dn VSSA sky130_fd_pr__cap_mim_m3_1 W=5 L=5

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
