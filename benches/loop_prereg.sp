Braze pre-regulator loop gain by Middlebrook injection at its sense input, normal mode
.include ../spice/braze_analog.sp
.include drivers.sp

vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels

* braze_analog taken apart at the pre-regulator sense input, which vreg drives
xprereg vdda vreg 0 ibn kick en_h sensein ibias braze_prereg
xref vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por vreg ibn kick en_h vg vg ibias braze_ref
vinject sense vreg dc 0 ac 0
iinject 0 sense dc 0 ac 0
* The sense input's share of the injected current is probed directly rather than taken as one less the
* driver's share.
vload sense sensein 0
cload vref 0 1p

* The whole reference has a zero-current state and a cold DC solve of it does not converge.
* The operating point is therefore taken by ngspice's transient op (optran): 60 us of power-up
* from all nodes at zero with the supplies switched on, kept as the point the AC analysis uses.
.options reltol=1e-5 gmin=1e-11

.control
optran 0 0 0 20n 60u 0
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
if vref_op_v > 0.55
  if vref_op_v < 0.65
    alter vinject acmag = 1
    ac dec 20 10 100meg
    let tv = -v(vreg) / v(sense)
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 20 10 100meg
    let ti = i(vinject) / i(vload)
    let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let dc_gain_db = loop_db[0]
    let tv_dc = real(ac1.tv[0])
    let ti_dc = real(ti[0])
    echo "tv_dc = $&tv_dc"
    echo "ti_dc = $&ti_dc"
    echo "dc_gain_db = $&dc_gain_db"
    meas ac ugf_hz when loop_db=0 fall=1
    meas ac phase_deg find loop_deg at=ugf_hz
    * margin = angle between T at the crossing and -1
    let phase_wrapped = phase_deg - 360 * floor((phase_deg + 180) / 360)
    let pm_deg = 180 - abs(phase_wrapped)
    let dc_phase_deg = loop_deg[0] - 360 * floor((loop_deg[0] + 180) / 360)
    echo "dc_phase_deg = $&dc_phase_deg"

    * A working regulator's return ratio is positive and above 1 at DC. Any other reading means a
    * wrong operating point or a wrong AC analysis after it, so no margin is printed.
    let dc_phase_abs = abs(dc_phase_deg)
    if dc_gain_db > 0
      if dc_phase_abs < 90
        echo "pm_deg = $&pm_deg"
      end
    end
  end
end
.endc
.end
