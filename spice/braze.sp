* Braze macro: the analog section and the calibration logic
.include braze_analog.sp
.include braze_logic.sp

.subckt braze vdda vddd vss en clk vref ready code0 code1 code2 code3 code4 code5
xanalog vdda vddd vss en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog
xlogic vddd vss clk en por ok cmp hold short cal rst s h m0 m1 m2 m3 m4 ready code0 code1 code2 code3 code4 code5 braze_logic

* WIRE LOADS
cw_hold hold vss 10f
cw_short short vss 10f
cw_cal cal vss 15f
cw_rst rst vss 10f
cw_s s vss 10f
cw_h h vss 10f
cw_m0 m0 vss 10f
cw_m1 m1 vss 10f
cw_m2 m2 vss 10f
cw_m3 m3 vss 10f
cw_m4 m4 vss 10f
cw_cmp cmp vss 10f
cw_ok ok vss 10f
cw_por por vss 10f
.ends
