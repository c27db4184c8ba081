* Braze analog section: pre-regulator, reference and its calibration path, with estimated wire loads
* Wire loads are plain capacitors to vss at about 1 fF for every 10 um of expected route.

.subckt braze_analog vdda vddd vss en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por
xprereg vdda vreg vss ibn kick en_h vreg ibias braze_prereg
xref vdda vddd vss en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibn kick en_h vg vg ibias braze_ref

* WIRE LOADS
cw_vreg vreg vss 30f
cw_ibn ibn vss 10f
cw_ibias ibias vss 10f
cw_kick kick vss 10f
cw_en_h en_h vss 10f
.ends

* The reference with its calibration path; vgservo (hold switch and Chold) and vgcore (mirror gates)
* are one net in braze_analog, and two ports here so that the loop bench can inject between them.
.subckt braze_ref vdda vddd vss en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibn kick en_h vgservo vgcore ibias

* START-UP, CORE, AMPLIFIER, TRIM, SWITCHES
xstartup vdda vreg vss out ibn vref y kick ok_h por_h en_h vhv ibias braze_startup
xcore vreg vss vgcore x y vref ibn iptat braze_core
xamp vreg vss inp inn out iptat lda ldb cal_h cal_hb rst_h rst_hb braze_amp
xtrim vreg vss vgcore lda ldb s_h s_hb h_h h_hb m0_h m1_h m2_h m3_h m4_h vref braze_trim
xcalsw vreg vss out vgservo x y inp inn hold_h hold_hb short_h short_hb braze_calsw

* UP SHIFTERS
xls_en vddd vhv vss en en_h en_hb braze_lsup
xls_hold vddd vreg vss hold hold_h hold_hb braze_lsup
xls_short vddd vreg vss short short_h short_hb braze_lsup
xls_cal vddd vreg vss cal cal_h cal_hb braze_lsup
xls_rst vddd vreg vss rst rst_h rst_hb braze_lsup
xls_s vddd vreg vss s s_h s_hb braze_lsup
xls_h vddd vreg vss h h_h h_hb braze_lsup
xls_m0 vddd vreg vss m0 m0_h m0_hb braze_lsup
xls_m1 vddd vreg vss m1 m1_h m1_hb braze_lsup
xls_m2 vddd vreg vss m2 m2_h m2_hb braze_lsup
xls_m3 vddd vreg vss m3 m3_h m3_hb braze_lsup
xls_m4 vddd vreg vss m4 m4_h m4_hb braze_lsup

* DOWN SHIFTERS
xld_cmp vddd vss out cal cmp braze_lsdn
xld_ok vddd vss ok_h vddd ok braze_lsdn
xld_por vddd vss por_h vddd por braze_lsdn

* WIRE LOADS
cw_vgservo vgservo vss 5f
cw_vgcore vgcore vss 10f
cw_x x vss 5f
cw_y y vss 8f
cw_vref vref vss 10f
cw_iptat iptat vss 5f
cw_lda lda vss 3f
cw_ldb ldb vss 3f
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_out out vss 8f
cw_vhv vhv vss 5f
cw_ok_h ok_h vss 5f
cw_por_h por_h vss 5f
cw_hold hold_h vss 5f
cw_holdb hold_hb vss 5f
cw_short short_h vss 5f
cw_shortb short_hb vss 5f
cw_cal cal_h vss 5f
cw_calb cal_hb vss 5f
cw_rst rst_h vss 5f
cw_rstb rst_hb vss 5f
cw_s s_h vss 5f
cw_sb s_hb vss 5f
cw_h h_h vss 5f
cw_hb h_hb vss 5f
cw_m0 m0_h vss 5f
cw_m1 m1_h vss 5f
cw_m2 m2_h vss 5f
cw_m3 m3_h vss 5f
cw_m4 m4_h vss 5f
.ends
