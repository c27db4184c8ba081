prereg_ac: supply rejection and loop gain, ideal ibn
.options method=gear reltol=1e-4

* SUPPLY AND ENABLE
Vdda vdda 0 dc {vdd} ac 1
Ben en_h 0 V=v(vdda)-0.7

* CLOSED LOOP
Iibn vreg ibn 1.65u
Iload vreg 0 22u
Xdut vdda vreg 0 ibn kick en_h braze_prereg

* OPEN LOOP
* The loop closes inside the cell, so the copy below has the level shift top on its own pin.
* A large L closes the loop at DC and a large C injects the test signal.
Vdda2 vdda2 0 dc {vdd}
Ben2 en_h2 0 V=v(vdda2)-0.7
Iibn2 vo ibn2 1.65u
Iload2 vo 0 22u
Xopen vdda2 vo 0 ibn2 kick2 en_h2 vi braze_prereg_open
Lbreak vo vi 1e6
Cinject vi inj 1
Vinject inj 0 dc 0 ac 1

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

alter iload dc = 30u
alter iload2 dc = 30u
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

.subckt braze_prereg_open vdda vreg vss ibn kick en_h sense
XM1 kick kick vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM2 va kick vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM3 cs kick tail vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM4 cs kick tail vss sg13_hv_nmos w=4u l=2u ng=1 m=1
XM5 tail en_h vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XR1 ibn rb1 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR2 rb1 rb2 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR3 rb2 rb3 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR4 rb3 rb4 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR5 rb4 rb5 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR6 rb5 rb6 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR7 rb6 kick vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR8 sense rs1 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR9 rs1 rs2 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR10 rs2 rs3 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR11 rs3 rs4 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR12 rs4 rs5 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR13 rs5 rs6 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR14 rs6 rs7 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR15 rs7 rs8 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR16 rs8 rs9 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR17 rs9 rs10 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR18 rs10 rs11 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR19 rs11 rs12 vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XR20 rs12 va vss rppd w=0.5e-6 l=100e-6 m=1 b=0
XM6 vdda va cs vss sg13_hv_nmos w=6u l=1u ng=1 m=1
XM7 g ibn cs vss sg13_hv_nmos w=6u l=1u ng=1 m=1
XC3 ibn vss cap_cmim w=20e-6 l=20e-6 m=1
XC1 sense va cap_cmim w=16e-6 l=16e-6 m=1
XM8 g g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM9 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM10 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM11 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM12 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM13 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM14 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM15 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM16 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM17 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM18 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM19 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM20 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM21 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM22 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM23 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM24 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM25 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM26 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM27 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XM28 vreg g vdda vdda sg13_hv_pmos w=1.2u l=0.6u ng=1 m=1
XC2 vreg vss cap_cmim w=58e-6 l=58e-6 m=1
.ends
.end
