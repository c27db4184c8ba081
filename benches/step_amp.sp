Braze amplifier loop in the time domain: a voltage step and a current step at vg after power-up, normal mode
.include ../spice/braze_analog.sp
.include drivers.sp

.param t0=1u tramp=1u tvolt=60u tcurr=70u window=8u vstep=0.5m istep=20n

* SUPPLIES
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

* braze_analog taken apart at vg between the servo side (hold switch and Chold) and the mirror gates
xprereg vdda vreg 0 ibn kick en_h vreg ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibn kick en_h vgservo vgcore ibias braze_ref
cw_vreg vreg 0 30f
cw_ibn ibn 0 10f
cw_ibias ibias 0 10f
cw_kick kick 0 10f
cw_en_h en_h 0 10f
cload vref 0 1p

* STEPS
* The loop's share of a voltage step in series with vg is 1 / (1 + Tv), the core side's share of a current step
* into vg is 1 / (1 + Ti), and their sum is 1 / (1 + T) for the return ratio T that loop_amp reads. One minus the
* sum is the closed-loop step response T / (1 + T), whose overshoot reads the margin in the time domain.
vinject vgcore vgservo pwl(0 0 {tvolt} 0 {tvolt+10n} {vstep})
istep 0 vgcore pwl(0 0 {tcurr} 0 {tcurr+10n} {istep})

.options method=gear reltol=2e-5 gmin=1e-11 klu
.tran 2n {tcurr+window} 0 2n

.csparam tvolt={tvolt} tcurr={tcurr} window={window} vstep={vstep} istep={istep}

.control
save v(vref) v(vreg) v(vgcore) i(vinject)
run
linearize v(vref) v(vreg) v(vgcore) i(vinject)
let dt = time[1] - time[0]
let count = floor(window / dt)
let first = floor(tvolt / dt)
let second = floor(tcurr / dt)
let before = first - floor(1u / dt)
let vref_op_v = mean(v(vref)[before, first])

* VOLTAGE STEP, READ AGAINST VREG AND AGAINST GROUND
let gate = v(vgcore) - v(vreg)
let gate_base = mean(gate[before, first])
let volt_share = (gate[first, first + count] - gate_base) / vstep
let ground_base = mean(v(vgcore)[before, first])
let ground_share = (v(vgcore)[first, first + count] - ground_base) / vstep

* CURRENT STEP
let core_current = istep * (time gt tcurr) - i(vinject)
let core_base = mean(core_current[second - floor(1u / dt), second])
let curr_share = (core_current[second, second + count] - core_base) / istep

* CLOSED-LOOP STEP RESPONSES
let response = 1 - volt_share - curr_share
let response_ground = 1 - ground_share - curr_share
let tail = floor(count / 8)
let final = mean(response[count - tail, count])
let final_ground = mean(response_ground[count - tail, count])
let overshoot_pct = (vecmax(response) - final) / final * 100
let overshoot_ground_pct = (vecmax(response_ground) - final_ground) / final_ground * 100
if vref_op_v > 0.55
  if vref_op_v < 0.65
    echo "final = $&final"
    echo "overshoot_pct = $&overshoot_pct"
    * margin of a second-order loop with the same overshoot, for comparison with the AC reading
    if overshoot_pct > 0.01
      let decay = ln(overshoot_pct / 100)
      let zeta = -decay / sqrt(pi * pi + decay * decay)
      let pm_step_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta ^ 4) - 2 * zeta ^ 2))
      echo "pm_step_deg = $&pm_step_deg"
    end
    echo "final_ground = $&final_ground"
    echo "overshoot_ground_pct = $&overshoot_ground_pct"
  end
end
.endc
.end
