v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=iptat}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=in}
C {opin.sym} -600 -280 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=cal}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=calb}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=rst}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=rstb}
T {SUPPLY GATE AND LOAD BIAS} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MH l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vreg}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=calb}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vc}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vreg}
T {on only while cal is high} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=vc}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vreg}
T {load bias on vc, so the loads follow vreg} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MBN l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=iptat}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {an eighth of the iptat diode, about 0.2 uA, so vreg hardly moves when cal rises} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=calb}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=vss}
T {holds out low while off} 90 40 0 0 0.2 0.2 {}
T {INPUT CAPACITOR} 0 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CIN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=a}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=in}
T {54 fF, top plate on the gate} 90 290 0 0 0.2 0.2 {}
T {AUTO-ZEROED STAGE} 400 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=ML1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l19 lab=vc}
C {lab_pin.sym} 380 -400 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 420 -370 0 1 {name=l21 lab=b}
C {lab_pin.sym} 420 -400 0 1 {name=l22 lab=vreg}
T {copies of MB} 490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -250 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l23 lab=b}
C {lab_pin.sym} 380 -250 0 0 {name=l24 lab=a}
C {lab_pin.sym} 420 -220 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=l26 lab=vss}
T {nmos input, so a vreg step does not move the trip} 490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MZN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l27 lab=a}
C {lab_pin.sym} 380 -100 0 0 {name=l28 lab=rz}
C {lab_pin.sym} 420 -70 0 1 {name=l29 lab=b}
C {lab_pin.sym} 420 -100 0 1 {name=l30 lab=vss}
T {shorts a to b until rz falls} 490 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=MZD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l31 lab=a}
C {lab_pin.sym} 380 50 0 0 {name=l32 lab=rzd}
C {lab_pin.sym} 420 80 0 1 {name=l33 lab=a}
C {lab_pin.sym} 420 50 0 1 {name=l34 lab=vss}
T {a little over half of MZN, because it turns on after MZN is off} 490 40 0 0 0.2 0.2 {}
T {GAIN STAGES} 900 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=ML2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l35 lab=vc}
C {lab_pin.sym} 880 -400 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 920 -370 0 1 {name=l37 lab=c}
C {lab_pin.sym} 920 -400 0 1 {name=l38 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -250 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l39 lab=c}
C {lab_pin.sym} 880 -250 0 0 {name=l40 lab=b}
C {lab_pin.sym} 920 -220 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 920 -250 0 1 {name=l42 lab=vss}
T {as MN1, so b rests near its trip} 990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=ML3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l43 lab=vc}
C {lab_pin.sym} 880 -100 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 920 -70 0 1 {name=l45 lab=out}
C {lab_pin.sym} 920 -100 0 1 {name=l46 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 50 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l47 lab=out}
C {lab_pin.sym} 880 50 0 0 {name=l48 lab=c}
C {lab_pin.sym} 920 80 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 920 50 0 1 {name=l50 lab=vss}
T {drives the down shifter} 990 40 0 0 0.2 0.2 {}
T {AUTO-ZERO RELEASE} 1400 -560 0 0 0.2 0.2 {}
T {The first stage steps as rst falls, so the auto-zero opens about 30 ns later and stores the step.} 1400 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MDP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l51 lab=vc}
C {lab_pin.sym} 1380 -400 0 0 {name=l52 lab=rstb}
C {lab_pin.sym} 1420 -370 0 1 {name=l53 lab=r1}
C {lab_pin.sym} 1420 -400 0 1 {name=l54 lab=vreg}
T {minimum size} 1490 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -250 0 0 {name=MDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 1 {name=l55 lab=r1}
C {lab_pin.sym} 1380 -250 0 0 {name=l56 lab=rstb}
C {lab_pin.sym} 1420 -220 0 1 {name=l57 lab=r0}
C {lab_pin.sym} 1420 -250 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MDS l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l59 lab=r0}
C {lab_pin.sym} 1380 -100 0 0 {name=l60 lab=iptat}
C {lab_pin.sym} 1420 -70 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l62 lab=vss}
T {starves the fall of r1 to about 0.2 uA, for about 30 ns} 1490 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 0 0 {name=MEP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=l65 lab=vc}
C {lab_pin.sym} 1880 -400 0 0 {name=l66 lab=r1}
C {lab_pin.sym} 1920 -370 0 1 {name=l67 lab=r2}
C {lab_pin.sym} 1920 -400 0 1 {name=l68 lab=vreg}
T {minimum size inverters} 1990 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -250 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -280 0 1 {name=l69 lab=r2}
C {lab_pin.sym} 1880 -250 0 0 {name=l70 lab=r1}
C {lab_pin.sym} 1920 -220 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1920 -250 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=MFP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l73 lab=vc}
C {lab_pin.sym} 1880 -100 0 0 {name=l74 lab=r2}
C {lab_pin.sym} 1920 -70 0 1 {name=l75 lab=rz}
C {lab_pin.sym} 1920 -100 0 1 {name=l76 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 50 0 0 {name=MFN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 1 {name=l77 lab=rz}
C {lab_pin.sym} 1880 50 0 0 {name=l78 lab=r2}
C {lab_pin.sym} 1920 80 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1920 50 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 200 0 0 {name=MGP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l81 lab=vc}
C {lab_pin.sym} 1880 200 0 0 {name=l82 lab=rz}
C {lab_pin.sym} 1920 230 0 1 {name=l83 lab=rzd}
C {lab_pin.sym} 1920 200 0 1 {name=l84 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 350 0 0 {name=MGN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 320 0 1 {name=l85 lab=rzd}
C {lab_pin.sym} 1880 350 0 0 {name=l86 lab=rz}
C {lab_pin.sym} 1920 380 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1920 350 0 1 {name=l88 lab=vss}
T {OFF-STATE PULL-DOWNS} 2400 -560 0 0 0.2 0.2 {}
T {Every inner node has a path to vss while cal is low. Left floating, they stopped the solver as cal rose.} 2400 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=MPVC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size} 2490 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -430 0 1 {name=l89 lab=vc}
C {lab_pin.sym} 2380 -400 0 0 {name=l90 lab=calb}
C {lab_pin.sym} 2420 -370 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2420 -400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -250 0 0 {name=MPA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 1 {name=l93 lab=a}
C {lab_pin.sym} 2380 -250 0 0 {name=l94 lab=calb}
C {lab_pin.sym} 2420 -220 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 -250 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=MPB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l97 lab=b}
C {lab_pin.sym} 2380 -100 0 0 {name=l98 lab=calb}
C {lab_pin.sym} 2420 -70 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2420 -100 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 50 0 0 {name=MPC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l101 lab=c}
C {lab_pin.sym} 2380 50 0 0 {name=l102 lab=calb}
C {lab_pin.sym} 2420 80 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2420 50 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MPR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l105 lab=r2}
C {lab_pin.sym} 2380 200 0 0 {name=l106 lab=calb}
C {lab_pin.sym} 2420 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 350 0 0 {name=MPRZ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 320 0 1 {name=l109 lab=rz}
C {lab_pin.sym} 2380 350 0 0 {name=l110 lab=calb}
C {lab_pin.sym} 2420 380 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 500 0 0 {name=MPRZD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l113 lab=rzd}
C {lab_pin.sym} 2380 500 0 0 {name=l114 lab=calb}
C {lab_pin.sym} 2420 530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l116 lab=vss}
