.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

.subckt braze_logic vddd vss clk en por ok cmp hold short cal rst s h m0 m1 m2 m3 m4 ready code0 code1 code2 code3 code4 code5

* INPUT BRIDGES
ainputs [%vd(clk vss) %vd(en vss) %vd(por vss) %vd(ok vss) %vd(cmp vss)]
+ [d_clk d_en d_por d_ok d_cmp] logic_input
.model logic_input adc_bridge in_low={vddd/2} in_high={vddd/2}

* CALIBRATION LOGIC
* Vectors run most significant bit first, in the order of the ports of braze_cal_vlng.
* The model's build fixes the seed of its random power-up state.
alogic [d_clk d_en d_por d_ok d_cmp]
+ [d_hold d_short d_cal d_rst d_s d_h d_m4 d_m3 d_m2 d_m1 d_m0 d_ready
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] braze_cal_model
.model braze_cal_model d_cosim simulation="$ROOT/build/vlng/braze_cal_vlng.so"

* OUTPUT BRIDGES
aoutputs [d_hold d_short d_cal d_rst d_s d_h d_m4 d_m3 d_m2 d_m1 d_m0 d_ready
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [%vd(a_hold vss) %vd(a_short vss) %vd(a_cal vss) %vd(a_rst vss) %vd(a_s vss) %vd(a_h vss)
+ %vd(a_m4 vss) %vd(a_m3 vss) %vd(a_m2 vss) %vd(a_m1 vss) %vd(a_m0 vss) %vd(a_ready vss)
+ %vd(a_code5 vss) %vd(a_code4 vss) %vd(a_code3 vss) %vd(a_code2 vss) %vd(a_code1 vss) %vd(a_code0 vss)]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n

* OUTPUT DRIVERS
xhold hold a_hold vddd vss sg13g2_buf_1
xshort short a_short vddd vss sg13g2_buf_1
xcal cal a_cal vddd vss sg13g2_buf_1
xrst rst a_rst vddd vss sg13g2_buf_1
xs s a_s vddd vss sg13g2_buf_1
xh h a_h vddd vss sg13g2_buf_1
xm4 m4 a_m4 vddd vss sg13g2_buf_1
xm3 m3 a_m3 vddd vss sg13g2_buf_1
xm2 m2 a_m2 vddd vss sg13g2_buf_1
xm1 m1 a_m1 vddd vss sg13g2_buf_1
xm0 m0 a_m0 vddd vss sg13g2_buf_1
xready ready a_ready vddd vss sg13g2_buf_1
xcode5 code5 a_code5 vddd vss sg13g2_buf_1
xcode4 code4 a_code4 vddd vss sg13g2_buf_1
xcode3 code3 a_code3 vddd vss sg13g2_buf_1
xcode2 code2 a_code2 vddd vss sg13g2_buf_1
xcode1 code1 a_code1 vddd vss sg13g2_buf_1
xcode0 code0 a_code0 vddd vss sg13g2_buf_1

.ends
