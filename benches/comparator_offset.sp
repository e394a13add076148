trait-key comparator core: systematic offset of the drawn comparator
* ------------------------------------------------------------------------
* comparator_offset.sp  Trip point of the comparator alone, no mismatch
* ------------------------------------------------------------------------
* Without mismatch the trip point is the offset that the layout's
* unequal wiring adds. The input is bisected over 11 trials of two fires,
* each with the step held under 10 ps, and the second fire decides.

* supplies
Vdda   vdda  0  {vdd}

* trim inputs, both at the DAC's level at code 32 behind its output resistance
Vtp    tp  0  {vtrim}
Vtn    tn  0  {vtrim}
Rtp    tp  trimp  {rtrim}
Rtn    tn  trimn  {rtrim}
XCtp   trimp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCtn   trimn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* inputs, half of the difference a side, through array-like sources
Vcm    cm    0    {vcm}
Vhp    srcp  cm   0
Vhn    cm    srcn 0
Rsp    srcp  inp  30k
Rsn    srcn  inn  30k
Csp    inp   0    200f
Csn    inn   0    200f

* clock, 12.5 MHz, rising edges at 20 ns and 100 ns
Vclk   clkin  0  PULSE(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)
Xdclk  clkin 0 0 vdda vdda clk  sky130_fd_sc_hd__buf_1

* comparator and a NAND set-reset latch as its load
Xcmp   vdda 0 clk inp inn trimp trimn outp_n outn_n  tk_comparator
Xset   outp_n qn 0 0 vdda vdda q   sky130_fd_sc_hd__nand2_1
Xrst   outn_n q  0 0 vdda vdda qn  sky130_fd_sc_hd__nand2_1

.control
set num_threads=1

* working vectors
let low = -6m
let high = 6m
let middle = 0
let half = 0
let trial = 0

* ========================================================================
* bisection
* ========================================================================
* OUTP_N falls when INP wins, which sets Q.
save v(q) v(vdda)
while trial < 11
  let middle = (low + high)/2
  let side = middle/2
  alter vhp dc = $&side
  alter vhn dc = $&side
  tran 0.1n 140n 0 10p
  let half = v(vdda)[0]/2
  meas tran qend find v(q) at=139.8n
  if qend > half
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end

let vos_mv = 1000*(low + high)/2
let step_mv = 1000*(high - low)
print vos_mv step_mv
.endc
.end
