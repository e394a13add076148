* ------------------------------------------------------------------------
* tk_core.spice  Analog core of trait-key
* ------------------------------------------------------------------------
.subckt tk_core VDDA VSSA IREF CLK CLK_EN CAL CALN DP0 DP1 DP2 DP3 DP4 DP5 DN0 DN1
+ DN2 DN3 DN4 DN5 SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8
+ SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16 SELN17 SELN18
+ SELN19 SELN20 SELN21 SELN22 SELN23 SELN24 SELN25 SELN26 SELN27 SELN28
+ SELN29 SELN30 SELN31 SELN32 SELN33 SELN34 SELN35 SELN36 SELN37 SELN38
+ SELN39 SELN40 SELN41 SELN42 SELN43 SELN44 SELN45 SELN46 SELN47 SELN48
+ SELN49 SELN50 SELN51 SELN52 SELN53 SELN54 SELN55 SELN56 SELN57 SELN58
+ SELN59 Q QN

* arrays
* Placed first, so a netlist that keeps this order draws the same
* mismatch for the arrays whatever follows the core.
Xarra VDDA VSSA vb vc SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8
+ SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16 SELN17 SELN18
+ SELN19 SELN20 SELN21 SELN22 SELN23 SELN24 SELN25 SELN26 SELN27 SELN28
+ SELN29 SELN30 SELN31 SELN32 SELN33 SELN34 SELN35 SELN36 SELN37 SELN38
+ SELN39 SELN40 SELN41 SELN42 SELN43 SELN44 SELN45 SELN46 SELN47 SELN48
+ SELN49 SELN50 SELN51 SELN52 SELN53 SELN54 SELN55 SELN56 SELN57 SELN58
+ SELN59 outa tk_array
Xarrb VDDA VSSA vb vc SELN0 SELN1 SELN2 SELN3 SELN4 SELN5 SELN6 SELN7 SELN8
+ SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15 SELN16 SELN17 SELN18
+ SELN19 SELN20 SELN21 SELN22 SELN23 SELN24 SELN25 SELN26 SELN27 SELN28
+ SELN29 SELN30 SELN31 SELN32 SELN33 SELN34 SELN35 SELN36 SELN37 SELN38
+ SELN39 SELN40 SELN41 SELN42 SELN43 SELN44 SELN45 SELN46 SELN47 SELN48
+ SELN49 SELN50 SELN51 SELN52 SELN53 SELN54 SELN55 SELN56 SELN57 SELN58
+ SELN59 outb tk_array

* bias
Xbias  VDDA VSSA IREF vb vc  tk_bias

* input multiplexer
Xmux   VDDA VSSA outa outb CAL CALN clkc inp inn  tk_inmux

* trim DAC and comparator
* The DAC's sink copies the cells' cascode and tail, so it takes the
* arrays' VB and VC.
Xdac   VDDA VSSA vb vc DP0 DP1 DP2 DP3 DP4 DP5 DN0 DN1 DN2 DN3 DN4 DN5
+ trimp trimn  tk_dac
Xcmp   VDDA VSSA clkc inp inn trimp trimn outp_n outn_n  tk_comparator

* comparator clock gate
* The kit's latch-based gate, so an enable launched on the falling edge
* can neither cut nor add a pulse. It runs from VDDA beside the
* comparator that it drives.
Xgate  CLK CLK_EN VSSA VSSA VDDA VDDA clkc  sky130_fd_sc_hd__dlclkp_1

* response latch
Xlat   VDDA VSSA outp_n outn_n Q QN  tk_latch

* wire load estimates
* CLKC runs from the gate to the comparator's clock and on to the two
* input switches, 2 fF a leg, as tk_inmux carries for each comparator
* input. The comparator's outputs run 2 fF each to the latch beside it.
* All three nets swing from VDDA every cycle, and the power bench reads
* these values from here.
Cw1   clkc    VSSA  4f
Cw2   outp_n  VSSA  2f
Cw3   outn_n  VSSA  2f
.ends tk_core
