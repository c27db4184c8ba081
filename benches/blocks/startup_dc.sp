startup_dc: ok and power-on thresholds over a slow supply sweep
.options method=gear reltol=1e-4

* SUPPLY
Vdda vdda 0 dc {vdd}
Vsupply vdda su_vdda 0
Vregsense vreg su_vreg 0

* CORE STAND-IN
Iibn vreg ibn 1.65u
Vvref vref_src 0 0.6
Rvref vref_src vref 100k
Rload vreg 0 120k
Bvg vg_src 0 V=v(vreg)-1
Rvg vg_src vg 1meg
Cvg vg vreg 2p

* ENABLE AT VHV
Een en_h 0 vhv 0 1

Xpre vdda vreg 0 ibn kick en_h braze_prereg
Xsu su_vdda su_vreg 0 vg ibn vref kick ok_h por_h en_h vhv braze_startup

.control
save all
op
let isu_vdda_ua = i(vsupply) * 1e6
let isu_vreg_ua = i(vregsense) * 1e6
print isu_vdda_ua isu_vreg_ua
let vhv_op = v(vhv)
let vreg_op = v(vreg)
let isu_ua = (i(vsupply) + i(vregsense)) * 1e6
let ok_op = v(ok_h)
let por_op = v(por_h)
let kick_on = v(xsu.kick_on)
print vhv_op vreg_op isu_ua ok_op por_op kick_on

alter @vdda[pwl] = [ 0 0 50u 2.5 250u 3.0 270u 3.6 280u 3.6 300u 3.0 500u 2.5 ]
tran 50n 500u
meas tran t_ok_rise when v(ok_h)=1.2 rise=1
meas tran ok_rise_v find v(vdda) at=t_ok_rise
meas tran t_ok_fall when v(ok_h)=1.2 fall=1 from=280u
meas tran ok_fall_v find v(vdda) at=t_ok_fall
meas tran t_por_rise when v(por_h)=1.0 rise=1
meas tran por_rise_v find v(vdda) at=t_por_rise
meas tran t_3v0 when v(vdda)=3.0 rise=1
meas tran t_3v6 when v(vdda)=3.59 rise=1
meas tran vhv_3v0 find v(vhv) at=t_3v0
meas tran vhv_3v6 find v(vhv) at=t_3v6
let ok_hyst_mv = (ok_rise_v - ok_fall_v) * 1000
print ok_rise_v ok_fall_v ok_hyst_mv por_rise_v vhv_3v0 vhv_3v6
.endc
.end
