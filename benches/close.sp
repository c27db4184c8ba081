Braze close: the end of calibration from a calibrated state, VREF excursion, core current and settling
.include ../spice/braze_analog.sp

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
ren vddd en 1k

* braze_analog with ibn led through a meter, as in the loop bench
xprereg vdda vreg 0 ibnpre kick en_h vreg ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibncore kick en_h vg vg ibias braze_ref
vibn ibncore ibnpre dc 0
cw_vreg vreg 0 30f
cw_ibn ibnpre 0 10f
cw_ibias ibias 0 10f
cw_kick kick 0 10f
cw_en_h en_h 0 10f
cload vref 0 1p

* LOGIC LEVELS
* Normal mode with the code set at 0.5 us, then the calibration state as the logic enters it, one last
* trial, and the close: rst rises and short opens at 8 us, cal and hold fall with rst at 8.5 us.
.param tclose=8u
vcal_d cal_d 0 pwl(0 0 5u 0 5.01u {vddd} {tclose+0.5u} {vddd} {tclose+0.51u} 0)
vhold_d hold_d 0 pwl(0 0 5.5u 0 5.51u {vddd} {tclose+0.5u} {vddd} {tclose+0.51u} 0)
vshort_d short_d 0 pwl(0 0 5.5u 0 5.51u {vddd} {tclose} {vddd} {tclose+0.01u} 0)
vrst_d rst_d 0 pwl(0 0 5.5u 0 5.51u {vddd} 6u {vddd} 6.01u 0 {tclose} 0 {tclose+0.01u} {vddd} {tclose+0.5u} {vddd} {tclose+0.51u} 0)
vs_d s_d 0 dc 0
vm4_d m4_d 0 dc 0
vm3_d m3_d 0 dc 0
vm2_d m2_d 0 dc 0
vm1_d m1_d 0 dc 0
vm0_d m0_d 0 dc 0
xcal cal cal_d vddd 0 sg13g2_buf_1
xhold hold hold_d vddd 0 sg13g2_buf_1
xshort short short_d vddd 0 sg13g2_buf_1
xrst rst rst_d vddd 0 sg13g2_buf_1
xs s s_d vddd 0 sg13g2_buf_1
xh h 0 vddd 0 sg13g2_buf_1
xm4 m4 m4_d vddd 0 sg13g2_buf_1
xm3 m3 m3_d vddd 0 sg13g2_buf_1
xm2 m2 m2_d vddd 0 sg13g2_buf_1
xm1 m1 m1_d vddd 0 sg13g2_buf_1
xm0 m0 m0_d vddd 0 sg13g2_buf_1

* The whole reference has a zero-current state, so the operating point is a 60 us power-up taken by
* optran, as in the loop bench. At reltol=2e-5, with or without KLU, some samples stopped on 'timestep
* too small' at Q1 of the pre-regulator as a control edge arrived, as a top sample once did.
* trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
.csparam tclose={tclose}
.csparam level={vddd}
.csparam lsb=0.3m

* Steps of at most 2 ns: with ngspice's own 10 ns, 3 of 30 runs stopped on 'timestep too small'
* a few ns into a control edge, and each of them finished at 2 ns.
.tran 10n 18.5u 0 2n

.control
save v(vref) v(xref.x) v(xref.y) i(vibn) v(xref.xstartup.kick_on) v(xref.vhv)
optran 0 0 0 20n 60u 0

* CODE FROM THE RAW OFFSET
* A negative V(x) - V(y) makes the logic keep the sign bit, as the search would.
stop when time gt 0.5u
run
let raw = v(xref.x)[length(time) - 1] - v(xref.y)[length(time) - 1]
let raw_mv = raw * 1000
echo "offset_raw_mv = $&raw_mv"
let magnitude = floor(abs(raw) / $&lsb + 0.5)
if magnitude gt 31
  let magnitude = 31
end
let sign = raw lt 0
let code = magnitude * (1 - 2 * sign)
echo "code = $&code"
if sign eq 1
  alter vs_d dc = $&level
end
let rest = magnitude
foreach name vm0_d vm1_d vm2_d vm3_d vm4_d
  let half = floor(rest / 2)
  if rest - 2 * half eq 1
    alter $name dc = $&level
  end
  let rest = half
end
delete all
resume

* FIGURES
* A run that stopped short prints nothing, so its figures fail.
let tend = time[length(time) - 1]
if tend lt 18.4u
  echo "close: the run stopped at $&tend s"
  quit 1
end
linearize v(vref) i(vibn) v(xref.xstartup.kick_on) v(xref.vhv)
let step = time[1] - time[0]
let last = length(time) - 1
let first_close = floor($&tclose / step) + 1
let first_final = last - floor(1u / step)
let vref_final = mean(v(vref)[$&first_final,$&last])
let core_final = mean(i(vibn)[$&first_final,$&last])
let window = v(vref)[$&first_close,$&last]
let clock = time[$&first_close,$&last]
let deviation = abs(window - vref_final)
let excursion_mv = vecmax(deviation) * 1000
let core_low = vecmin(i(vibn)[$&first_close,$&last])
let core_ratio = core_low / core_final
let outside = deviation gt (0.005 * vref_final)
let settle_us = vecmax(outside * (clock - $&tclose)) * 1e6
let kick_ratio = vecmax(v(xref.xstartup.kick_on)[$&first_close,$&last] / v(xref.vhv)[$&first_close,$&last])
let vref_final_v = vref_final
let core_final_ua = core_final * 1e6
echo "vref_final_v = $&vref_final_v"
echo "vref_excursion_mv = $&excursion_mv"
echo "core_final_ua = $&core_final_ua"
echo "core_low_ratio = $&core_ratio"
echo "settle_0p5_us = $&settle_us"
echo "kick_on_ratio = $&kick_ratio"
.endc
.end
