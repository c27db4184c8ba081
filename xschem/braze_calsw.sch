v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vg}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=x}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=y}
C {opin.sym} -600 -220 0 0 {name=p7 lab=inp}
C {opin.sym} -600 -190 0 0 {name=p8 lab=inn}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=hold}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=holdb}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=short}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=shortb}
T {HOLD SWITCH} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MHP l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=vg}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 20 -330 0 1 {name=l15 lab=out}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=vreg}
T {wide for Ron under 1/(3 gm2) at slow} 90 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MHN l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nmos half, 8u passes the low end of out} 90 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=l17 lab=vg}
C {lab_pin.sym} -20 -150 0 0 {name=l18 lab=holdb}
C {lab_pin.sym} 20 -120 0 1 {name=l19 lab=out}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MDP l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l21 lab=vg}
C {lab_pin.sym} 280 -300 0 0 {name=l22 lab=holdb}
C {lab_pin.sym} 320 -330 0 1 {name=l23 lab=vg}
C {lab_pin.sym} 320 -300 0 1 {name=l24 lab=vreg}
T {half-size dummies take back the channel charge} 390 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MDN l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy of MHN} 390 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -180 0 1 {name=l25 lab=vg}
C {lab_pin.sym} 280 -150 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 320 -120 0 1 {name=l27 lab=vg}
C {lab_pin.sym} 320 -150 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=CH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l29 lab=vreg}
C {lab_pin.sym} 600 -220 0 1 {name=l30 lab=vg}
T {2 pF to vreg} 660 -260 0 0 0.2 0.2 {}
T {INPUT SWITCHES} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MXN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l31 lab=inp}
C {lab_pin.sym} -20 150 0 0 {name=l32 lab=shortb}
C {lab_pin.sym} 20 180 0 1 {name=l33 lab=x}
C {lab_pin.sym} 20 150 0 1 {name=l34 lab=vss}
T {inp on x} 90 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 270 0 0 {name=MXP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos half, minimum size: no DC current} 90 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=inp}
C {lab_pin.sym} -20 270 0 0 {name=l36 lab=short}
C {lab_pin.sym} 20 240 0 1 {name=l37 lab=x}
C {lab_pin.sym} 20 270 0 1 {name=l38 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MYN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l39 lab=inp}
C {lab_pin.sym} 280 150 0 0 {name=l40 lab=short}
C {lab_pin.sym} 320 180 0 1 {name=l41 lab=y}
C {lab_pin.sym} 320 150 0 1 {name=l42 lab=vss}
T {inp on y} 390 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 270 0 0 {name=MYP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos half, minimum size} 390 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 300 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 280 270 0 0 {name=l44 lab=shortb}
C {lab_pin.sym} 320 240 0 1 {name=l45 lab=y}
C {lab_pin.sym} 320 270 0 1 {name=l46 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MNN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 580 150 0 0 {name=l48 lab=vreg}
C {lab_pin.sym} 620 180 0 1 {name=l49 lab=y}
C {lab_pin.sym} 620 150 0 1 {name=l50 lab=vss}
T {always on, matches the inp path} 690 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 270 0 0 {name=MNP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos half, minimum size} 690 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 300 0 1 {name=l51 lab=inn}
C {lab_pin.sym} 580 270 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 620 240 0 1 {name=l53 lab=y}
C {lab_pin.sym} 620 270 0 1 {name=l54 lab=vreg}
