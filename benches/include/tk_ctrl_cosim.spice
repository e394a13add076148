* ------------------------------------------------------------------------
* tk_ctrl_cosim.spice  Controller RTL in Icarus through d_cosim
* ------------------------------------------------------------------------
.subckt tk_ctrl_cosim VDDD VSSD CLK RST_N RECAL START CH0 CH1 CH2 CH3 CH4 CH5
+ CH6 CH7 CH8 CH9 CH10 CH11 CH12 CH13 CH14 CH15 CH16 CH17 CH18 CH19 CH20 CH21
+ CH22 CH23 CH24 CH25 CH26 CH27 CH28 CH29 CH30 CH31 CH32 CH33 CH34 CH35 CH36
+ CH37 CH38 CH39 CH40 CH41 CH42 CH43 CH44 CH45 CH46 CH47 CH48 CH49 CH50 CH51
+ CH52 CH53 CH54 CH55 CH56 CH57 CH58 CH59 Q SELN0 SELN1 SELN2 SELN3 SELN4
+ SELN5 SELN6 SELN7 SELN8 SELN9 SELN10 SELN11 SELN12 SELN13 SELN14 SELN15
+ SELN16 SELN17 SELN18 SELN19 SELN20 SELN21 SELN22 SELN23 SELN24 SELN25 SELN26
+ SELN27 SELN28 SELN29 SELN30 SELN31 SELN32 SELN33 SELN34 SELN35 SELN36 SELN37
+ SELN38 SELN39 SELN40 SELN41 SELN42 SELN43 SELN44 SELN45 SELN46 SELN47 SELN48
+ SELN49 SELN50 SELN51 SELN52 SELN53 SELN54 SELN55 SELN56 SELN57 SELN58 SELN59
+ CAL CALN DP0 DP1 DP2 DP3 DP4 DP5 DN0 DN1 DN2 DN3 DN4 DN5 RESPONSE VALID BUSY
+ CAL_DONE CAL_RAIL ERR CLK_EN supply=1.8

* compiled controller
* ngspice lowercases this line, sim_args included, so an absolute path
* breaks under any folder with a capital letter. The controller is named
* relative to ngspice's working folder, and every bench compiles it into
* its own run folder and runs ngspice there.
.model tk_ctrl_rtl d_cosim simulation="ivlng"
+ sim_args=["tk_ctrl.vvp"]
+ delay=300p queue_size=512

* input threshold
.model tk_ctrl_in adc_bridge in_low={supply/2} in_high={supply/2}
+ rise_delay=10p fall_delay=10p

* output bridges
* A bridge drives a kit buffer where the pin has a real load or a timing
* edge (the tie and the clock gate), and the pin itself through a buffer's
* output resistance elsewhere.
.model tk_ctrl_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2}
+ input_load=1f t_rise=200p t_fall=200p

