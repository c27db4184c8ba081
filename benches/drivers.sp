* Normal-mode levels of the calibration logic's outputs, through kit drivers on vddd as the logic drives them
.subckt braze_normal_levels vddd vss hold short cal rst s h m0 m1 m2 m3 m4
xhold hold vss vddd vss sg13g2_buf_1
xshort short vss vddd vss sg13g2_buf_1
xcal cal vss vddd vss sg13g2_buf_1
xrst rst vss vddd vss sg13g2_buf_1
xs s vss vddd vss sg13g2_buf_1
xh h vss vddd vss sg13g2_buf_1
xm0 m0 vss vddd vss sg13g2_buf_1
xm1 m1 vss vddd vss sg13g2_buf_1
xm2 m2 vss vddd vss sg13g2_buf_1
xm3 m3 vss vddd vss sg13g2_buf_1
xm4 m4 vss vddd vss sg13g2_buf_1
.ends

* A trim code of +5 held through kit drivers, with every other control at its normal-mode level
.subckt braze_code5_levels vddd vss hold short cal rst s h m0 m1 m2 m3 m4
xhold hold vss vddd vss sg13g2_buf_1
xshort short vss vddd vss sg13g2_buf_1
xcal cal vss vddd vss sg13g2_buf_1
xrst rst vss vddd vss sg13g2_buf_1
xs s vss vddd vss sg13g2_buf_1
xh h vss vddd vss sg13g2_buf_1
xm0 m0 vddd vddd vss sg13g2_buf_1
xm1 m1 vss vddd vss sg13g2_buf_1
xm2 m2 vddd vddd vss sg13g2_buf_1
xm3 m3 vss vddd vss sg13g2_buf_1
xm4 m4 vss vddd vss sg13g2_buf_1
.ends
