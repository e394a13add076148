* ------------------------------------------------------------------------
* tk_dac.spice  Six-bit resistor-string trim DAC
* ------------------------------------------------------------------------
.subckt tk_dac VDDA VSSA VB VC DP0 DP1 DP2 DP3 DP4 DP5 DN0 DN1 DN2 DN3 DN4 DN5
+ TRIMP TRIMN

* code polarity
* TRIMP takes tap code(DP) and TRIMN tap 63 - code(DN), and tap 63 is the
* highest, so a larger code acts as a positive offset on INP - INN. The
* two codes are equal except in the controller's centring step, where DP
* is one above DN and TRIMP - TRIMN lies half-way between its values at
* the two codes.

* bit drivers
* Each input sees one small gate. The TRIMP tree takes the inverted bit
* (dpNb) and the true bit (dpNt) from the DP drivers, and the TRIMN tree
* takes dnNb and dnNt from the DN drivers.
XPIN0 dp0b DP0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPIP0 dp0b DP0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPTN0 dp0t dp0b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPTP0 dp0t dp0b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPIN1 dp1b DP1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPIP1 dp1b DP1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPTN1 dp1t dp1b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPTP1 dp1t dp1b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPIN2 dp2b DP2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPIP2 dp2b DP2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPTN2 dp2t dp2b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPTP2 dp2t dp2b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPIN3 dp3b DP3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPIP3 dp3b DP3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPTN3 dp3t dp3b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPTP3 dp3t dp3b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPIN4 dp4b DP4 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPIP4 dp4b DP4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPTN4 dp4t dp4b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPTP4 dp4t dp4b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPIN5 dp5b DP5 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPIP5 dp5b DP5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XPTN5 dp5t dp5b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XPTP5 dp5t dp5b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNIN0 dn0b DN0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNIP0 dn0b DN0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNTN0 dn0t dn0b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNTP0 dn0t dn0b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNIN1 dn1b DN1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNIP1 dn1b DN1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNTN1 dn1t dn1b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNTP1 dn1t dn1b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNIN2 dn2b DN2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNIP2 dn2b DN2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNTN2 dn2t dn2b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNTP2 dn2t dn2b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNIN3 dn3b DN3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNIP3 dn3b DN3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNTN3 dn3t dn3b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNTP3 dn3t dn3b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNIN4 dn4b DN4 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNIP4 dn4b DN4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNTN4 dn4t dn4b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNTP4 dn4t dn4b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNIN5 dn5b DN5 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNIP5 dn5b DN5 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XNTN5 dn5t dn5b VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XNTP5 dn5t dn5b VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* common-mode replica
* 38 copies of the unit cell's pfet diode, each at the cell's current,
* put the top of the string at the array's common mode at every corner.
* The copies are one instance with m=38 and mult=38, as in the bias: the
* mismatch of their total area from one draw.
* The taps then sit within the window's drop below the input pair's
* common mode at every corner. The trim pair loses some overdrive at the
* low taps, most at ss_cold, where the gain falls by about a seventh.
XMR    ntop ntop VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=38 mult=38

* string
* 64 segments of about 1.9 kOhm (121 kOhm in all) between the replica
* and the sink, so the window reaches about 185 mV below the array
* common mode at tt. The step is the sink current times one segment and
* no longer scales with VDDA. The string only spans the window, so at
* 0.9 MOhm it would carry 200 nA and leave about 1 MOhm behind each hold
* capacitor.
XRS63  ntop n63  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS62  n63  n62  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS61  n62  n61  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS60  n61  n60  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS59  n60  n59  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS58  n59  n58  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS57  n58  n57  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS56  n57  n56  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS55  n56  n55  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS54  n55  n54  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS53  n54  n53  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS52  n53  n52  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS51  n52  n51  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS50  n51  n50  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS49  n50  n49  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS48  n49  n48  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS47  n48  n47  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS46  n47  n46  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS45  n46  n45  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS44  n45  n44  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS43  n44  n43  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS42  n43  n42  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS41  n42  n41  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS40  n41  n40  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS39  n40  n39  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS38  n39  n38  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS37  n38  n37  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS36  n37  n36  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS35  n36  n35  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS34  n35  n34  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS33  n34  n33  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS32  n33  n32  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS31  n32  n31  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS30  n31  n30  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS29  n30  n29  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS28  n29  n28  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS27  n28  n27  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS26  n27  n26  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS25  n26  n25  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS24  n25  n24  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS23  n24  n23  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS22  n23  n22  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS21  n22  n21  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS20  n21  n20  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS19  n20  n19  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS18  n19  n18  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS17  n18  n17  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS16  n17  n16  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS15  n16  n15  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS14  n15  n14  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS13  n14  n13  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS12  n13  n12  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS11  n12  n11  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS10  n11  n10  VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS9   n10  n9   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS8   n9   n8   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS7   n8   n7   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS6   n7   n6   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS5   n6   n5   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS4   n5   n4   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS3   n4   n3   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS2   n3   n2   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS1   n2   n1   VSSA sky130_fd_pr__res_high_po_1p41 l=7
XRS0   n1   n0   VSSA sky130_fd_pr__res_high_po_1p41 l=7

