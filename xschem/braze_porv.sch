v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vreg}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=por_in}
C {opin.sym} -400 -180 0 0 {name=p5 lab=por}
C {opin.sym} -400 -150 0 0 {name=p6 lab=absent_h}
T {VDDD-ABSENT DETECTOR} -60 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=nabs}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vreg}
T {tens of nA with vddd up, weaker than M2 from 0.65 V} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=nabs}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vddd}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {takes nabs low once vddd passes about 0.65 V} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=vreg}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=nabs}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=absb}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=absb}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=nabs}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=vreg}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=absb}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=absent_h}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=vreg}
T {drives the force gates of the up shifters} 890 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=absent_h}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=absb}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=vss}
T {VDDD-GOOD DELAY} 1140 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M7 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=c}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=vddd}
T {about 70 nA into C1, 1 to 2 us to the trip} 1290 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l29 lab=c}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=absent_h}
C {lab_pin.sym} 1220 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l32 lab=vss}
T {empties C1 while vddd is away} 1290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C1 w=10e-6 l=10e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l33 lab=c}
C {lab_pin.sym} 1200 330 0 1 {name=l34 lab=vss}
T {0.15 pF delay} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 1580 -100 0 0 {name=l36 lab=c}
C {lab_pin.sym} 1620 -70 0 1 {name=l37 lab=goodb}
C {lab_pin.sym} 1620 -100 0 1 {name=l38 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l39 lab=goodb}
C {lab_pin.sym} 1580 100 0 0 {name=l40 lab=c}
C {lab_pin.sym} 1620 130 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=M11 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 1980 -100 0 0 {name=l44 lab=goodb}
C {lab_pin.sym} 2020 -70 0 1 {name=l45 lab=good}
C {lab_pin.sym} 2020 -100 0 1 {name=l46 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 100 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l47 lab=good}
C {lab_pin.sym} 1980 100 0 0 {name=l48 lab=goodb}
C {lab_pin.sym} 2020 130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l50 lab=vss}
T {RESET JOIN} 2340 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=M13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l51 lab=vddd}
C {lab_pin.sym} 2380 -100 0 0 {name=l52 lab=por_in}
C {lab_pin.sym} 2420 -70 0 1 {name=l53 lab=porb}
C {lab_pin.sym} 2420 -100 0 1 {name=l54 lab=vddd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -100 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l55 lab=vddd}
C {lab_pin.sym} 2780 -100 0 0 {name=l56 lab=good}
C {lab_pin.sym} 2820 -70 0 1 {name=l57 lab=porb}
C {lab_pin.sym} 2820 -100 0 1 {name=l58 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l59 lab=porb}
C {lab_pin.sym} 2380 100 0 0 {name=l60 lab=por_in}
C {lab_pin.sym} 2420 130 0 1 {name=l61 lab=stack}
C {lab_pin.sym} 2420 100 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 100 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l63 lab=stack}
C {lab_pin.sym} 2780 100 0 0 {name=l64 lab=good}
C {lab_pin.sym} 2820 130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2820 100 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -100 0 0 {name=M17 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 1 {name=l67 lab=vddd}
C {lab_pin.sym} 3180 -100 0 0 {name=l68 lab=porb}
C {lab_pin.sym} 3220 -70 0 1 {name=l69 lab=por}
C {lab_pin.sym} 3220 -100 0 1 {name=l70 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 100 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 70 0 1 {name=l71 lab=por}
C {lab_pin.sym} 3180 100 0 0 {name=l72 lab=porb}
C {lab_pin.sym} 3220 130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 3220 100 0 1 {name=l74 lab=vss}