* input pin loads
Cin_clk    CLK    VSSD  5f
Cin_rst_n  RST_N  VSSD  5f
Cin_recal  RECAL  VSSD  5f
Cin_start  START  VSSD  5f
Cin_ch59   CH59   VSSD  5f
Cin_ch58   CH58   VSSD  5f
Cin_ch57   CH57   VSSD  5f
Cin_ch56   CH56   VSSD  5f
Cin_ch55   CH55   VSSD  5f
Cin_ch54   CH54   VSSD  5f
Cin_ch53   CH53   VSSD  5f
Cin_ch52   CH52   VSSD  5f
Cin_ch51   CH51   VSSD  5f
Cin_ch50   CH50   VSSD  5f
Cin_ch49   CH49   VSSD  5f
Cin_ch48   CH48   VSSD  5f
Cin_ch47   CH47   VSSD  5f
Cin_ch46   CH46   VSSD  5f
Cin_ch45   CH45   VSSD  5f
Cin_ch44   CH44   VSSD  5f
Cin_ch43   CH43   VSSD  5f
Cin_ch42   CH42   VSSD  5f
Cin_ch41   CH41   VSSD  5f
Cin_ch40   CH40   VSSD  5f
Cin_ch39   CH39   VSSD  5f
Cin_ch38   CH38   VSSD  5f
Cin_ch37   CH37   VSSD  5f
Cin_ch36   CH36   VSSD  5f
Cin_ch35   CH35   VSSD  5f
Cin_ch34   CH34   VSSD  5f
Cin_ch33   CH33   VSSD  5f
Cin_ch32   CH32   VSSD  5f
Cin_ch31   CH31   VSSD  5f
Cin_ch30   CH30   VSSD  5f
Cin_ch29   CH29   VSSD  5f
Cin_ch28   CH28   VSSD  5f
Cin_ch27   CH27   VSSD  5f
Cin_ch26   CH26   VSSD  5f
Cin_ch25   CH25   VSSD  5f
Cin_ch24   CH24   VSSD  5f
Cin_ch23   CH23   VSSD  5f
Cin_ch22   CH22   VSSD  5f
Cin_ch21   CH21   VSSD  5f
Cin_ch20   CH20   VSSD  5f
Cin_ch19   CH19   VSSD  5f
Cin_ch18   CH18   VSSD  5f
Cin_ch17   CH17   VSSD  5f
Cin_ch16   CH16   VSSD  5f
Cin_ch15   CH15   VSSD  5f
Cin_ch14   CH14   VSSD  5f
Cin_ch13   CH13   VSSD  5f
Cin_ch12   CH12   VSSD  5f
Cin_ch11   CH11   VSSD  5f
Cin_ch10   CH10   VSSD  5f
Cin_ch9    CH9    VSSD  5f
Cin_ch8    CH8    VSSD  5f
Cin_ch7    CH7    VSSD  5f
Cin_ch6    CH6    VSSD  5f
Cin_ch5    CH5    VSSD  5f
Cin_ch4    CH4    VSSD  5f
Cin_ch3    CH3    VSSD  5f
Cin_ch2    CH2    VSSD  5f
Cin_ch1    CH1    VSSD  5f
Cin_ch0    CH0    VSSD  5f
Cin_q      Q      VSSD  5f

* input bridges
* Bits enter in the order of the wrapper's ports, each half MSB first.
Ain [ CLK RST_N RECAL START CH59 CH58 CH57 CH56 CH55 CH54 CH53 CH52 CH51 CH50
+ CH49 CH48 CH47 CH46 CH45 CH44 CH43 CH42 CH41 CH40 CH39 CH38 CH37 CH36 CH35
+ CH34 CH33 CH32 CH31 CH30 CH29 CH28 CH27 CH26 CH25 CH24 CH23 CH22 CH21 CH20
+ CH19 CH18 CH17 CH16 CH15 CH14 CH13 CH12 CH11 CH10 CH9 CH8 CH7 CH6 CH5 CH4
+ CH3 CH2 CH1 CH0 Q ]
+ [ clk_d rst_n_d recal_d start_d ch59_d ch58_d ch57_d ch56_d ch55_d ch54_d
+ ch53_d ch52_d ch51_d ch50_d ch49_d ch48_d ch47_d ch46_d ch45_d ch44_d ch43_d
+ ch42_d ch41_d ch40_d ch39_d ch38_d ch37_d ch36_d ch35_d ch34_d ch33_d ch32_d
+ ch31_d ch30_d ch29_d ch28_d ch27_d ch26_d ch25_d ch24_d ch23_d ch22_d ch21_d
+ ch20_d ch19_d ch18_d ch17_d ch16_d ch15_d ch14_d ch13_d ch12_d ch11_d ch10_d
+ ch9_d ch8_d ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d q_d ]
+ tk_ctrl_in

* controller
Actrl [ clk_d rst_n_d recal_d start_d ch59_d ch58_d ch57_d ch56_d ch55_d
+ ch54_d ch53_d ch52_d ch51_d ch50_d ch49_d ch48_d ch47_d ch46_d ch45_d ch44_d
+ ch43_d ch42_d ch41_d ch40_d ch39_d ch38_d ch37_d ch36_d ch35_d ch34_d ch33_d
+ ch32_d ch31_d ch30_d ch29_d ch28_d ch27_d ch26_d ch25_d ch24_d ch23_d ch22_d
+ ch21_d ch20_d ch19_d ch18_d ch17_d ch16_d ch15_d ch14_d ch13_d ch12_d ch11_d
+ ch10_d ch9_d ch8_d ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d q_d ]
+ [ seln59_d seln58_d seln57_d seln56_d seln55_d seln54_d seln53_d seln52_d
+ seln51_d seln50_d seln49_d seln48_d seln47_d seln46_d seln45_d seln44_d
+ seln43_d seln42_d seln41_d seln40_d seln39_d seln38_d seln37_d seln36_d
+ seln35_d seln34_d seln33_d seln32_d seln31_d seln30_d seln29_d seln28_d
+ seln27_d seln26_d seln25_d seln24_d seln23_d seln22_d seln21_d seln20_d
+ seln19_d seln18_d seln17_d seln16_d seln15_d seln14_d seln13_d seln12_d
+ seln11_d seln10_d seln9_d seln8_d seln7_d seln6_d seln5_d seln4_d seln3_d
+ seln2_d seln1_d seln0_d cal_d caln_inverse_d dp5_d dp4_d dp3_d dp2_d dp1_d
+ dp0_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d response_d valid_d busy_d cal_done_d
+ cal_rail_d err_d clk_en_d ]
+ tk_ctrl_rtl

