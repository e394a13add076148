trait-key comparator: decisions held by the latch at 12.5 MHz
* ------------------------------------------------------------------------
* comparator.sp  Comparator and latch decisions and delay
* ------------------------------------------------------------------------
.include ../cells/tk_array.spice

* supplies
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vdd}

* array common mode from the bias and one array, every bit set
Iref   vdda  iref  1u
Xbias  vdda 0 iref vb vc  tk_bias
Vsel   selin  0  0
Xdsel  selin 0 0 vddd vddd seln  sky130_fd_sc_hd__buf_1
Xarr   vdda 0 vb vc
+ seln seln seln seln seln seln seln seln seln seln seln seln seln seln seln
+ seln seln seln seln seln seln seln seln seln seln seln seln seln seln seln
+ seln seln seln seln seln seln seln seln seln seln seln seln seln seln seln
+ seln seln seln seln seln seln seln seln seln seln seln seln seln seln seln
+ outa tk_array

* trim DAC at code 32, for the middle of its window
Vlo    lo  0  0
Vhi    hi  0  {vdd}
Xd0    lo 0 0 vddd vddd d0  sky130_fd_sc_hd__buf_1
Xd1    lo 0 0 vddd vddd d1  sky130_fd_sc_hd__buf_1
Xd2    lo 0 0 vddd vddd d2  sky130_fd_sc_hd__buf_1
Xd3    lo 0 0 vddd vddd d3  sky130_fd_sc_hd__buf_1
Xd4    lo 0 0 vddd vddd d4  sky130_fd_sc_hd__buf_1
Xd5    hi 0 0 vddd vddd d5  sky130_fd_sc_hd__buf_1
Xdac   vdda 0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 dacp dacn  tk_dac

* trim inputs
* Both at the mean of taps 31 and 32, behind the DAC's output resistance
* and hold capacitors, so the trim pair sits where it does in the core
* and adds no offset.
Vtp    tp  0  1.2
Vtn    tn  0  1.2
Rtp    tp  trimp  170k
Rtn    tn  trimn  170k
XCtp   trimp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCtn   trimn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* inputs, +-2 mV about the common mode
* The sign flips every 4 cycles, at a falling CLK edge, so each input
* settles through its array-like source (30 kOhm, 200 fF) for 40 ns
* before the next decision. Half of the input is on each side.
Vcm    cm    0    1.2
Vhp    srcp  cm   PWL(0 1m 300n 1m 301n -1m 620n -1m 621n 1m 940n 1m 941n -1m)
Vhn    cm    srcn PWL(0 1m 300n 1m 301n -1m 620n -1m 621n 1m 940n 1m 941n -1m)
Rsp    srcp  inp  30k
Rsn    srcn  inn  30k
Csp    inp   0    200f
Csn    inn   0    200f

* clock, 12.5 MHz
* Rising edges at 20 ns + k * 80 ns, falling edges 40 ns later.
Vclk   clkin  0  PULSE(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)
Xdclk  clkin 0 0 vddd vddd clk  sky130_fd_sc_hd__buf_1

