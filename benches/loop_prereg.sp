Braze pre-regulator loop gain by Middlebrook injection at its sense input, read from step responses after power-up
.include ../spice/braze_analog.sp
.include drivers.sp

.param t0=1u tramp=1u tvolt=60u tcurr=80u window=20u vstep=1m istep=100n

* SUPPLIES
vsupply vdda_source 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
rsupply vdda_source vdda 2
vlogic vddd_source 0 pwl(0 0 0.5u {vddd})
rlogic vddd_source vddd 2
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

* braze_analog taken apart at the pre-regulator sense input, which vreg drives
xprereg vdda vreg 0 ibn kick en_h sensein ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibn kick en_h vg vg ibias braze_ref
cw_vreg vreg 0 30f
cw_ibn ibn 0 10f
cw_ibias ibias 0 10f
cw_kick kick 0 10f
cw_en_h en_h 0 10f
cload vref 0 1p

* INJECTION
* ngspice's AC analysis after a transient operating point takes the npn13G2 (VBIC) conductances from
* the last time step of that transient, each with its capacitances times the integration coefficient
* added, so the loop is read here from a voltage step and a current step in the transient itself.
vinject sense vreg pwl(0 0 {tvolt} 0 {tvolt+10n} {vstep})
iinject 0 sense pwl(0 0 {tcurr} 0 {tcurr+10n} {istep})
vload sense sensein 0

.options method=gear reltol=2e-5 gmin=1e-11 klu
.tran 2n {tcurr+window} 0 2n

.csparam tvolt={tvolt} tcurr={tcurr} window={window}

.control
save v(vref) v(vreg) v(sense) i(vinject) i(vload)
run
linearize v(vref) v(vreg) v(sense) i(vinject) i(vload)
let dt = time[1] - time[0]
let count = floor(window / dt)
let early = floor(1u / dt)
let tail = floor(count / 8)
let first = floor(tvolt / dt)
let second = floor(tcurr / dt)
let vref_op_v = mean(v(vref)[first - early, first])
echo "vref_op_v = $&vref_op_v"

* STEP RESPONSES
* sense and vreg after the voltage step, and the injected current's two shares after the current step
let drive = v(sense)[first, first + count] - mean(v(sense)[first - early, first])
let back = v(vreg)[first, first + count] - mean(v(vreg)[first - early, first])
let driver = i(vinject)[second, second + count] - mean(i(vinject)[second - early, second])
let load = i(vload)[second, second + count] - mean(i(vload)[second - early, second])

* RETURN RATIO AGAINST FREQUENCY
* Each waveform's spectrum is the Fourier sum of its increments, taken as flat after the window, so the
* injected edge's own shape cancels in the ratios Tv = -vreg / sense and Ti = i(vinject) / i(vload).
let mid = time[0, count - 1] - time[0] + dt / 2
let d_drive = drive[1, count] - drive[0, count - 1]
let d_back = back[1, count] - back[0, count - 1]
let d_driver = driver[1, count] - driver[0, count - 1]
let d_load = load[1, count] - load[0, count - 1]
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
  let ti_k = (mean(d_driver * c) - j(mean(d_driver * s))) / (mean(d_load * c) - j(mean(d_load * s)))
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

* DC FROM THE SETTLED STEPS
let tv_dc = -mean(back[count - tail, count]) / mean(drive[count - tail, count])
let ti_dc = mean(driver[count - tail, count]) / mean(load[count - tail, count])
let dc_return = (tv_dc * ti_dc - 1) / (tv_dc + ti_dc + 2)
echo "tv_dc = $&tv_dc"
echo "ti_dc = $&ti_dc"
echo "dc_return = $&dc_return"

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

* A working regulator's return ratio is positive and above 1 at DC. Any other reading, or no crossing
* in the grid, means a wrong operating point or a wrong measurement, so no margin is printed.
if vref_op_v > 0.55
  if vref_op_v < 0.65
    if found eq 1
      let phase_wrapped = phase_deg - 360 * floor((phase_deg + 180) / 360)
      let pm_deg = 180 - abs(phase_wrapped)
      echo "ugf_hz = $&ugf_hz"
      echo "phase_deg = $&phase_deg"
      if dc_return > 1
        echo "pm_deg = $&pm_deg"
      end
    end
  end
end
.endc
.end