* output bridges
Aout [ seln59_d seln58_d seln57_d seln56_d seln55_d seln54_d seln53_d seln52_d
+ seln51_d seln50_d seln49_d seln48_d seln47_d seln46_d seln45_d seln44_d
+ seln43_d seln42_d seln41_d seln40_d seln39_d seln38_d seln37_d seln36_d
+ seln35_d seln34_d seln33_d seln32_d seln31_d seln30_d seln29_d seln28_d
+ seln27_d seln26_d seln25_d seln24_d seln23_d seln22_d seln21_d seln20_d
+ seln19_d seln18_d seln17_d seln16_d seln15_d seln14_d seln13_d seln12_d
+ seln11_d seln10_d seln9_d seln8_d seln7_d seln6_d seln5_d seln4_d seln3_d
+ seln2_d seln1_d seln0_d cal_d caln_inverse_d dp5_d dp4_d dp3_d dp2_d dp1_d
+ dp0_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d response_d valid_d busy_d cal_done_d
+ cal_rail_d err_d clk_en_d ]
+ [ seln59_a seln58_a seln57_a seln56_a seln55_a seln54_a seln53_a seln52_a
+ seln51_a seln50_a seln49_a seln48_a seln47_a seln46_a seln45_a seln44_a
+ seln43_a seln42_a seln41_a seln40_a seln39_a seln38_a seln37_a seln36_a
+ seln35_a seln34_a seln33_a seln32_a seln31_a seln30_a seln29_a seln28_a
+ seln27_a seln26_a seln25_a seln24_a seln23_a seln22_a seln21_a seln20_a
+ seln19_a seln18_a seln17_a seln16_a seln15_a seln14_a seln13_a seln12_a
+ seln11_a seln10_a seln9_a seln8_a seln7_a seln6_a seln5_a seln4_a seln3_a
+ seln2_a seln1_a seln0_a cal_a caln_inverse_a dp5_a dp4_a dp3_a dp2_a dp1_a
+ dp0_a dn5_a dn4_a dn3_a dn2_a dn1_a dn0_a response_a valid_a busy_a cal_done_a
+ cal_rail_a err_a clk_en_a ]
+ tk_ctrl_out

