startup_ramp: power-up from all nodes at zero with core, pre-regulator and start-up
.param tramp=1u
* 1 TOhm from every node to ground: without it the run at ss with bcs passives stopped on 'timestep
* too small' at Q1a as the core started
.options method=gear reltol=1e-4 rshunt=1e12

* SUPPLY RAMP THROUGH 10 OHM
Vsource src 0 pwl(0 0 {tramp} {vdd})
Rsource src vdda 10

* ENABLE STEPS TO VHV
Vstep step 0 pwl(0 0 200n 0 210n 1)
Ben en_h 0 V=v(vhv)*v(step)

* CURRENT SENSES
Vsense_su vdda su_vdda 0
Vsense_pre vdda pre_vdda 0
Vsense_core vreg core_vreg 0
Vsense_ibn core_ibn ibn 0
Vsense_kick su_kick kick 0
Vsense_vg vg su_vg 0

* AMPLIFIER STAND-IN
* Gain 1000 around vreg - 1 V, output clamped to the rails and driven through a 1 MOhm / 10 pF pole.
Bamp amp 0 V=max(0, min(v(vreg), v(vreg) - 1 + 1000 * (v(x) - v(y))))
Ramp amp vg 1meg
Cpole vg vreg 10p
Chold vg vreg 2p
Riptat iptat 0 200k
Rload vreg 0 190k
Cvref vref 0 1p

Xcore core_vreg 0 vg x y vref core_ibn iptat braze_core
Xpre pre_vdda vreg 0 ibn kick en_h vreg ibias braze_prereg
Xsu su_vdda vreg 0 su_vg ibn vref y su_kick ok_h por_h en_h vhv ibias braze_startup

.control
save src vdda vreg vref vg ok_h por_h vhv en_h ibn kick x y i(vsense_su) i(vsense_pre) i(vsense_core) i(vsense_ibn) i(vsense_kick) i(vsense_vg) xsu.kick_on xsu.nrun
tran 10n 30u
let tstop = time[length(time) - 1] - 1n
let vdd_set = v(src)[length(time) - 1]
meas tran t_top when v(src)=vdd_set cross=1
let t3 = t_top * 3.0 / vdd_set
meas tran t_ok when v(ok_h)=1.2 rise=1
let t_ok_us = (t_ok - t3) * 1e6
meas tran t_kick_off when v(xsu.kick_on)=1.0 fall=last
let t_kick_off_us = (t_kick_off - t3) * 1e6
meas tran vref_v find v(vref) at=tstop
meas tran vreg_v find v(vreg) at=tstop
meas tran vreg_peak max v(vreg)
meas tran vg_v find v(vg) at=tstop
meas tran vhv_v find v(vhv) at=tstop
meas tran ok_v find v(ok_h) at=tstop
meas tran por_v find v(por_h) at=tstop
meas tran isu find i(vsense_su) at=tstop
meas tran ipre find i(vsense_pre) at=tstop
meas tran icore find i(vsense_core) at=tstop
meas tran iibn find i(vsense_ibn) at=tstop
meas tran ikick find i(vsense_kick) at=tstop
meas tran ikick_max max i(vsense_kick)
meas tran ivg find i(vsense_vg) at=tstop
meas tran ivg_max max i(vsense_vg)
let isu_ua = isu * 1e6
let ipre_ua = ipre * 1e6
let icore_ua = icore * 1e6
let ibn_ua = iibn * 1e6
let ikick_ua = ikick * 1e6
let ikick_max_ua = ikick_max * 1e6
let ivg_na = ivg * 1e9
let ivg_max_ua = ivg_max * 1e6
print t_ok_us
print t_kick_off_us
print vref_v
print vreg_v
print vreg_peak
print vg_v
print vhv_v
print ok_v
print por_v
print isu_ua
print ipre_ua
print icore_ua
print ibn_ua
print ikick_ua
print ikick_max_ua
print ivg_na
print ivg_max_ua
.endc
.end
