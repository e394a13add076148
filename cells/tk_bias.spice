* ------------------------------------------------------------------------
* tk_bias.spice  Cascoded array bias from the reference current
* ------------------------------------------------------------------------
.subckt tk_bias VDDA VSSA IREF VB VC

* reference input
* IREF reaches the VC diodes through a short poly resistor, which keeps the
* pin and the VC net apart and drops about 3 mV.
XR0   IREF  VC  VSSA  sky130_fd_pr__res_high_po_0p35  l=3.5

* cascode diodes
* Each unit copies one cell's cascode and tail, so 25 of them in parallel
* set 40 nA a cell and hold every tail drain at VB. The 25 units are one
* instance with m=25 (25 devices of the cell's size in parallel) and
* mult=25, which sets the kit's mismatch to that of the 25 units' total
* area: the same spread as the mean of 25 separate units, from one draw,
* at a sixth of the simulation's device evaluations.
XC    VC  VC  VB    VSSA  sky130_fd_pr__nfet_01v8  W=0.42 L=0.5 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=25 mult=25

* tail diodes
XT    VB  VB  VSSA  VSSA  sky130_fd_pr__nfet_01v8  W=0.42 L=0.5 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42 m=25 mult=25

* wire load
Ciref  IREF  VSSA  10f
.ends tk_bias
