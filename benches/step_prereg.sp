Braze pre-regulator loop step: a small current step out of vreg after power-up, normal mode
.include ../spice/braze_analog.sp
.include drivers.sp

.param t0=1u tramp=1u tstep=60u istep=1u

* SUPPLIES
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

xanalog vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog
cload vref 0 1p

* STEP
istep xanalog.vreg 0 pwl(0 0 {tstep} 0 {tstep+10n} {istep})

.options method=gear reltol=2e-5 gmin=1e-11 klu
.tran 2n {tstep+10u} 0 2n

.csparam tbefore={tstep-2u} tstep={tstep} tend={tstep+10u} tlate={tstep+8u}

.control
save v(vref) v(xanalog.vreg)
run
meas tran vref_op_v avg v(vref) from=$&tbefore to=$&tstep
meas tran base avg v(xanalog.vreg) from=$&tbefore to=$&tstep
meas tran final avg v(xanalog.vreg) from=$&tlate to=$&tend
meas tran dip min v(xanalog.vreg) from=$&tstep to=$&tend
if vref_op_v > 0.55
  if vref_op_v < 0.65
    let vreg_v = base
    let droop_mv = (base - final) * 1e3
    let overshoot_pct = (final - dip) / (base - final) * 100
    echo "vreg_v = $&vreg_v"
    echo "droop_mv = $&droop_mv"
    echo "overshoot_pct = $&overshoot_pct"
  end
end
.endc
.end
