Braze amplifier loop gain by Middlebrook injection at the mirror gate vg, and the inner vreg loop through ibn, read from step responses after power-up
.include ../spice/braze_analog.sp
.include drivers.sp

.param t0=1u tramp=1u tvolt=60u tcurr=80u tinvolt=100u tincurr=120u window=20u
.param vstep=0.5m istep=20n vinstep=1m iinstep=100n

* SUPPLIES
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

* braze_analog taken apart at vg (servo side: hold switch and Chold) and at ibn (core leg into the pre-regulator)
xprereg vdda vreg 0 ibnload kick en_h vreg ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibncore kick en_h vgservo vgmirror ibias braze_ref
cw_vreg vreg 0 30f
cw_ibn ibnpre 0 10f
cw_ibias ibias 0 10f
cw_kick kick 0 10f
cw_en_h en_h 0 10f
cload vref 0 1p

* INJECTION
* ngspice's AC analysis after a transient operating point takes the npn13G2 (VBIC) conductances from
* the last time step of that transient, each with its capacitances times the integration coefficient
* added, so both loops are read here from a voltage step and a current step in the transient itself.
vinject vgcore vgservo pwl(0 0 {tvolt} 0 {tvolt+10n} {vstep})
iinject 0 vgcore pwl(0 0 {tcurr} 0 {tcurr+10n} {istep})
vmirror vgcore vgmirror 0
vinner ibnpre ibncore pwl(0 0 {tinvolt} 0 {tinvolt+10n} {vinstep})
iinner 0 ibnpre pwl(0 0 {tincurr} 0 {tincurr+10n} {iinstep})
vpre ibnpre ibnload 0

* VG HOLD
* Open (1 TOhm) in the first run, then 1 Ohm to vg's own level for the inner loop, which is powered up again.
* The level follows vdda up, because a gate held high from time zero stops the power-up.
* Held against vreg instead, the amplifier's output current into the hold moves vreg and vref by 35 to 42 mV.
rhold vgmirror vgfix 1e12
egfix vgfix 0 vdda_source 0 0

.options method=gear reltol=2e-5 gmin=1e-11 klu

.csparam vdd={vdd} vstep={vstep} istep={istep} tvolt={tvolt} tcurr={tcurr} tinvolt={tinvolt} tincurr={tincurr} window={window}

.control
save v(vref) v(vreg) v(vgcore) v(vgservo) i(vinject) i(vmirror) v(ibnpre) v(ibncore) i(vinner) i(vpre)
tran 5n 100u 0 5n
linearize v(vref) v(vreg) v(vgcore) v(vgservo) i(vinject) i(vmirror)
let dt = time[1] - time[0]
let count = floor(window / dt)
let early = floor(1u / dt)
let tail = floor(count / 8)
let first = floor(tvolt / dt)
let second = floor(tcurr / dt)
let vref_op_v = mean(v(vref)[first - early, first])
let vg_op_v = mean(v(vgcore)[first - early, first])
echo "vref_op_v = $&vref_op_v"
set vref_op = $&vref_op_v

* AMPLIFIER LOOP, STEP RESPONSES
* The mirrors and Chold take vg against vreg, so the injected voltage is read against vreg as well.
* Read against ground, the return ratio also holds vreg's path through the output stage and the
* mirrors (out to vreg at about 19 nA/V), which is regenerative with vg fixed to ground and puts a
* pole in the right half-plane; read against vreg, that path is part of the loop.
let gate = v(vgcore) - v(vreg)
let servo_gate = v(vgservo) - v(vreg)
let drive = gate[first, first + count] - mean(gate[first - early, first])
let back = servo_gate[first, first + count] - mean(servo_gate[first - early, first])
let servo = i(vinject)[second, second + count] - mean(i(vinject)[second - early, second])
let mirror = i(vmirror)[second, second + count] - mean(i(vmirror)[second - early, second])

* AMPLIFIER LOOP AGAINST FREQUENCY
* Each waveform's spectrum is the Fourier sum of its increments, taken as flat after the window, so the
* injected edge's own shape cancels in the ratios Tv and Ti = i(vinject) / i(vmirror).
let mid = time[0, count - 1] - time[0] + dt / 2
let d_drive = drive[1, count] - drive[0, count - 1]
let d_back = back[1, count] - back[0, count - 1]
let d_servo = servo[1, count] - servo[0, count - 1]
let d_mirror = mirror[1, count] - mirror[0, count - 1]
let points = 71
let freq = 1e4 * 10 ^ (vector(points) / 20)
let tv_re = vector(points) * 0
let tv_im = vector(points) * 0
let ti_re = vector(points) * 0
let ti_im = vector(points) * 0
let k = 0
while k < points
  let c = cos(2 * pi * freq[k] * mid)
  let s = sin(2 * pi * freq[k] * mid)
  let tv_k = -(mean(d_back * c) - j(mean(d_back * s))) / (mean(d_drive * c) - j(mean(d_drive * s)))
  let ti_k = (mean(d_servo * c) - j(mean(d_servo * s))) / (mean(d_mirror * c) - j(mean(d_mirror * s)))
  let tv_re[k] = real(tv_k)
  let tv_im[k] = imag(tv_k)
  let ti_re[k] = real(ti_k)
  let ti_im[k] = imag(ti_k)
  let k = k + 1
