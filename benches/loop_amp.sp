Braze amplifier loop gain by Middlebrook injection at the mirror gate vg, and the inner vreg loop through ibn, normal mode
.include ../spice/braze_analog.sp
.include drivers.sp

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

* braze_analog taken apart at vg (servo side: hold switch and Chold) and at ibn (core leg into the pre-regulator)
xprereg vdda vreg 0 ibnpre kick en_h vreg ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibncore kick en_h vgservo vgcore ibias braze_ref
cw_vreg vreg 0 30f
cw_ibn ibnpre 0 10f
cw_ibias ibias 0 10f
cw_kick kick 0 10f
cw_en_h en_h 0 10f
cload vref 0 1p

* INJECTION
vinject vgcore vgservo dc 0 ac 0
iinject 0 vgcore dc 0 ac 0
vinner ibnpre ibncore dc 0 ac 0
iinner 0 ibnpre dc 0 ac 0

* VG HOLD
* Open (1 TOhm) while the operating point is found, then shorted to vg's own level for the inner loop.
* Held against vreg instead, the amplifier's output current into the hold moves vreg and vref by 35 to 42 mV.
rhold vgcore vgfix 1e12
vgfix vgfix 0 dc 0

* The whole reference has a zero-current state and a cold DC solve of it does not converge.
* The operating point is therefore taken by ngspice's transient op (optran): 60 us of power-up
* from all nodes at zero with the supplies switched on, kept as the point the AC analysis uses.
.options reltol=1e-5 gmin=1e-11

.control
optran 0 0 0 20n 60u 0
op
let vref_op_v = v(vref)
let vg_op_v = v(vgcore)
alter vgfix dc = vg_op_v
echo "vref_op_v = $&vref_op_v"
if vref_op_v > 0.55
  if vref_op_v < 0.65

    * AMPLIFIER LOOP
    * The mirrors and Chold take vg against vreg, so the injected voltage is read against vreg as well.
    * Read against ground, the return ratio also holds vreg's path through the output stage and the
    * mirrors (out to vreg at about 19 nA/V), which is regenerative with vg fixed to ground and puts a
    * pole in the right half-plane; read against vreg, that path is part of the loop.
    alter vinject acmag = 1
    ac dec 20 10 100meg
    let tv = -(v(vgservo) - v(vreg)) / (v(vgcore) - v(vreg))
    let tv_ground = -v(vgservo) / v(vgcore)
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 20 10 100meg
    let ti = i(vinject) / (1 - i(vinject))
    let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
    let loop_ground = (ac1.tv_ground * ti - 1) / (ac1.tv_ground + ti + 2)
    let dc_return = real(loop[0])
    let dc_return_ground = real(loop_ground[0])
    echo "dc_return = $&dc_return"
    echo "dc_return_ground = $&dc_return_ground"
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let dc_gain_db = loop_db[0]
    echo "dc_gain_db = $&dc_gain_db"
    meas ac ugf_hz when loop_db=0 fall=1
    set ugf = $&ugf_hz
    meas ac phase_deg find loop_deg at=ugf_hz
    let dc_phase_deg = loop_deg[0]
    echo "dc_phase_deg = $&dc_phase_deg"
    let pm_deg = 180 + phase_deg
    let dc_phase_abs = abs(dc_phase_deg)
    if dc_return > 1
      if dc_phase_abs < 90
        echo "pm_deg = $&pm_deg"
      end
    end

    * INNER LOOP, VG HELD
    * The held circuit is solved again from power-up, which lands on the same point only while the
    * inner loop is below 1, so its figures are printed only when vref has stayed put.
    alter iinject acmag = 0
    alter rhold resistance = 1
    op
    let vref_held_v = v(vref)
    let shift_mv = abs(vref_held_v - op1.vref_op_v) * 1000
    echo "vref_held_shift_mv = $&shift_mv"
    if shift_mv < 1
      alter vinner acmag = 1
      ac dec 20 10 100meg
      let tv_inner = -v(ibncore) / v(ibnpre)
      alter vinner acmag = 0
      alter iinner acmag = 1
      ac dec 20 10 100meg
      let ti_inner = i(vinner) / (1 - i(vinner))
      let inner = (ac3.tv_inner * ti_inner - 1) / (ac3.tv_inner + ti_inner + 2)
      let inner_mag = mag(inner)
      * signed return ratio at 10 Hz; below zero the vreg-ibn loop is regenerative
      let inner_dc = real(inner[0])
      echo "inner_dc = $&inner_dc"
      meas ac inner_ugf find inner_mag at=$ugf
    end
  end
end
.endc
.end
