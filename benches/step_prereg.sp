Braze pre-regulator loop in the time domain: a current step out of vreg, then a voltage and a current step at sense
.include ../spice/braze_analog.sp
.include drivers.sp

.param t0=1u tramp=1u tload=60u tvolt=70u tcurr=80u window=8u iload=1u vstep=1m istep=100n

* SUPPLIES
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

* braze_analog taken apart at the pre-regulator sense input, which vreg drives
xprereg vdda vreg 0 ibn kick en_h sense ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibn kick en_h vg vg ibias braze_ref
cw_vreg vreg 0 30f
cw_ibn ibn 0 10f
cw_ibias ibias 0 10f
cw_kick kick 0 10f
cw_en_h en_h 0 10f
cload vref 0 1p

* STEPS
* The load step shows vreg's droop. The loop's share of a voltage step in series with sense is 1 / (1 + Tv),
* the divider's share of a current step into sense is 1 / (1 + Ti), and one minus their sum is the
* closed-loop step response T / (1 + T) for the return ratio that loop_prereg reads.
iload vreg 0 pwl(0 0 {tload} 0 {tload+10n} {iload})
vinject sense vreg pwl(0 0 {tvolt} 0 {tvolt+10n} {vstep})
istep 0 sense pwl(0 0 {tcurr} 0 {tcurr+10n} {istep})

.options method=gear reltol=2e-5 gmin=1e-11 klu
.tran 2n {tcurr+window} 0 2n

.csparam tload={tload} tvolt={tvolt} tcurr={tcurr} window={window} vstep={vstep} istep={istep}

.control
save v(vref) v(vreg) v(sense) i(vinject)
run
linearize v(vref) v(vreg) v(sense) i(vinject)
let dt = time[1] - time[0]
let count = floor(window / dt)
let early = floor(1u / dt)
let zero = floor(tload / dt)
let first = floor(tvolt / dt)
let second = floor(tcurr / dt)
let vref_op_v = mean(v(vref)[zero - early, zero])

* LOAD STEP
let vreg_base = mean(v(vreg)[zero - early, zero])
let vreg_final = mean(v(vreg)[zero + count - early, zero + count])
let vreg_low = vecmin(v(vreg)[zero, zero + count])
let droop_mv = (vreg_base - vreg_final) * 1e3
let dip_mv = (vreg_base - vreg_low) * 1e3

* VOLTAGE AND CURRENT STEPS
let sense_base = mean(v(sense)[first - early, first])
let volt_share = (v(sense)[first, first + count] - sense_base) / vstep
let load_current = istep * (time gt tcurr) - i(vinject)
let load_base = mean(load_current[second - early, second])
let curr_share = (load_current[second, second + count] - load_base) / istep
let response = 1 - volt_share - curr_share
let tail = floor(count / 8)
let final = mean(response[count - tail, count])
let overshoot_pct = (vecmax(response) - final) / final * 100
if vref_op_v > 0.55
  if vref_op_v < 0.65
    echo "vreg_v = $&vreg_base"
    echo "droop_mv = $&droop_mv"
    echo "dip_mv = $&dip_mv"
    echo "final = $&final"
    echo "overshoot_pct = $&overshoot_pct"
    * margin of a second-order loop with the same overshoot, for comparison with the AC reading
    if overshoot_pct > 0.01
      let decay = ln(overshoot_pct / 100)
      let zeta = -decay / sqrt(pi * pi + decay * decay)
      let pm_step_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta ^ 4) - 2 * zeta ^ 2))
      echo "pm_step_deg = $&pm_step_deg"
    end
  end
end
.endc
.end
