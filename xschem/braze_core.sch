v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vreg}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vg}
C {opin.sym} -600 -310 0 0 {name=p4 lab=x}
C {opin.sym} -600 -280 0 0 {name=p5 lab=y}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vref}
C {opin.sym} -600 -220 0 0 {name=p7 lab=ibn}
C {opin.sym} -600 -190 0 0 {name=p8 lab=iptat}
T {MIRRORS M1 to M6} 0 -560 0 0 0.2 0.2 {}
T {8u/8u for matching, vsg near 1.0 V} 0 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1A l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {leg to x} 90 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -370 0 1 {name=l9 lab=md1}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 20 -430 0 1 {name=l11 lab=vreg}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 90 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -250 0 1 {name=l13 lab=x}
C {lab_pin.sym} -20 -280 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 20 -310 0 1 {name=l15 lab=md1}
C {lab_pin.sym} 20 -280 0 1 {name=l16 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=M2A l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {leg to y} 350 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -370 0 1 {name=l17 lab=md2}
C {lab_pin.sym} 240 -400 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 280 -430 0 1 {name=l19 lab=vreg}
C {lab_pin.sym} 280 -400 0 1 {name=l20 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -280 0 0 {name=MC2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 350 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -250 0 1 {name=l21 lab=y}
C {lab_pin.sym} 240 -280 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 280 -310 0 1 {name=l23 lab=md2}
C {lab_pin.sym} 280 -280 0 1 {name=l24 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -400 0 0 {name=M3A l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {leg to vref} 610 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -370 0 1 {name=l25 lab=md3}
C {lab_pin.sym} 500 -400 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 540 -430 0 1 {name=l27 lab=vreg}
C {lab_pin.sym} 540 -400 0 1 {name=l28 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -280 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 610 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -250 0 1 {name=l29 lab=vref}
C {lab_pin.sym} 500 -280 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 540 -310 0 1 {name=l31 lab=md3}
C {lab_pin.sym} 540 -280 0 1 {name=l32 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -400 0 0 {name=M4A l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {leg to vref} 870 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -370 0 1 {name=l33 lab=md4}
C {lab_pin.sym} 760 -400 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 800 -430 0 1 {name=l35 lab=vreg}
C {lab_pin.sym} 800 -400 0 1 {name=l36 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -280 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 870 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -250 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 760 -280 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 800 -310 0 1 {name=l39 lab=md4}
C {lab_pin.sym} 800 -280 0 1 {name=l40 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -400 0 0 {name=M5A l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ibn leg} 1130 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -370 0 1 {name=l41 lab=md5}
C {lab_pin.sym} 1020 -400 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 1060 -430 0 1 {name=l43 lab=vreg}
C {lab_pin.sym} 1060 -400 0 1 {name=l44 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=MC5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1130 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -250 0 1 {name=l45 lab=ibn}
C {lab_pin.sym} 1020 -280 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 1060 -310 0 1 {name=l47 lab=md5}
C {lab_pin.sym} 1060 -280 0 1 {name=l48 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=M6A l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {iptat leg} 1390 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -370 0 1 {name=l49 lab=md6}
C {lab_pin.sym} 1280 -400 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 1320 -430 0 1 {name=l51 lab=vreg}
C {lab_pin.sym} 1320 -400 0 1 {name=l52 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -280 0 0 {name=MC6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode} 1390 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -250 0 1 {name=l53 lab=iptat}
C {lab_pin.sym} 1280 -280 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1320 -310 0 1 {name=l55 lab=md6}
C {lab_pin.sym} 1320 -280 0 1 {name=l56 lab=vreg}
T {cascodes 8u/2u keep the ratio over the 0.2 V spread of x, y and vref} 0 -200 0 0 0.2 0.2 {}
T {CASCODE BIAS} -600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 40 0 0 {name=MB1 l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l57 lab=nb}
C {lab_pin.sym} -620 40 0 0 {name=l58 lab=vg}
C {lab_pin.sym} -580 10 0 1 {name=l59 lab=vreg}
C {lab_pin.sym} -580 40 0 1 {name=l60 lab=vreg}
T {quarter leg} -510 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 160 0 0 {name=MB2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long nmos diode, mirrors the quarter leg} -510 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 130 0 1 {name=l61 lab=nb}
C {lab_pin.sym} -620 160 0 0 {name=l62 lab=nb}
C {lab_pin.sym} -580 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -580 160 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 160 0 0 {name=MB3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of MB2 into the cascode diode} -290 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -360 130 0 1 {name=l65 lab=vcp}
C {lab_pin.sym} -400 160 0 0 {name=l66 lab=nb}
C {lab_pin.sym} -360 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -360 160 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 40 0 0 {name=MB4 l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -360 70 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} -400 40 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} -360 10 0 1 {name=l71 lab=vreg}
C {lab_pin.sym} -360 40 0 1 {name=l72 lab=vreg}
T {weak diode sets 0.4 V on the mirrors} -290 30 0 0 0.2 0.2 {}
T {Q1 EIGHT UNITS} 0 20 0 0 0.2 0.2 {}
T {self-heating stays on: with selft=0 the model leaves its thermal node with no path, which stopped the solver at control edges} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 90 0 1 {name=l73 lab=q1}
C {lab_pin.sym} -20 120 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 20 150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 120 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 90 0 1 {name=l77 lab=q1}
C {lab_pin.sym} 140 120 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 180 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 120 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 90 0 1 {name=l81 lab=q1}
C {lab_pin.sym} 300 120 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 340 150 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 120 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 90 0 1 {name=l85 lab=q1}
C {lab_pin.sym} 460 120 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 500 150 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 240 0 0 {name=Q1e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 210 0 1 {name=l89 lab=q1}
C {lab_pin.sym} -20 240 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 20 270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 240 0 0 {name=Q1f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 210 0 1 {name=l93 lab=q1}
C {lab_pin.sym} 140 240 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 180 270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 180 240 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 240 0 0 {name=Q1g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 210 0 1 {name=l97 lab=q1}
C {lab_pin.sym} 300 240 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 340 270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 240 0 0 {name=Q1h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 210 0 1 {name=l101 lab=q1}
C {lab_pin.sym} 460 240 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 500 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 240 0 1 {name=l104 lab=vss}
T {Q2 ONE UNIT} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 460 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {one unit against eight: VT ln 8} 90 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 430 0 1 {name=l105 lab=y}
C {lab_pin.sym} -20 460 0 0 {name=l106 lab=y}
C {lab_pin.sym} 20 490 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 120 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 90 0 1 {name=l369 lab=vref}
C {lab_pin.sym} 2200 150 0 1 {name=l370 lab=vss}
T {5 pF} 2260 110 0 0 0.2 0.2 {}
T {RESISTORS} 800 -20 0 0 0.2 0.2 {}
T {Each string of 17.5 um strips is one instance, 0.2757 um longer for every join: the two 70 Ohm contacts that a join drops. Layout draws the strips and LVS merges them.} 800 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 120 0 0 {name=R1 w=0.5e-6 l=70.8271e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 90 0 1 {name=l371 lab=x}
C {lab_pin.sym} 800 150 0 1 {name=l372 lab=q1}
T {R1 4 strips, 36 kOhm: 1.5 uA from VT ln 8} 800 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=R2A w=0.5e-6 l=959.6121e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 90 0 1 {name=l373 lab=x}
C {lab_pin.sym} 1000 150 0 1 {name=l374 lab=vref}
T {R2 x side, 54 strips: R2/2R1 near 7 for zero TC} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=R2B w=0.5e-6 l=959.6121e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 90 0 1 {name=l375 lab=y}
C {lab_pin.sym} 1400 150 0 1 {name=l376 lab=vref}
T {R2 y side, 54 strips, matched to x side} 1400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 120 0 0 {name=R3 w=0.5e-6 l=319.6869e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 90 0 1 {name=l377 lab=vref}
C {lab_pin.sym} 1800 150 0 1 {name=l378 lab=vss}
T {R3 18 strips: K_R of 0.57 scales the 1.05 V sum to 0.6 V} 1800 200 0 0 0.2 0.2 {}
T {each mirror is two 4 um fingers, as the layout interdigitates them} 0 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=M1B l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l901 lab=vreg}
C {lab_pin.sym} -20 -700 0 0 {name=l902 lab=vg}
C {lab_pin.sym} 20 -670 0 1 {name=l903 lab=md1}
C {lab_pin.sym} 20 -700 0 1 {name=l904 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -700 0 0 {name=M2B l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -730 0 1 {name=l905 lab=vreg}
C {lab_pin.sym} 240 -700 0 0 {name=l906 lab=vg}
C {lab_pin.sym} 280 -670 0 1 {name=l907 lab=md2}
C {lab_pin.sym} 280 -700 0 1 {name=l908 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -700 0 0 {name=M3B l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -730 0 1 {name=l909 lab=vreg}
C {lab_pin.sym} 500 -700 0 0 {name=l910 lab=vg}
C {lab_pin.sym} 540 -670 0 1 {name=l911 lab=md3}
C {lab_pin.sym} 540 -700 0 1 {name=l912 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -700 0 0 {name=M4B l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -730 0 1 {name=l913 lab=vreg}
C {lab_pin.sym} 760 -700 0 0 {name=l914 lab=vg}
C {lab_pin.sym} 800 -670 0 1 {name=l915 lab=md4}
C {lab_pin.sym} 800 -700 0 1 {name=l916 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -700 0 0 {name=M5B l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -730 0 1 {name=l917 lab=vreg}
C {lab_pin.sym} 1020 -700 0 0 {name=l918 lab=vg}
C {lab_pin.sym} 1060 -670 0 1 {name=l919 lab=md5}
C {lab_pin.sym} 1060 -700 0 1 {name=l920 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=M6B l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 1 {name=l921 lab=vreg}
C {lab_pin.sym} 1280 -700 0 0 {name=l922 lab=vg}
C {lab_pin.sym} 1320 -670 0 1 {name=l923 lab=md6}
C {lab_pin.sym} 1320 -700 0 1 {name=l924 lab=vreg}
