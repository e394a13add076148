trait-key comparator core: decisions of the drawn comparator alone
* ------------------------------------------------------------------------
* comparator_core.sp  Extracted comparator decisions at the array's mode
* ------------------------------------------------------------------------
* The common mode {vcm} is the array output that the macro's comparator
* bench reads at each corner. The trim inputs take {vtrim} and {rtrim},
* the DAC's level and output resistance at code 32 from
* scripts/comparator_levels.py. The configuration gives all three per corner.

* supplies
Vdda   vdda  0  {vdd}

* trim inputs, both at the DAC's level at code 32 behind its output resistance
Vtp    tp  0  {vtrim}
Vtn    tn  0  {vtrim}
Rtp    tp  trimp  {rtrim}
Rtn    tn  trimn  {rtrim}
XCtp   trimp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCtn   trimn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* inputs, +-1 mV a side about the common mode
* The sign flips every 2 cycles, at a falling CLK edge, so each input
* settles through its array-like source (30 kOhm, 200 fF) for 40 ns.
Vcm    cm    0    {vcm}
Vhp    srcp  cm   PWL(0 1m 140n 1m 141n -1m 300n -1m 301n 1m 460n 1m 461n -1m)
Vhn    cm    srcn PWL(0 1m 140n 1m 141n -1m 300n -1m 301n 1m 460n 1m 461n -1m)
Rsp    srcp  inp  30k
Rsn    srcn  inn  30k
Csp    inp   0    200f
Csn    inn   0    200f

* clock, 12.5 MHz, rising edges at 20 ns + k * 80 ns
Vclk   clkin  0  PULSE(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)
Xdclk  clkin 0 0 vdda vdda clk  sky130_fd_sc_hd__buf_1

* comparator and a NAND set-reset latch as its load
Xcmp   vdda 0 clk inp inn trimp trimn outp_n outn_n  tk_comparator
Xset   outp_n qn 0 0 vdda vdda q   sky130_fd_sc_hd__nand2_1
Xrst   outn_n q  0 0 vdda vdda qn  sky130_fd_sc_hd__nand2_1

.control
set num_threads=1

* working vectors
let cycles = 8
let errors = 0
let errors_fine = 0
let half = 0
let expect = 0
let run = 0
let k = 0

* ========================================================================
* clocked runs: as written, then with the step held under 10 ps
* ========================================================================
* The second run shows that the decisions do not hang on the time step.
save v(q) v(vdda) v(cm)
while run < 2
  if run = 0
    tran 0.1n 660n
  else
    tran 0.1n 660n 0 10p
  end
  let half = v(vdda)[0]/2
  let k = 0
  while k < cycles
    let expect = 1
    if floor(k/2) - 2*floor(k/4) = 1
      let expect = 0
    end

    * Q in the middle and at the end of the low phase
    let tmid = 80n + 80n*k
    let tend = 99.8n + 80n*k
    meas tran qmid find v(q) at=$&tmid
    meas tran qend find v(q) at=$&tend
    if ((qmid > half) ne expect) | ((qend > half) ne expect)
      if run = 0
        let errors = errors + 1
      else
        let errors_fine = errors_fine + 1
      end
    end
    let k = k + 1
  end
  let run = run + 1
end

let q_errors = errors + errors_fine
let q_errors_fine = errors_fine
let vcm_mv = v(cm)[0]*1000
print q_errors q_errors_fine vcm_mv
.endc
.end