* current sink
* 38 copies of the unit cell's cascode and tail on VB and VC, about
* 1.5 uA, so every replica diode carries a cell's current and the trim
* spans about +-23 mV at the input at tt. One cascode and one tail
* instance with m=38 and mult=38, as in the replica. Tap 0 is about 0.72 V at
* ss_cold, above the 0.58 V at which the sink loses 1 % of its current.
XMC    n0   VC  sm    VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=38 mult=38
XMT    sm   VB  VSSA  VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=38 mult=38

* switch trees
* Low-threshold pfets 4/0.35, because the taps sit near 0.75 V at ss_cold
* where a standard 0.42/0.15 pfet passes with about 1 MOhm. With six in
* series the outputs settle through about 310 kOhm there.

* TRIMP tree
XP0_0  n0     dp0t p1_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_1  n1     dp0b p1_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_2  n2     dp0t p1_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_3  n3     dp0b p1_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_4  n4     dp0t p1_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_5  n5     dp0b p1_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_6  n6     dp0t p1_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_7  n7     dp0b p1_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_8  n8     dp0t p1_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_9  n9     dp0b p1_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_10 n10    dp0t p1_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_11 n11    dp0b p1_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_12 n12    dp0t p1_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_13 n13    dp0b p1_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_14 n14    dp0t p1_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_15 n15    dp0b p1_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_16 n16    dp0t p1_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_17 n17    dp0b p1_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_18 n18    dp0t p1_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_19 n19    dp0b p1_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_20 n20    dp0t p1_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_21 n21    dp0b p1_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_22 n22    dp0t p1_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_23 n23    dp0b p1_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_24 n24    dp0t p1_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_25 n25    dp0b p1_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_26 n26    dp0t p1_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_27 n27    dp0b p1_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_28 n28    dp0t p1_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_29 n29    dp0b p1_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_30 n30    dp0t p1_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_31 n31    dp0b p1_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_32 n32    dp0t p1_16  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_33 n33    dp0b p1_16  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_34 n34    dp0t p1_17  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_35 n35    dp0b p1_17  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_36 n36    dp0t p1_18  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_37 n37    dp0b p1_18  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_38 n38    dp0t p1_19  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_39 n39    dp0b p1_19  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_40 n40    dp0t p1_20  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_41 n41    dp0b p1_20  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_42 n42    dp0t p1_21  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_43 n43    dp0b p1_21  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_44 n44    dp0t p1_22  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_45 n45    dp0b p1_22  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_46 n46    dp0t p1_23  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_47 n47    dp0b p1_23  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_48 n48    dp0t p1_24  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_49 n49    dp0b p1_24  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_50 n50    dp0t p1_25  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_51 n51    dp0b p1_25  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_52 n52    dp0t p1_26  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_53 n53    dp0b p1_26  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_54 n54    dp0t p1_27  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_55 n55    dp0b p1_27  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_56 n56    dp0t p1_28  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_57 n57    dp0b p1_28  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_58 n58    dp0t p1_29  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_59 n59    dp0b p1_29  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_60 n60    dp0t p1_30  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_61 n61    dp0b p1_30  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_62 n62    dp0t p1_31  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP0_63 n63    dp0b p1_31  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_0  p1_0   dp1t p2_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_1  p1_1   dp1b p2_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_2  p1_2   dp1t p2_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_3  p1_3   dp1b p2_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_4  p1_4   dp1t p2_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_5  p1_5   dp1b p2_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_6  p1_6   dp1t p2_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_7  p1_7   dp1b p2_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_8  p1_8   dp1t p2_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_9  p1_9   dp1b p2_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_10 p1_10  dp1t p2_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_11 p1_11  dp1b p2_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_12 p1_12  dp1t p2_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_13 p1_13  dp1b p2_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_14 p1_14  dp1t p2_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_15 p1_15  dp1b p2_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_16 p1_16  dp1t p2_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_17 p1_17  dp1b p2_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_18 p1_18  dp1t p2_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_19 p1_19  dp1b p2_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_20 p1_20  dp1t p2_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_21 p1_21  dp1b p2_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_22 p1_22  dp1t p2_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_23 p1_23  dp1b p2_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_24 p1_24  dp1t p2_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_25 p1_25  dp1b p2_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_26 p1_26  dp1t p2_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_27 p1_27  dp1b p2_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_28 p1_28  dp1t p2_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_29 p1_29  dp1b p2_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_30 p1_30  dp1t p2_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP1_31 p1_31  dp1b p2_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_0  p2_0   dp2t p3_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_1  p2_1   dp2b p3_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_2  p2_2   dp2t p3_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_3  p2_3   dp2b p3_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_4  p2_4   dp2t p3_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_5  p2_5   dp2b p3_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_6  p2_6   dp2t p3_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_7  p2_7   dp2b p3_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_8  p2_8   dp2t p3_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_9  p2_9   dp2b p3_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_10 p2_10  dp2t p3_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_11 p2_11  dp2b p3_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_12 p2_12  dp2t p3_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_13 p2_13  dp2b p3_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_14 p2_14  dp2t p3_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP2_15 p2_15  dp2b p3_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_0  p3_0   dp3t p4_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_1  p3_1   dp3b p4_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_2  p3_2   dp3t p4_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_3  p3_3   dp3b p4_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_4  p3_4   dp3t p4_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_5  p3_5   dp3b p4_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_6  p3_6   dp3t p4_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP3_7  p3_7   dp3b p4_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP4_0  p4_0   dp4t p5_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP4_1  p4_1   dp4b p5_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP4_2  p4_2   dp4t p5_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP4_3  p4_3   dp4b p5_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP5_0  p5_0   dp5t TRIMP  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XP5_1  p5_1   dp5b TRIMP  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58

