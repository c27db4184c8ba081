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

* START-UP, CORE, AMPLIFIER, TRIM, SWITCHES, COMPARATOR
xstartup vdda vreg vss out ibn vref y kick ok_h por_h en_h vhv ibias braze_startup
xcore vreg vss vgcore x y vref ibn iptat braze_core
xamp vreg vss inp inn out iptat lda ldb cal_h cal_hb rst_h rst_hb braze_amp
xtrim vreg vss vgcore lda ldb s_h s_hb h_h h_hb m0_h m1_h m2_h m3_h m4_h vref braze_trim
xcalsw vreg vss out vgservo x y inp inn hold_h hold_hb short_h short_hb braze_calsw
xcmp vreg vss iptat ldb cmp_h cal_h cal_hb rst_h rst_hb braze_cmp

* UP SHIFTERS
* Without vddd each is forced to normal mode, en_h high and the others low.
xls_en vddd vhv vss en vss absent_h en_h en_hb braze_lsup
xls_hold vddd vreg vss hold absent_h vss hold_h hold_hb braze_lsup
xls_short vddd vreg vss short absent_h vss short_h short_hb braze_lsup
xls_cal vddd vreg vss cal absent_h vss cal_h cal_hb braze_lsup
xls_rst vddd vreg vss rst absent_h vss rst_h rst_hb braze_lsup
xls_s vddd vreg vss s absent_h vss s_h s_hb braze_lsup
xls_h vddd vreg vss h absent_h vss h_h h_hb braze_lsup
xls_m0 vddd vreg vss m0 absent_h vss m0_h m0_hb braze_lsup
xls_m1 vddd vreg vss m1 absent_h vss m1_h m1_hb braze_lsup
xls_m2 vddd vreg vss m2 absent_h vss m2_h m2_hb braze_lsup
xls_m3 vddd vreg vss m3 absent_h vss m3_h m3_hb braze_lsup
xls_m4 vddd vreg vss m4 absent_h vss m4_h m4_hb braze_lsup

* DOWN SHIFTERS
xld_cmp vddd vss cmp_h cal cmp braze_lsdn
xld_ok vddd vss ok_h vddd ok braze_lsdn
xld_por vddd vss por_h vddd por_vdda braze_lsdn

* VDDD POWER-ON
xporv vddd vreg vss por_vdda por absent_h braze_porv

* WIRE LOADS
* The nets inside the core and the amplifier are extracted from their layouts.
cw_vgservo vgservo vss 5f
cw_iptat iptat vss 5f
cw_out out vss 8f
cw_cmp_h cmp_h vss 5f
cw_vhv vhv vss 5f
cw_ok_h ok_h vss 5f
cw_por_h por_h vss 5f
cw_absent_h absent_h vss 15f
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
