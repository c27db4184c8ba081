prereg_dc: vreg over load and supply, ideal ibn
.options method=gear reltol=1e-5

* SUPPLY AND ENABLE
Vdda vdda 0 {vdd}
Vctl ctl 0 1
Ben en_h 0 V=(v(vdda)-0.7)*v(ctl)

* CORE STAND-IN AND LOAD
Iibn vreg ibn 1.65u
Iload vreg 0 22u
Roff vreg 0 1e12

Xdut vdda vreg 0 ibn kick en_h vreg ibias braze_prereg

* The working point is the only one with both npn conducting; without node sets the solver can stop short of it.
.nodeset v(vreg)=2.43 v(xdut.b)=1.11 v(xdut.e)=0.45 v(xdut.eb)=0.5 v(xdut.ca)=1.6 v(xdut.cb)=1.6 v(xdut.g)={vdd-0.8}

.control
op
let vreg_op = v(vreg)
let iown_ua = (-i(vdda) - 22u - 1.65u) * 1e6
let vg_op = v(xdut.g)
let b_op = v(xdut.b)
let ibn_op = v(ibn)
print vreg_op iown_ua vg_op b_op ibn_op

* LOAD SWEEP AT EACH SUPPLY
alter vdda dc = 3.0
dc iload 30u 5u -1u
let lo = vecmin(v(vreg))
let hi = vecmax(v(vreg))
alter vdda dc = 3.3
dc iload 30u 5u -1u
let lo = vecmin(v(vreg))
let hi = vecmax(v(vreg))
alter vdda dc = 3.6
dc iload 30u 5u -1u
let lo = vecmin(v(vreg))
let hi = vecmax(v(vreg))

let vreg_min = dc1.lo
if dc2.lo < vreg_min
  let vreg_min = dc2.lo
end
if dc3.lo < vreg_min
  let vreg_min = dc3.lo
end
let vreg_max = dc1.hi
if dc2.hi > vreg_max
  let vreg_max = dc2.hi
end
if dc3.hi > vreg_max
  let vreg_max = dc3.hi
end
let line_mv = (dc3.hi - dc1.hi) * 1000
let load_mv = (dc2.hi - dc2.lo) * 1000
print vreg_min vreg_max line_mv load_mv

* DISABLED, RESISTIVE LOAD
alter vctl dc = 0
alter iload dc = 0
alter iibn dc = 0
alter roff = 200k
alter vdda dc = 3.6
op
let vreg_off_v = v(vreg)
let vgd_pass_off_v = v(xdut.g) - v(vreg)
let iown_off_ua = -i(vdda) * 1e6
print vreg_off_v vgd_pass_off_v iown_off_ua
.endc
.end