* TRIMN tree
XQ0_0  n63    dn0t q1_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_1  n62    dn0b q1_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_2  n61    dn0t q1_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_3  n60    dn0b q1_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_4  n59    dn0t q1_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_5  n58    dn0b q1_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_6  n57    dn0t q1_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_7  n56    dn0b q1_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_8  n55    dn0t q1_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_9  n54    dn0b q1_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_10 n53    dn0t q1_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_11 n52    dn0b q1_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_12 n51    dn0t q1_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_13 n50    dn0b q1_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_14 n49    dn0t q1_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_15 n48    dn0b q1_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_16 n47    dn0t q1_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_17 n46    dn0b q1_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_18 n45    dn0t q1_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_19 n44    dn0b q1_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_20 n43    dn0t q1_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_21 n42    dn0b q1_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_22 n41    dn0t q1_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_23 n40    dn0b q1_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_24 n39    dn0t q1_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_25 n38    dn0b q1_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_26 n37    dn0t q1_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_27 n36    dn0b q1_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_28 n35    dn0t q1_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_29 n34    dn0b q1_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_30 n33    dn0t q1_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_31 n32    dn0b q1_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_32 n31    dn0t q1_16  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_33 n30    dn0b q1_16  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_34 n29    dn0t q1_17  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_35 n28    dn0b q1_17  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_36 n27    dn0t q1_18  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_37 n26    dn0b q1_18  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_38 n25    dn0t q1_19  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_39 n24    dn0b q1_19  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_40 n23    dn0t q1_20  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_41 n22    dn0b q1_20  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_42 n21    dn0t q1_21  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_43 n20    dn0b q1_21  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_44 n19    dn0t q1_22  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_45 n18    dn0b q1_22  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_46 n17    dn0t q1_23  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_47 n16    dn0b q1_23  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_48 n15    dn0t q1_24  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_49 n14    dn0b q1_24  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_50 n13    dn0t q1_25  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_51 n12    dn0b q1_25  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_52 n11    dn0t q1_26  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_53 n10    dn0b q1_26  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_54 n9     dn0t q1_27  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_55 n8     dn0b q1_27  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_56 n7     dn0t q1_28  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_57 n6     dn0b q1_28  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_58 n5     dn0t q1_29  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_59 n4     dn0b q1_29  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_60 n3     dn0t q1_30  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_61 n2     dn0b q1_30  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_62 n1     dn0t q1_31  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ0_63 n0     dn0b q1_31  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_0  q1_0   dn1t q2_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_1  q1_1   dn1b q2_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_2  q1_2   dn1t q2_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_3  q1_3   dn1b q2_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_4  q1_4   dn1t q2_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_5  q1_5   dn1b q2_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_6  q1_6   dn1t q2_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_7  q1_7   dn1b q2_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_8  q1_8   dn1t q2_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_9  q1_9   dn1b q2_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_10 q1_10  dn1t q2_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_11 q1_11  dn1b q2_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_12 q1_12  dn1t q2_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_13 q1_13  dn1b q2_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_14 q1_14  dn1t q2_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_15 q1_15  dn1b q2_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_16 q1_16  dn1t q2_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_17 q1_17  dn1b q2_8   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_18 q1_18  dn1t q2_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_19 q1_19  dn1b q2_9   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_20 q1_20  dn1t q2_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_21 q1_21  dn1b q2_10  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_22 q1_22  dn1t q2_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_23 q1_23  dn1b q2_11  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_24 q1_24  dn1t q2_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_25 q1_25  dn1b q2_12  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_26 q1_26  dn1t q2_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_27 q1_27  dn1b q2_13  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_28 q1_28  dn1t q2_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_29 q1_29  dn1b q2_14  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_30 q1_30  dn1t q2_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ1_31 q1_31  dn1b q2_15  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_0  q2_0   dn2t q3_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_1  q2_1   dn2b q3_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_2  q2_2   dn2t q3_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_3  q2_3   dn2b q3_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_4  q2_4   dn2t q3_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_5  q2_5   dn2b q3_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_6  q2_6   dn2t q3_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_7  q2_7   dn2b q3_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_8  q2_8   dn2t q3_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_9  q2_9   dn2b q3_4   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_10 q2_10  dn2t q3_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_11 q2_11  dn2b q3_5   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_12 q2_12  dn2t q3_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_13 q2_13  dn2b q3_6   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_14 q2_14  dn2t q3_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ2_15 q2_15  dn2b q3_7   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_0  q3_0   dn3t q4_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_1  q3_1   dn3b q4_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_2  q3_2   dn3t q4_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_3  q3_3   dn3b q4_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_4  q3_4   dn3t q4_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_5  q3_5   dn3b q4_2   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_6  q3_6   dn3t q4_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ3_7  q3_7   dn3b q4_3   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ4_0  q4_0   dn4t q5_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ4_1  q4_1   dn4b q5_0   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ4_2  q4_2   dn4t q5_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ4_3  q4_3   dn4b q5_1   VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ5_0  q5_0   dn5t TRIMN  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58
XQ5_1  q5_1   dn5b TRIMN  VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1
+ AD=1.16 AS=1.16 PD=8.58 PS=8.58

* hold capacitors
* About 1 pF each, against the trim pair's kick at every fire. The
* largest search step settles to 0.1 mV at the outputs in 17 cycles at
* ss_cold, where the 0.13 mV left at the first counted fire is 0.02 mV
* at the comparator input.
XCP   TRIMP VSSA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCN   TRIMN VSSA sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* wire load estimates
Cw1   TRIMP VSSA 5f
Cw2   TRIMN VSSA 5f
Cw3   ntop  VSSA 10f
Cw4   n0    VSSA 10f
.ends tk_dac