* output drivers
* CALN comes from an inverter, so it is high while d_cosim holds its initial
* 0 on every output. Each select line drives two switch gates, each code
* bit the input of one of the DAC's own bit drivers and each flag only its
* pin, so these take the bridge's 200 ps edge through 1 kOhm, near a buf_2's
* output resistance, at every corner. Seventy-eight kit buffers there held
* a fifth of the top transient's equations. Without the sixty-six on the
* selects and flags the array outputs moved by 0.2 mV in common mode and at
* most 0.11 mV apart at tt.
Rdrv_seln59     seln59_a    SELN59    1k
Rdrv_seln58     seln58_a    SELN58    1k
Rdrv_seln57     seln57_a    SELN57    1k
Rdrv_seln56     seln56_a    SELN56    1k
Rdrv_seln55     seln55_a    SELN55    1k
Rdrv_seln54     seln54_a    SELN54    1k
Rdrv_seln53     seln53_a    SELN53    1k
Rdrv_seln52     seln52_a    SELN52    1k
Rdrv_seln51     seln51_a    SELN51    1k
Rdrv_seln50     seln50_a    SELN50    1k
Rdrv_seln49     seln49_a    SELN49    1k
Rdrv_seln48     seln48_a    SELN48    1k
Rdrv_seln47     seln47_a    SELN47    1k
Rdrv_seln46     seln46_a    SELN46    1k
Rdrv_seln45     seln45_a    SELN45    1k
Rdrv_seln44     seln44_a    SELN44    1k
Rdrv_seln43     seln43_a    SELN43    1k
Rdrv_seln42     seln42_a    SELN42    1k
Rdrv_seln41     seln41_a    SELN41    1k
Rdrv_seln40     seln40_a    SELN40    1k
Rdrv_seln39     seln39_a    SELN39    1k
Rdrv_seln38     seln38_a    SELN38    1k
Rdrv_seln37     seln37_a    SELN37    1k
Rdrv_seln36     seln36_a    SELN36    1k
Rdrv_seln35     seln35_a    SELN35    1k
Rdrv_seln34     seln34_a    SELN34    1k
Rdrv_seln33     seln33_a    SELN33    1k
Rdrv_seln32     seln32_a    SELN32    1k
Rdrv_seln31     seln31_a    SELN31    1k
Rdrv_seln30     seln30_a    SELN30    1k
Rdrv_seln29     seln29_a    SELN29    1k
Rdrv_seln28     seln28_a    SELN28    1k
Rdrv_seln27     seln27_a    SELN27    1k
Rdrv_seln26     seln26_a    SELN26    1k
Rdrv_seln25     seln25_a    SELN25    1k
Rdrv_seln24     seln24_a    SELN24    1k
Rdrv_seln23     seln23_a    SELN23    1k
Rdrv_seln22     seln22_a    SELN22    1k
Rdrv_seln21     seln21_a    SELN21    1k
Rdrv_seln20     seln20_a    SELN20    1k
Rdrv_seln19     seln19_a    SELN19    1k
Rdrv_seln18     seln18_a    SELN18    1k
Rdrv_seln17     seln17_a    SELN17    1k
Rdrv_seln16     seln16_a    SELN16    1k
Rdrv_seln15     seln15_a    SELN15    1k
Rdrv_seln14     seln14_a    SELN14    1k
Rdrv_seln13     seln13_a    SELN13    1k
Rdrv_seln12     seln12_a    SELN12    1k
Rdrv_seln11     seln11_a    SELN11    1k
Rdrv_seln10     seln10_a    SELN10    1k
Rdrv_seln9      seln9_a     SELN9     1k
Rdrv_seln8      seln8_a     SELN8     1k
Rdrv_seln7      seln7_a     SELN7     1k
Rdrv_seln6      seln6_a     SELN6     1k
Rdrv_seln5      seln5_a     SELN5     1k
Rdrv_seln4      seln4_a     SELN4     1k
Rdrv_seln3      seln3_a     SELN3     1k
Rdrv_seln2      seln2_a     SELN2     1k
Rdrv_seln1      seln1_a     SELN1     1k
Rdrv_seln0      seln0_a     SELN0     1k
Xbuf_cal       cal_a       VSSD VSSD VDDD VDDD CAL       sky130_fd_sc_hd__buf_2
Xinv_caln      caln_inverse_a VSSD VSSD VDDD VDDD CALN      sky130_fd_sc_hd__inv_2
Rdrv_dp5        dp5_a       DP5       1k
Rdrv_dp4        dp4_a       DP4       1k
Rdrv_dp3        dp3_a       DP3       1k
Rdrv_dp2        dp2_a       DP2       1k
Rdrv_dp1        dp1_a       DP1       1k
Rdrv_dp0        dp0_a       DP0       1k
Rdrv_dn5        dn5_a       DN5       1k
Rdrv_dn4        dn4_a       DN4       1k
Rdrv_dn3        dn3_a       DN3       1k
Rdrv_dn2        dn2_a       DN2       1k
Rdrv_dn1        dn1_a       DN1       1k
Rdrv_dn0        dn0_a       DN0       1k
Rdrv_response   response_a  RESPONSE  1k
Rdrv_valid      valid_a     VALID     1k
Rdrv_busy       busy_a      BUSY      1k
Rdrv_cal_done   cal_done_a  CAL_DONE  1k
Rdrv_cal_rail   cal_rail_a  CAL_RAIL  1k
Rdrv_err        err_a       ERR       1k
Xbuf_clk_en    clk_en_a    VSSD VSSD VDDD VDDD CLK_EN    sky130_fd_sc_hd__buf_2

