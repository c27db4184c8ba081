prereg_ac: supply rejection and loop gain, ideal ibn and load
.options method=gear reltol=1e-5

* SUPPLY AND ENABLE
Vdda vdda 0 dc {vdd} ac 1
Ben en_h 0 V=v(vdda)-0.7

* CLOSED LOOP
Iibn vreg ibn 1.65u
Iload vreg 0 22u
Xdut vdda vreg 0 ibn kick en_h vreg ibias braze_prereg

* OPEN LOOP
* A large L closes the loop at DC and a large C injects the test signal at sense.
Vdda2 vdda2 0 dc {vdd}
Ben2 en_h2 0 V=v(vdda2)-0.7
Iibn2 vo ibn2 1.65u
Iload2 vo 0 22u
Xopen vdda2 vo 0 ibn2 kick2 en_h2 vi ibias2 braze_prereg
Lbreak vo vi 1e6
Cinject vi inj 1
Vinject inj 0 dc 0 ac 1

* The working point is the only one with both npn conducting; without node sets the solver can stop short of it.
.nodeset v(vreg)=2.43 v(xdut.b)=1.11 v(xdut.e)=0.45 v(xdut.eb)=0.5 v(xdut.ca)=1.6 v(xdut.cb)=1.6 v(xdut.g)={vdd-0.8}
.nodeset v(vo)=2.43 v(xopen.b)=1.11 v(xopen.e)=0.45 v(xopen.eb)=0.5 v(xopen.ca)=1.6 v(xopen.cb)=1.6 v(xopen.g)={vdd-0.8}

.control
save vreg vdda vo vi xdut.g
op
let vreg_op = v(vreg)
print vreg_op

* LIGHT, TYPICAL AND FULL LOAD
alter iload dc = 5u
alter iload2 dc = 5u
ac dec 40 1 1e9
let rej = -db(v(vreg)/v(vdda))
meas ac psrr_db min rej from=1 to=1e4
let loop = -v(vo)/v(vi)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_ph at=ugf
let pm = 180 + phase

alter iload dc = 22u
alter iload2 dc = 22u
ac dec 40 1 1e9
let rej = -db(v(vreg)/v(vdda))
meas ac psrr_db min rej from=1 to=1e4
let loop = -v(vo)/v(vi)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_ph at=ugf
let pm = 180 + phase

alter iload dc = 40u
alter iload2 dc = 40u
ac dec 40 1 1e9
let rej = -db(v(vreg)/v(vdda))
meas ac psrr_db min rej from=1 to=1e4
let loop = -v(vo)/v(vi)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_ph at=ugf
let pm = 180 + phase

let psrr_light_db = ac1.psrr_db
let psrr_full_db = ac3.psrr_db
let psrr_prereg_db = ac1.psrr_db
if ac2.psrr_db < psrr_prereg_db
  let psrr_prereg_db = ac2.psrr_db
end
if ac3.psrr_db < psrr_prereg_db
  let psrr_prereg_db = ac3.psrr_db
end
let pm_light_deg = ac1.pm
let pm_full_deg = ac3.pm
let pm_deg = ac1.pm
if ac2.pm < pm_deg
  let pm_deg = ac2.pm
end
if ac3.pm < pm_deg
  let pm_deg = ac3.pm
end
let ugf_light_hz = ac1.ugf
let ugf_hz = ac3.ugf
print psrr_prereg_db pm_deg ugf_hz pm_light_deg ugf_light_hz pm_full_deg psrr_light_db psrr_full_db
.endc
.end
