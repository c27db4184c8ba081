Braze power-up with the highest vreg: vdda ramp of tramp from all nodes at zero, en tied high, 2 MHz clock
.include ../spice/braze.sp

.param t0=1u tramp=1u

.include power_up.sp

* trapezoidal rule and 1 TOhm shunts at the logic's edges, as in the top bench
.options method=trap reltol=1e-5 gmin=1e-11 klu rshunt=1e12
.tran 20n {t0+tramp+40u}

.csparam tlate={t0+tramp+35u} tend={t0+tramp+40u}

.control
save v(vdda) v(vref) v(xbraze.xanalog.vreg) v(xbraze.xanalog.vg) v(xbraze.xanalog.kick) v(xbraze.xanalog.xprereg.g) v(xbraze.xanalog.xref.xtrim.r)
run
meas tran vreg_max_v max v(xbraze.xanalog.vreg)
meas tran vg_min_v min v(xbraze.xanalog.vg) from=2u
meas tran vreg_end_v avg v(xbraze.xanalog.vreg) from=$&tlate to=$&tend
meas tran vref_end_v avg v(vref) from=$&tlate to=$&tend
meas tran trim_r_end_v avg v(xbraze.xanalog.xref.xtrim.r) from=$&tlate to=$&tend
meas tran trim_r_high max v(xbraze.xanalog.xref.xtrim.r) from=$&tlate to=$&tend
meas tran trim_r_low min v(xbraze.xanalog.xref.xtrim.r) from=$&tlate to=$&tend
let trim_ripple_mv = (trim_r_high - trim_r_low) * 1e3
echo "trim_ripple_mv = $&trim_ripple_mv"
let level = vreg_max_v - 1e-3
meas tran t_peak when v(xbraze.xanalog.vreg)=$&level rise=1
let vreg_max_us = t_peak * 1e6
let trim_error_mv = (trim_r_end_v - vref_end_v) * 1e3
echo "vreg_max_us = $&vreg_max_us"
echo "trim_error_mv = $&trim_error_mv"
.endc
.end