* output wire loads
Cout_seln59    SELN59    VSSD  5f
Cout_seln58    SELN58    VSSD  5f
Cout_seln57    SELN57    VSSD  5f
Cout_seln56    SELN56    VSSD  5f
Cout_seln55    SELN55    VSSD  5f
Cout_seln54    SELN54    VSSD  5f
Cout_seln53    SELN53    VSSD  5f
Cout_seln52    SELN52    VSSD  5f
Cout_seln51    SELN51    VSSD  5f
Cout_seln50    SELN50    VSSD  5f
Cout_seln49    SELN49    VSSD  5f
Cout_seln48    SELN48    VSSD  5f
Cout_seln47    SELN47    VSSD  5f
Cout_seln46    SELN46    VSSD  5f
Cout_seln45    SELN45    VSSD  5f
Cout_seln44    SELN44    VSSD  5f
Cout_seln43    SELN43    VSSD  5f
Cout_seln42    SELN42    VSSD  5f
Cout_seln41    SELN41    VSSD  5f
Cout_seln40    SELN40    VSSD  5f
Cout_seln39    SELN39    VSSD  5f
Cout_seln38    SELN38    VSSD  5f
Cout_seln37    SELN37    VSSD  5f
Cout_seln36    SELN36    VSSD  5f
Cout_seln35    SELN35    VSSD  5f
Cout_seln34    SELN34    VSSD  5f
Cout_seln33    SELN33    VSSD  5f
Cout_seln32    SELN32    VSSD  5f
Cout_seln31    SELN31    VSSD  5f
Cout_seln30    SELN30    VSSD  5f
Cout_seln29    SELN29    VSSD  5f
Cout_seln28    SELN28    VSSD  5f
Cout_seln27    SELN27    VSSD  5f
Cout_seln26    SELN26    VSSD  5f
Cout_seln25    SELN25    VSSD  5f
Cout_seln24    SELN24    VSSD  5f
Cout_seln23    SELN23    VSSD  5f
Cout_seln22    SELN22    VSSD  5f
Cout_seln21    SELN21    VSSD  5f
Cout_seln20    SELN20    VSSD  5f
Cout_seln19    SELN19    VSSD  5f
Cout_seln18    SELN18    VSSD  5f
Cout_seln17    SELN17    VSSD  5f
Cout_seln16    SELN16    VSSD  5f
Cout_seln15    SELN15    VSSD  5f
Cout_seln14    SELN14    VSSD  5f
Cout_seln13    SELN13    VSSD  5f
Cout_seln12    SELN12    VSSD  5f
Cout_seln11    SELN11    VSSD  5f
Cout_seln10    SELN10    VSSD  5f
Cout_seln9     SELN9     VSSD  5f
Cout_seln8     SELN8     VSSD  5f
Cout_seln7     SELN7     VSSD  5f
Cout_seln6     SELN6     VSSD  5f
Cout_seln5     SELN5     VSSD  5f
Cout_seln4     SELN4     VSSD  5f
Cout_seln3     SELN3     VSSD  5f
Cout_seln2     SELN2     VSSD  5f
Cout_seln1     SELN1     VSSD  5f
Cout_seln0     SELN0     VSSD  5f
Cout_cal       CAL       VSSD  5f
Cout_caln      CALN      VSSD  5f
Cout_dp5       DP5       VSSD  5f
Cout_dp4       DP4       VSSD  5f
Cout_dp3       DP3       VSSD  5f
Cout_dp2       DP2       VSSD  5f
Cout_dp1       DP1       VSSD  5f
Cout_dp0       DP0       VSSD  5f
Cout_dn5       DN5       VSSD  5f
Cout_dn4       DN4       VSSD  5f
Cout_dn3       DN3       VSSD  5f
Cout_dn2       DN2       VSSD  5f
Cout_dn1       DN1       VSSD  5f
Cout_dn0       DN0       VSSD  5f
Cout_response  RESPONSE  VSSD  5f
Cout_valid     VALID     VSSD  5f
Cout_busy      BUSY      VSSD  5f
Cout_cal_done  CAL_DONE  VSSD  5f
Cout_cal_rail  CAL_RAIL  VSSD  5f
Cout_err       ERR       VSSD  5f
Cout_clk_en    CLK_EN    VSSD  5f
.ends tk_ctrl_cosim
