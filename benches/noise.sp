trait-key noise: comparator input-referred noise at the array common mode
* ------------------------------------------------------------------------
* noise.sp  Comparator noise estimated from .noise
* ------------------------------------------------------------------------
* ngspice devices are silent in transient, so the noise is estimated from
* .noise. A second comparator (Xno) is held in its integration phase: CLK
* high, both inputs at the array common mode, the integrating nodes held
* at the level they pass half-way through integration and the latch nodes
* at VDDA, so the latch pair is off. The currents into the two hold
* sources are the integrated signal. Their difference, referred to INP,
* gives the input noise density S(f), and the rms noise is
*   vn^2 = integral of S(f) * sinc^2(pi f Tint) df
* which is S / (2 Tint) for white noise. Tint runs from the CLK edge until
* the latch pair turns on, taken from a transient of a second instance
* (Xtr) as the latch nodes' common mode falls 50 mV below VDDA. The reset
* noise sampled on the integrating nodes is left out.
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

* trim DAC at code 32
Vlo    lo  0  0
Vhi    hi  0  {vdd}
Xd0    lo 0 0 vddd vddd d0  sky130_fd_sc_hd__buf_1
Xd1    lo 0 0 vddd vddd d1  sky130_fd_sc_hd__buf_1
Xd2    lo 0 0 vddd vddd d2  sky130_fd_sc_hd__buf_1
Xd3    lo 0 0 vddd vddd d3  sky130_fd_sc_hd__buf_1
Xd4    lo 0 0 vddd vddd d4  sky130_fd_sc_hd__buf_1
Xd5    hi 0 0 vddd vddd d5  sky130_fd_sc_hd__buf_1
Xdac   vdda 0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac

* ========================================================================
* integration time
* ========================================================================
* Inputs through an array-like source, 1 mV apart, one rising CLK edge
Vclk   clkin  0  PULSE(0 {vdd} 5n 0.2n 0.2n 40n 80n)
Xdclk  clkin 0 0 vddd vddd clkt  sky130_fd_sc_hd__buf_1
Vtp    tp  0  1.2
Vtn    tn  0  1.2
Rtp    tp  inpt  30k
Rtn    tn  innt  30k
Ctp    inpt  0  200f
Ctn    innt  0  200f
Xtr    vdda 0 clkt inpt innt trimp trimn tpn tnn  tk_comparator
Xltr   vdda 0 tpn tnn tq tqn  tk_latch

* ========================================================================
* noise instance, held in integration
* ========================================================================
Xdhi   hi 0 0 vddd vddd clkh  sky130_fd_sc_hd__buf_1
Vnp    inpn  0  DC 1.2 AC 1
Vnn    innn  0  DC 1.2
Xno    vdda 0 clkh inpn innn trimp trimn npn nnn  tk_comparator
Xlno   vdda 0 npn nnn nq nqn  tk_latch

* hold sources and current sensing
* Ideal sources on inner nodes exist only to set this bias point. The
* current-controlled sources turn each hold current into a voltage,
* 1 V per A, so the output density is in A/rtHz.
Vhdp   xno.dp  0  1.5
Vhdn   xno.dn  0  1.5
Vhlp   xno.lp  0  {vdd}
Vhln   xno.ln  0  {vdd}
Hsp    sp  0  Vhdp  1
Hsn    sn  0  Vhdn  1

.control
set num_threads=1

* working vectors
* Made before the first analysis, so they live in the constant plot and
* stay visible from every later plot.
let vcm = 0
let vd = 0
let vcm_mv = 0
let vtp_dc = 0
let vtn_dc = 0
let half = 0
let lsettle = 0
let tint = 0
let tmid = 0
let tint_ns = 0
let vhold = 0
let vhold_mv = 0

* ========================================================================
* array common mode
* ========================================================================
op
let vcm = v(outa)
let vd = v(vdda)
let vcm_mv = vcm*1000
let vtp_dc = vcm + 0.5m
let vtn_dc = vcm - 0.5m
alter vtp dc = $&vtp_dc
alter vtn dc = $&vtn_dc
alter vnp dc = $&vcm
alter vnn dc = $&vcm

* ========================================================================
* integration time and hold level
* ========================================================================
* The step may grow to 20 ps, the cap that the whole-macro testbench holds
* over its decisions at tt and ff, against 5 ps at every point before: at
* ss_cold, 0 C and 1.8 V on one seed the integration time moved from
* 0.6488 ns to 0.6485 ns and the noise from 0.30419 mV to 0.30424 mV, at
* 0.40 of the CPU time.
tran 5p 15n 0 20p
let half = vd/2
let lsettle = vd - 0.05
let lcm = (v(xtr.lp) + v(xtr.ln))/2
let dcm = (v(xtr.dp) + v(xtr.dn))/2
meas tran tclk when v(clkt)=$&half rise=1
meas tran tlatch when lcm=$&lsettle fall=1
let tint = tlatch - tclk
let tmid = tclk + tint/2
meas tran vmid find dcm at=$&tmid
let vhold = vmid
let tint_ns = tint*1e9
let vhold_mv = vhold*1000
alter vhdp dc = $&vhold
alter vhdn dc = $&vhold

* ========================================================================
* input-referred density and its windowed integral
* ========================================================================
noise v(sp,sn) vnp dec 20 10k 10g
setplot noise1
let f = frequency
let x = pi*f*tint
let window = (sin(x)/x)^2
let s2 = inoise_spectrum^2 * window
let n = length(f)
let area = 0
let k = 1
while k < n
  let area = area + (s2[k] + s2[k-1])/2*(f[k] - f[k-1])
  let k = k + 1
end
let vn_rms_mv = sqrt(area)*1000
let gm_us = onoise_spectrum[n-1]/inoise_spectrum[n-1]*1e6
let white_nv = inoise_spectrum[n-1]*1e9
echo "vn_rms_mv is estimated from .noise: devices are silent in transient"
print vn_rms_mv tint_ns vhold_mv vcm_mv gm_us white_nv
.endc
.end