end
let tv = tv_re + j(tv_im)
let ti = ti_re + j(ti_im)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)

* CLOSED-LOOP STEP AT THE END OF THE WINDOW
* The loop's first pole lies near 15 Hz, so the window cannot show its DC return ratio: the
* settled shares are a few nV of the injected step, below the solver's tolerance. One minus the
* two shares is T / (1 + T), which must have settled near 1 in a loop that regulates.
let volt_share = mean(drive[count - tail, count]) / vstep
let curr_share = mean(mirror[count - tail, count]) / istep
let final = 1 - volt_share - curr_share
echo "final = $&final"

* CROSSING
* first fall of the return ratio through 1, interpolated in log frequency
let found = 0
let k = 0
while k < points - 1
  if found eq 0
    if loop_mag[k] ge 1
      if loop_mag[k + 1] lt 1
        let x = ln(loop_mag[k]) / (ln(loop_mag[k]) - ln(loop_mag[k + 1]))
        let ugf_hz = freq[k] * (freq[k + 1] / freq[k]) ^ x
        let phase_deg = loop_deg[k] + x * (loop_deg[k + 1] - loop_deg[k])
        let found = 1
      end
    end
  end
  let k = k + 1
end
let in_window = 0
if vref_op_v > 0.55
  if vref_op_v < 0.65
    let in_window = 1
  end
end
if in_window eq 1
  if found eq 1
    let phase_wrapped = phase_deg - 360 * floor((phase_deg + 180) / 360)
    let pm_deg = 180 - abs(phase_wrapped)
    echo "ugf_hz = $&ugf_hz"
    echo "phase_deg = $&phase_deg"
    set ugf = $&ugf_hz
    if abs(final - 1) < 0.1
      echo "pm_deg = $&pm_deg"
    end
  end
end

* INNER LOOP, VG HELD
* The held circuit is powered up again, which lands on the same point only while the inner loop is
* below 1, so its figures are printed only when vref has stayed put.
if in_window eq 1
  if found eq 1
    let hold_gain = vg_op_v / vdd
    alter egfix gain = $&hold_gain
    alter rhold resistance = 1
    tran 10n 140u 0 10n
    linearize v(vref) v(ibnpre) v(ibncore) i(vinner) i(vpre)
    let dt = time[1] - time[0]
    let count = floor(window / dt)
    let early = floor(1u / dt)
    let tail = floor(count / 8)
    let first = floor(tinvolt / dt)
    let second = floor(tincurr / dt)
    let vref_held_v = mean(v(vref)[first - early, first])
    let shift_mv = abs(vref_held_v - $vref_op) * 1000
    echo "vref_held_shift_mv = $&shift_mv"
    if shift_mv < 1
      let drive = v(ibnpre)[first, first + count] - mean(v(ibnpre)[first - early, first])
      let back = v(ibncore)[first, first + count] - mean(v(ibncore)[first - early, first])
      let core = i(vinner)[second, second + count] - mean(i(vinner)[second - early, second])
      let pre = i(vpre)[second, second + count] - mean(i(vpre)[second - early, second])
      let tv_dc = -mean(back[count - tail, count]) / mean(drive[count - tail, count])
      let ti_dc = mean(core[count - tail, count]) / mean(pre[count - tail, count])
      let inner_dc = (tv_dc * ti_dc - 1) / (tv_dc + ti_dc + 2)
      echo "inner_dc = $&inner_dc"

      * inner return ratio at the amplifier loop's crossing
      let mid = time[0, count - 1] - time[0] + dt / 2
      let c = cos(2 * pi * $ugf * mid)
      let s = sin(2 * pi * $ugf * mid)
      let d_drive = drive[1, count] - drive[0, count - 1]
      let d_back = back[1, count] - back[0, count - 1]
      let d_core = core[1, count] - core[0, count - 1]
      let d_pre = pre[1, count] - pre[0, count - 1]
      let tv_x = -(mean(d_back * c) - j(mean(d_back * s))) / (mean(d_drive * c) - j(mean(d_drive * s)))
      let ti_x = (mean(d_core * c) - j(mean(d_core * s))) / (mean(d_pre * c) - j(mean(d_pre * s)))
      let inner_ugf = mag((tv_x * ti_x - 1) / (tv_x + ti_x + 2))
      echo "inner_ugf = $&inner_ugf"
    end
  end
end
.endc
.end
