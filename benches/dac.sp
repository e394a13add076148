trait-key dac: trim DAC transfer, string current and settling
* ------------------------------------------------------------------------
* dac.sp  Trim DAC code sweep and search-step settling
* ------------------------------------------------------------------------
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 n0=0 n1=0 n2=0 n3=0 n4=0 n5=1 tstep=200n

* supplies
Vdda   vdda  0  {vdd}
Vddd   vddd  0  {vdd}

* bias for the replica's sink and the amplifier
Iref   vdda  iref  1u
Xbias  vdda 0 iref vb vc  tk_bias

* code drivers
* Bits bN set the code of DP and nN that of DN. Static levels in the
* sweep, where both codes are equal. For the settling run bit 5 falls
* and bit 4 rises on both sides at tstep, from code 32 to 16, the
* largest step of the search.
Vb0    c0  0  {vdd*b0}
Vb1    c1  0  {vdd*b1}
Vb2    c2  0  {vdd*b2}
Vb3    c3  0  {vdd*b3}
Vb4    c4  0  PWL(0 {vdd*b4} {tstep} {vdd*b4} {tstep+0.2n} {vdd*(1-b4)})
Vb5    c5  0  PWL(0 {vdd*b5} {tstep} {vdd*b5} {tstep+0.2n} {vdd*(1-b5)})
Vn0    e0  0  {vdd*n0}
Vn1    e1  0  {vdd*n1}
Vn2    e2  0  {vdd*n2}
Vn3    e3  0  {vdd*n3}
Vn4    e4  0  PWL(0 {vdd*n4} {tstep} {vdd*n4} {tstep+0.2n} {vdd*(1-n4)})
Vn5    e5  0  PWL(0 {vdd*n5} {tstep} {vdd*n5} {tstep+0.2n} {vdd*(1-n5)})
Xdp0   c0  0 0 vddd vddd dp0  sky130_fd_sc_hd__buf_1
Xdp1   c1  0 0 vddd vddd dp1  sky130_fd_sc_hd__buf_1
Xdp2   c2  0 0 vddd vddd dp2  sky130_fd_sc_hd__buf_1
Xdp3   c3  0 0 vddd vddd dp3  sky130_fd_sc_hd__buf_1
Xdp4   c4  0 0 vddd vddd dp4  sky130_fd_sc_hd__buf_1
Xdp5   c5  0 0 vddd vddd dp5  sky130_fd_sc_hd__buf_1
Xdn0   e0  0 0 vddd vddd dn0  sky130_fd_sc_hd__buf_1
Xdn1   e1  0 0 vddd vddd dn1  sky130_fd_sc_hd__buf_1
Xdn2   e2  0 0 vddd vddd dn2  sky130_fd_sc_hd__buf_1
Xdn3   e3  0 0 vddd vddd dn3  sky130_fd_sc_hd__buf_1
Xdn4   e4  0 0 vddd vddd dn4  sky130_fd_sc_hd__buf_1
Xdn5   e5  0 0 vddd vddd dn5  sky130_fd_sc_hd__buf_1

* DAC under test, with a probe current for the output resistance
Vstr   vdda  vdac  0
Xdac   vdac 0 vb vc dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 trimp trimn
+ tk_dac
Iprb   0  trimp  0

* comparator load, clocked as in operation
* Both inputs sit at the DAC's replica node, which is the array common
* mode, so the trim pair kicks the taps as it does in the core.
Vclk   clkin 0 PULSE(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)
Xclk   clkin 0 0 vddd vddd clk  sky130_fd_sc_hd__buf_1
Vcm    cm  0  1.2
Xcmp   vdda 0 clk cm cm trimp trimn outp_n outn_n  tk_comparator

.control

* working vectors, in the constant plot
let diff = vector(64)
let i_string_ua = 0
let i_dac_ua = 0
let vcm = 0
let v_replica_mv = 0
let v_tap0_mv = 0
let tap_ohms_k = 0
let vprobe = 0
let dac_step_min_mv = 0
let dac_step_max_mv = 0
let dac_span_mv = 0
let dac_step_mid_mv = 0
let window_mv = 0

* ========================================================================
* code sweep
* ========================================================================
let k = 0
while k < 64
  let bit = k
  let j = 0
  while j < 6
    let v = bit - 2*floor(bit/2)
    alterparam b{$&j} = $&v
    alterparam n{$&j} = $&v
    let bit = floor(bit/2)
    let j = j + 1
  end
  reset
  op
  let diff[k] = (v(trimp) - v(trimn))*1000
  if k = 0
    let vcm = v(xdac.n32)
    let v_replica_mv = v(xdac.n32)*1000
    let v_tap0_mv = v(trimp)*1000
    let i_string_ua = @m.xdac.xns.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
    let i_dac_ua = i(vstr)*1e6
    let vprobe = v(trimp)
  end
  let k = k + 1
end
let steps = diff[1,63] - diff[0,62]
let dac_step_min_mv = vecmin(steps)
let dac_step_max_mv = vecmax(steps)
let dac_span_mv = diff[63] - diff[0]
let dac_step_mid_mv = diff[32] - diff[31]
* The window runs from tap 0 to tap 63 about the replica.
let window_mv = 2*(v_replica_mv - v_tap0_mv)

* output resistance at tap 0, the farthest from the replica
let j = 0
while j < 6
  alterparam b{$&j} = 0
  alterparam n{$&j} = 0
  let j = j + 1
end
reset
alter iprb dc = 10n
op
let tap_ohms_k = (v(trimp) - vprobe)/10n/1000
alter iprb dc = 0
print dac_span_mv dac_step_min_mv dac_step_max_mv dac_step_mid_mv i_string_ua i_dac_ua v_replica_mv window_mv tap_ohms_k

* ========================================================================
* settling, code 32 to 16
* ========================================================================
alterparam b5 = 1
alterparam n5 = 1
reset
alter vcm dc = $&vcm
tran 1n 2u
* Sample the differential at every rising CLK edge, where the comparator
* decides, and find the first edge from which it stays within 0.1 mV.
let nedge = 24
let sampled = vector(nedge)
let n = 0
while n < nedge
  let tedge = 20.1n + 80n*(n+1)
  meas tran vs find v(trimp) at=$&tedge
  meas tran vsn find v(trimn) at=$&tedge
  let sampled[n] = (vs - vsn)*1000
  let n = n + 1
end
* The step lands between edges 1 and 2, so edge n is the (n-1)th
* decision after it. The controller's first fire after a step comes at
* its 17th edge.
let last = sampled[nedge-1]
let first = nedge - 1
let n = nedge - 1
while n >= 0
  if abs(sampled[n] - last) > 0.1
    break
  end
  let first = n
  let n = n - 1
end
let settle_cycles = first - 1
let error_at_wait_mv = abs(sampled[17] - last)
let vdiff = v(trimp) - v(trimn)
meas tran ripple pp vdiff from=1.84u to=2u
let ripple_mv = ripple*1000
print settle_cycles error_at_wait_mv ripple_mv
.endc
.end
