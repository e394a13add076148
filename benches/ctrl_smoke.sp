trait-key ctrl_smoke: controller co-simulation, reset, calibration and one response
* ------------------------------------------------------------------------
* ctrl_smoke.sp  Controller alone in ngspice through d_cosim
* ------------------------------------------------------------------------
.include include/tk_ctrl_cosim.spice

* supply
Vddd   vddd   0  {vdd}
Vone   one    0  {vdd}

* clock and requests
* Falling edges sample at 40 ns + k * 80 ns. Reset is released at 100 ns, so
* the six count windows of the search and the centring step's window
* sample from 4120 ns + k * 1920 ns for 560 ns, and calibration ends at
* 16200 ns.
Vclk   clk_s    0  PULSE(0 {vdd} 0 0.2n 0.2n 39.8n 80n)
Vrst   rst_n_s  0  PWL(0 0 100n 0 100.2n {vdd})
Vstart start_s  0  PWL(0 0 17285n 0 17285.2n {vdd} 17365n {vdd} 17365.2n 0)

* comparator decision
* High through the windows of bits 5, 3 and 1 and low through the others,
* so the search ends at code 21. Low through the centring step, so the
* code rises to 22. High again through the response.
Vq     q_s      0  PWL(0 0 3800n 0 3800.2n {vdd} 5720n {vdd} 5720.2n 0
+ 7640n 0 7640.2n {vdd} 9560n {vdd} 9560.2n 0 11480n 0 11480.2n {vdd}
+ 13400n {vdd} 13400.2n 0 17000n 0 17000.2n {vdd})

* bench drivers
Xdclk   clk_s    0 0 vddd vddd clk    sky130_fd_sc_hd__buf_1
Xdrst   rst_n_s  0 0 vddd vddd rst_n  sky130_fd_sc_hd__buf_1
Xdrecal 0        0 0 vddd vddd recal  sky130_fd_sc_hd__buf_1
Xdstart start_s  0 0 vddd vddd start  sky130_fd_sc_hd__buf_1
Xdq     q_s      0 0 vddd vddd q      sky130_fd_sc_hd__buf_1

* challenge drivers
* The challenge is held, so one buffer drives the 30 set (even) bits and
* one the 30 clear bits. Sixty buffers would double the run time.
Xdset   one      0 0 vddd vddd chset  sky130_fd_sc_hd__buf_1
Xdclear 0        0 0 vddd vddd chclr  sky130_fd_sc_hd__buf_1

* controller
Xctrl vddd 0 clk rst_n recal start chset chclr chset chclr chset chclr chset
+ chclr chset chclr chset chclr chset chclr chset chclr chset chclr chset
+ chclr chset chclr chset chclr chset chclr chset chclr chset chclr chset
+ chclr chset chclr chset chclr chset chclr chset chclr chset chclr chset
+ chclr chset chclr chset chclr chset chclr chset chclr chset chclr chset
+ chclr chset chclr chset chclr q seln0 seln1 seln2 seln3 seln4 seln5 seln6
+ seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 seln16 seln17
+ seln18 seln19 seln20 seln21 seln22 seln23 seln24 seln25 seln26 seln27 seln28
+ seln29 seln30 seln31 seln32 seln33 seln34 seln35 seln36 seln37 seln38 seln39
+ seln40 seln41 seln42 seln43 seln44 seln45 seln46 seln47 seln48 seln49 seln50
+ seln51 seln52 seln53 seln54 seln55 seln56 seln57 seln58 seln59 cal caln dp0
+ dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 response valid busy cal_done
+ cal_rail err tk_ctrl_cosim supply={vdd}

