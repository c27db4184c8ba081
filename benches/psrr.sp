Braze supply rejection from vdda to vref, normal mode
.include ../spice/braze_analog.sp
.include drivers.sp

vsupply vdda 0 dc {vdd} ac 1
vlogic vddd 0 {vddd}
ren vddd en 1k
xlevels vddd 0 hold short cal rst s h m0 m1 m2 m3 m4 braze_normal_levels
xanalog vdda vddd 0 en hold short cal rst s h m0 m1 m2 m3 m4 vref cmp ok por braze_analog
cload vref 0 1p

* The whole reference has a zero-current state and a cold DC solve of it does not converge.
* The operating point is therefore taken by ngspice's transient op (optran): 60 us of power-up
* from all nodes at zero with the supplies switched on, kept as the point the AC analysis uses.
.options reltol=1e-5 gmin=1e-11

.control
optran 0 0 0 20n 60u 0
op
let vref_op_v = v(vref)
let vreg_op_v = v(xanalog.vreg)
echo "vref_op_v = $&vref_op_v"
echo "vreg_op_v = $&vreg_op_v"

* A false operating point (the zero-current state) would read a very high rejection. The row
* psrr_vref_op judges vref_op_v, so the rejection is written at whatever point the power-up reached.
ac dec 20 1 10meg
set wr_singlescale
set wr_vecnames
let vref = v(vref)
let vreg = v(xanalog.vreg)
let core = v(vref) / v(xanalog.vreg)
wrdata psrr.txt vref vreg core
.endc
.end