* step cap over the decision windows
* ngspice stops at every corner of a PWL source, so corners every 20 ps
* from just before each rising CLK edge until the latch has resolved (4.6 ns,
* which covers the drawn comparator's slowest decision at ss_cold)
* bound the step there. The waveform repeats every cycle.
Vstep tick 0 PWL( 0 0 19.90n 0 19.92n 0.1 19.94n 0 19.96n 0.1 19.98n 0
+ 20.00n 0.1 20.02n 0 20.04n 0.1 20.06n 0 20.08n 0.1 20.10n 0 20.12n 0.1
+ 20.14n 0 20.16n 0.1 20.18n 0 20.20n 0.1 20.22n 0 20.24n 0.1 20.26n 0
+ 20.28n 0.1 20.30n 0 20.32n 0.1 20.34n 0 20.36n 0.1 20.38n 0 20.40n 0.1
+ 20.42n 0 20.44n 0.1 20.46n 0 20.48n 0.1 20.50n 0 20.52n 0.1 20.54n 0
+ 20.56n 0.1 20.58n 0 20.60n 0.1 20.62n 0 20.64n 0.1 20.66n 0 20.68n 0.1
+ 20.70n 0 20.72n 0.1 20.74n 0 20.76n 0.1 20.78n 0 20.80n 0.1 20.82n 0
+ 20.84n 0.1 20.86n 0 20.88n 0.1 20.90n 0 20.92n 0.1 20.94n 0 20.96n 0.1
+ 20.98n 0 21.00n 0.1 21.02n 0 21.04n 0.1 21.06n 0 21.08n 0.1 21.10n 0
+ 21.12n 0.1 21.14n 0 21.16n 0.1 21.18n 0 21.20n 0.1 21.22n 0 21.24n 0.1
+ 21.26n 0 21.28n 0.1 21.30n 0 21.32n 0.1 21.34n 0 21.36n 0.1 21.38n 0
+ 21.40n 0.1 21.42n 0 21.44n 0.1 21.46n 0 21.48n 0.1 21.50n 0 21.52n 0.1
+ 21.54n 0 21.56n 0.1 21.58n 0 21.60n 0.1 21.62n 0 21.64n 0.1 21.66n 0
+ 21.68n 0.1 21.70n 0 21.72n 0.1 21.74n 0 21.76n 0.1 21.78n 0 21.80n 0.1
+ 21.82n 0 21.84n 0.1 21.86n 0 21.88n 0.1 21.90n 0 21.92n 0.1 21.94n 0
+ 21.96n 0.1 21.98n 0 22.00n 0.1 22.02n 0 22.04n 0.1 22.06n 0 22.08n 0.1
+ 22.10n 0 22.12n 0.1 22.14n 0 22.16n 0.1 22.18n 0 22.20n 0.1 22.22n 0
+ 22.24n 0.1 22.26n 0 22.28n 0.1 22.30n 0 22.32n 0.1 22.34n 0 22.36n 0.1
+ 22.38n 0 22.40n 0.1 22.42n 0 22.44n 0.1 22.46n 0 22.48n 0.1 22.50n 0
+ 22.52n 0.1 22.54n 0 22.56n 0.1 22.58n 0 22.60n 0.1 22.62n 0 22.64n 0.1
+ 22.66n 0 22.68n 0.1 22.70n 0 22.72n 0.1 22.74n 0 22.76n 0.1 22.78n 0
+ 22.80n 0.1 22.82n 0 22.84n 0.1 22.86n 0 22.88n 0.1 22.90n 0 22.92n 0.1
+ 22.94n 0 22.96n 0.1 22.98n 0 23.00n 0.1 23.02n 0 23.04n 0.1 23.06n 0
+ 23.08n 0.1 23.10n 0 23.12n 0.1 23.14n 0 23.16n 0.1 23.18n 0 23.20n 0.1
+ 23.22n 0 23.24n 0.1 23.26n 0 23.28n 0.1 23.30n 0 23.32n 0.1 23.34n 0
+ 23.36n 0.1 23.38n 0 23.40n 0.1 23.42n 0 23.44n 0.1 23.46n 0 23.48n 0.1
+ 23.50n 0 23.52n 0.1 23.54n 0 23.56n 0.1 23.58n 0 23.60n 0.1 23.62n 0
+ 23.64n 0.1 23.66n 0 23.68n 0.1 23.70n 0 23.72n 0.1 23.74n 0 23.76n 0.1
+ 23.78n 0 23.80n 0.1 23.82n 0 23.84n 0.1 23.86n 0 23.88n 0.1 23.90n 0
+ 23.92n 0.1 23.94n 0 23.96n 0.1 23.98n 0 24.00n 0.1 24.02n 0 24.04n 0.1
+ 24.06n 0 24.08n 0.1 24.10n 0 24.12n 0.1 24.14n 0 24.16n 0.1 24.18n 0
+ 24.20n 0.1 24.22n 0 24.24n 0.1 24.26n 0 24.28n 0.1 24.30n 0 24.32n 0.1
+ 24.34n 0 24.36n 0.1 24.38n 0 24.40n 0.1 24.42n 0 24.44n 0.1 24.46n 0
+ 24.48n 0.1 24.50n 0 80n 0) r=0
Rstep  tick  0  1k

* comparator, latch and the controller input
Xcmp   vdda 0 clk inp inn trimp trimn outp_n outn_n  tk_comparator
Xlat   vdda 0 outp_n outn_n q qn  tk_latch
Xdq    q  0 0 vddd vddd qin  sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* working vectors
* Made before the first analysis, so they live in the constant plot.
let vcm = 0
let vd = 0
let cycles = 16
let q_errors = 0
let decision_ns = 0
let expect = 0
let k = 0
let vmid = 0
let vmid_mv = 0
let inp_mv = 0
let trimp_mv = 0
let q_word = 0
let decided = 0

* ========================================================================
* array common mode
* ========================================================================
op
let vcm = v(outa)
let vd = v(vdda)
let vmid = (v(dacp) + v(dacn))/2
let vmid_mv = vmid*1000
alter vcm dc = $&vcm
alter vtp dc = $&vmid
alter vtn dc = $&vmid

* ========================================================================
* clocked run
* ========================================================================
save v(clk) v(q) v(qin) v(inp) v(trimp)
tran 0.5n 1305n 0 1n
let half = vd/2
* input and trim levels as the transient sees them, before the first fire
meas tran vinp find v(inp) at=19n
meas tran vtrim find v(trimp) at=19n
let k = 0
while k < cycles
  let expect = 1
  if floor(k/4) - 2*floor(k/8) = 1
    let expect = 0
  end

  * Q where the controller samples it, and again at the end of the low
  * phase, just before the next decision
  let tfall = 60n + 80n*k
  let tlow = 99.8n + 80n*k
  meas tran qfall find v(qin) at=$&tfall
  meas tran qlow find v(qin) at=$&tlow
  let decided = 0
  if qfall > half
    let decided = 1
  end
  let q_word = 2*q_word + decided
  if (qfall > half) ne expect
    let q_errors = q_errors + 1
  else
    if (qlow > half) ne expect
      let q_errors = q_errors + 1
    end
  end

  * decision delay where Q changes, to 10% or 90% of the supply
  if k > 0
    if k - 4*floor(k/4) = 0
      let trise = 19n + 80n*k
      let qlevel = vd*(0.1 + 0.8*expect)
      meas tran tclk when v(clk)=$&half td=$&trise rise=1
      meas tran tq when v(q)=$&qlevel td=$&trise cross=1
      let delay = (tq - tclk)*1e9
      if delay > decision_ns
        let decision_ns = delay
      end
    end
  end
  let k = k + 1
end
let vcm_mv = vcm*1000
let inp_mv = vinp*1000
let trimp_mv = vtrim*1000
print q_errors decision_ns vcm_mv inp_mv vmid_mv trimp_mv q_word
.endc
.end