* next-stage loads
* Each SELN line drives the switch gates of both arrays, CAL and CALN the
* multiplexer and the trim bits the DAC's bit drivers.
Cseln0   seln0   0  4f
Cseln1   seln1   0  4f
Cseln2   seln2   0  4f
Cseln3   seln3   0  4f
Cseln4   seln4   0  4f
Cseln5   seln5   0  4f
Cseln6   seln6   0  4f
Cseln7   seln7   0  4f
Cseln8   seln8   0  4f
Cseln9   seln9   0  4f
Cseln10  seln10  0  4f
Cseln11  seln11  0  4f
Cseln12  seln12  0  4f
Cseln13  seln13  0  4f
Cseln14  seln14  0  4f
Cseln15  seln15  0  4f
Cseln16  seln16  0  4f
Cseln17  seln17  0  4f
Cseln18  seln18  0  4f
Cseln19  seln19  0  4f
Cseln20  seln20  0  4f
Cseln21  seln21  0  4f
Cseln22  seln22  0  4f
Cseln23  seln23  0  4f
Cseln24  seln24  0  4f
Cseln25  seln25  0  4f
Cseln26  seln26  0  4f
Cseln27  seln27  0  4f
Cseln28  seln28  0  4f
Cseln29  seln29  0  4f
Cseln30  seln30  0  4f
Cseln31  seln31  0  4f
Cseln32  seln32  0  4f
Cseln33  seln33  0  4f
Cseln34  seln34  0  4f
Cseln35  seln35  0  4f
Cseln36  seln36  0  4f
Cseln37  seln37  0  4f
Cseln38  seln38  0  4f
Cseln39  seln39  0  4f
Cseln40  seln40  0  4f
Cseln41  seln41  0  4f
Cseln42  seln42  0  4f
Cseln43  seln43  0  4f
Cseln44  seln44  0  4f
Cseln45  seln45  0  4f
Cseln46  seln46  0  4f
Cseln47  seln47  0  4f
Cseln48  seln48  0  4f
Cseln49  seln49  0  4f
Cseln50  seln50  0  4f
Cseln51  seln51  0  4f
Cseln52  seln52  0  4f
Cseln53  seln53  0  4f
Cseln54  seln54  0  4f
Cseln55  seln55  0  4f
Cseln56  seln56  0  4f
Cseln57  seln57  0  4f
Cseln58  seln58  0  4f
Cseln59  seln59  0  4f
Ccal     cal      0  4f
Ccaln    caln     0  4f
Cdp0     dp0      0  20f
Cdp1     dp1      0  20f
Cdp2     dp2      0  20f
Cdp3     dp3      0  20f
Cdp4     dp4      0  20f
Cdp5     dp5      0  20f
Cdn0     dn0      0  20f
Cdn1     dn1      0  20f
Cdn2     dn2      0  20f
Cdn3     dn3      0  20f
Cdn4     dn4      0  20f
Cdn5     dn5      0  20f

.control
save clk cal caln busy cal_done cal_rail valid response err
+ dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5 seln0 seln1 seln58 seln59 vddd
esave none
tran 20n 19u

* levels
meas tran supply find v(vddd) at=1u
let half = supply / 2
meas tran cal_done_max max v(cal_done)
let cal_done_seen = cal_done_max gt half

* codes in the centring step and after calibration
let centre_p = 0
let centre_n = 0
let code = 0
let code_n = 0
let weight = 1
let j = 0
while j < 6
  meas tran level find v(dp{$&j}) at=15.0u
  let centre_p = centre_p + weight * (level gt half)
  meas tran level find v(dn{$&j}) at=15.0u
  let centre_n = centre_n + weight * (level gt half)
  meas tran level find v(dp{$&j}) at=16.52u
  let code = code + weight * (level gt half)
  meas tran level find v(dn{$&j}) at=16.52u
  let code_n = code_n + weight * (level gt half)
  let weight = 2 * weight
  let j = j + 1
end
meas tran centre_busy find v(busy) at=15.0u
meas tran cal_cal find v(cal) at=16.52u
meas tran cal_caln find v(caln) at=16.52u
meas tran cal_busy find v(busy) at=16.52u
meas tran cal_cal_rail find v(cal_rail) at=16.52u

* during and after the response
meas tran mid_seln0 find v(seln0) at=17.92u
meas tran mid_seln1 find v(seln1) at=17.92u
meas tran mid_seln58 find v(seln58) at=17.92u
meas tran mid_seln59 find v(seln59) at=17.92u
meas tran mid_busy find v(busy) at=17.92u
meas tran end_seln0 find v(seln0) at=18.82u
meas tran end_seln1 find v(seln1) at=18.82u
meas tran end_response find v(response) at=18.82u
meas tran end_valid find v(valid) at=18.82u
meas tran end_busy find v(busy) at=18.82u
meas tran end_err find v(err) at=18.82u

* multiplexer never shorted
let shorted = (v(cal) lt half) * (v(caln) lt half)
meas tran mux_shorted max shorted

* expected sequence
let smoke_errors = (centre_p ne 22) + (centre_n ne 21) + (centre_busy lt half)
+ + (code ne 22) + (code_n ne 22) + (cal_cal gt half) + (cal_caln lt half)
+ + (cal_busy gt half) + (cal_cal_rail gt half)
+ + (mid_seln0 gt half) + (mid_seln1 lt half) + (mid_seln58 gt half)
+ + (mid_seln59 lt half) + (mid_busy lt half)
+ + (end_seln0 gt half) + (end_seln1 gt half) + (end_response lt half)
+ + (end_valid lt half) + (end_busy gt half) + (end_err gt half)
+ + mux_shorted + (cal_done_seen eq 0)
let response = end_response gt half
print cal_done_seen centre_p centre_n code response mux_shorted smoke_errors
.endc
.end
