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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l9 lab=md1}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 20 -430 0 1 {name=l11 lab=vreg}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MC1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l13 lab=x}
C {lab_pin.sym} -20 -280 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 20 -310 0 1 {name=l15 lab=md1}
C {lab_pin.sym} 20 -280 0 1 {name=l16 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=M2 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -370 0 1 {name=l17 lab=md2}
C {lab_pin.sym} 240 -400 0 0 {name=l18 lab=vg}
C {lab_pin.sym} 280 -430 0 1 {name=l19 lab=vreg}
C {lab_pin.sym} 280 -400 0 1 {name=l20 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -280 0 0 {name=MC2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -250 0 1 {name=l21 lab=y}
C {lab_pin.sym} 240 -280 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 280 -310 0 1 {name=l23 lab=md2}
C {lab_pin.sym} 280 -280 0 1 {name=l24 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -400 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -370 0 1 {name=l25 lab=md3}
C {lab_pin.sym} 500 -400 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 540 -430 0 1 {name=l27 lab=vreg}
C {lab_pin.sym} 540 -400 0 1 {name=l28 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -280 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -250 0 1 {name=l29 lab=vref}
C {lab_pin.sym} 500 -280 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 540 -310 0 1 {name=l31 lab=md3}
C {lab_pin.sym} 540 -280 0 1 {name=l32 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -400 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -370 0 1 {name=l33 lab=md4}
C {lab_pin.sym} 760 -400 0 0 {name=l34 lab=vg}
C {lab_pin.sym} 800 -430 0 1 {name=l35 lab=vreg}
C {lab_pin.sym} 800 -400 0 1 {name=l36 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -280 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -250 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 760 -280 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 800 -310 0 1 {name=l39 lab=md4}
C {lab_pin.sym} 800 -280 0 1 {name=l40 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -400 0 0 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 1 {name=l41 lab=md5}
C {lab_pin.sym} 1020 -400 0 0 {name=l42 lab=vg}
C {lab_pin.sym} 1060 -430 0 1 {name=l43 lab=vreg}
C {lab_pin.sym} 1060 -400 0 1 {name=l44 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=MC5 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -250 0 1 {name=l45 lab=ibn}
C {lab_pin.sym} 1020 -280 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 1060 -310 0 1 {name=l47 lab=md5}
C {lab_pin.sym} 1060 -280 0 1 {name=l48 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=M6 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l49 lab=md6}
C {lab_pin.sym} 1280 -400 0 0 {name=l50 lab=vg}
C {lab_pin.sym} 1320 -430 0 1 {name=l51 lab=vreg}
C {lab_pin.sym} 1320 -400 0 1 {name=l52 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -280 0 0 {name=MC6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
C {lab_pin.sym} -580 130 0 1 {name=l61 lab=nb}
C {lab_pin.sym} -620 160 0 0 {name=l62 lab=nb}
C {lab_pin.sym} -580 190 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -580 160 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 160 0 0 {name=MB3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
T {selft=0 rides on Nx, the only parameter the symbol prints; self-heating here is about 0.01 K, and its thermal node stops the solver at power-up} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 90 0 1 {name=l73 lab=q1}
C {lab_pin.sym} -20 120 0 0 {name=l74 lab=q1}
C {lab_pin.sym} 20 150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 120 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 180 90 0 1 {name=l77 lab=q1}
C {lab_pin.sym} 140 120 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 180 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 120 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 90 0 1 {name=l81 lab=q1}
C {lab_pin.sym} 300 120 0 0 {name=l82 lab=q1}
C {lab_pin.sym} 340 150 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 340 120 0 1 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 120 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 90 0 1 {name=l85 lab=q1}
C {lab_pin.sym} 460 120 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 500 150 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 500 120 0 1 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 240 0 0 {name=Q1e model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 210 0 1 {name=l89 lab=q1}
C {lab_pin.sym} -20 240 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 20 270 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 240 0 0 {name=Q1f model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 180 210 0 1 {name=l93 lab=q1}
C {lab_pin.sym} 140 240 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 180 270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 180 240 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 240 0 0 {name=Q1g model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 340 210 0 1 {name=l97 lab=q1}
C {lab_pin.sym} 300 240 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 340 270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 340 240 0 1 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 240 0 0 {name=Q1h model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 500 210 0 1 {name=l101 lab=q1}
C {lab_pin.sym} 460 240 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 500 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 500 240 0 1 {name=l104 lab=vss}
T {Q2 ONE UNIT} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 460 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 20 430 0 1 {name=l105 lab=y}
C {lab_pin.sym} -20 460 0 0 {name=l106 lab=y}
C {lab_pin.sym} 20 490 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 800 120 0 0 {name=R11 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 90 0 1 {name=l109 lab=x}
C {lab_pin.sym} 800 150 0 1 {name=l110 lab=r1_1}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R12 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l111 lab=r1_1}
C {lab_pin.sym} 800 230 0 1 {name=l112 lab=r1_2}
C {sg13g2_pr/rppd.sym} 800 280 0 0 {name=R13 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 250 0 1 {name=l113 lab=r1_2}
C {lab_pin.sym} 800 310 0 1 {name=l114 lab=r1_3}
C {sg13g2_pr/rppd.sym} 800 360 0 0 {name=R14 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 330 0 1 {name=l115 lab=r1_3}
C {lab_pin.sym} 800 390 0 1 {name=l116 lab=q1}
T {R1 4 units} 800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=R2A1 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 90 0 1 {name=l117 lab=x}
C {lab_pin.sym} 1000 150 0 1 {name=l118 lab=r2a_1}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R2A2 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l119 lab=r2a_1}
C {lab_pin.sym} 1000 230 0 1 {name=l120 lab=r2a_2}
C {sg13g2_pr/rppd.sym} 1000 280 0 0 {name=R2A3 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 250 0 1 {name=l121 lab=r2a_2}
C {lab_pin.sym} 1000 310 0 1 {name=l122 lab=r2a_3}
C {sg13g2_pr/rppd.sym} 1000 360 0 0 {name=R2A4 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 330 0 1 {name=l123 lab=r2a_3}
C {lab_pin.sym} 1000 390 0 1 {name=l124 lab=r2a_4}
C {sg13g2_pr/rppd.sym} 1000 440 0 0 {name=R2A5 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 1 {name=l125 lab=r2a_4}
C {lab_pin.sym} 1000 470 0 1 {name=l126 lab=r2a_5}
C {sg13g2_pr/rppd.sym} 1000 520 0 0 {name=R2A6 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 490 0 1 {name=l127 lab=r2a_5}
C {lab_pin.sym} 1000 550 0 1 {name=l128 lab=r2a_6}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R2A7 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l129 lab=r2a_6}
C {lab_pin.sym} 1000 630 0 1 {name=l130 lab=r2a_7}
C {sg13g2_pr/rppd.sym} 1000 680 0 0 {name=R2A8 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 650 0 1 {name=l131 lab=r2a_7}
C {lab_pin.sym} 1000 710 0 1 {name=l132 lab=r2a_8}
C {sg13g2_pr/rppd.sym} 1000 760 0 0 {name=R2A9 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 730 0 1 {name=l133 lab=r2a_8}
C {lab_pin.sym} 1000 790 0 1 {name=l134 lab=r2a_9}
C {sg13g2_pr/rppd.sym} 1000 840 0 0 {name=R2A10 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 810 0 1 {name=l135 lab=r2a_9}
C {lab_pin.sym} 1000 870 0 1 {name=l136 lab=r2a_10}
C {sg13g2_pr/rppd.sym} 1000 920 0 0 {name=R2A11 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 890 0 1 {name=l137 lab=r2a_10}
C {lab_pin.sym} 1000 950 0 1 {name=l138 lab=r2a_11}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=R2A12 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 1 {name=l139 lab=r2a_11}
C {lab_pin.sym} 1000 1030 0 1 {name=l140 lab=r2a_12}
C {sg13g2_pr/rppd.sym} 1000 1080 0 0 {name=R2A13 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1050 0 1 {name=l141 lab=r2a_12}
C {lab_pin.sym} 1000 1110 0 1 {name=l142 lab=r2a_13}
C {sg13g2_pr/rppd.sym} 1000 1160 0 0 {name=R2A14 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1130 0 1 {name=l143 lab=r2a_13}
C {lab_pin.sym} 1000 1190 0 1 {name=l144 lab=r2a_14}
C {sg13g2_pr/rppd.sym} 1000 1240 0 0 {name=R2A15 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1210 0 1 {name=l145 lab=r2a_14}
C {lab_pin.sym} 1000 1270 0 1 {name=l146 lab=r2a_15}
C {sg13g2_pr/rppd.sym} 1000 1320 0 0 {name=R2A16 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1290 0 1 {name=l147 lab=r2a_15}
C {lab_pin.sym} 1000 1350 0 1 {name=l148 lab=r2a_16}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=R2A17 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l149 lab=r2a_16}
C {lab_pin.sym} 1000 1430 0 1 {name=l150 lab=r2a_17}
C {sg13g2_pr/rppd.sym} 1000 1480 0 0 {name=R2A18 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1450 0 1 {name=l151 lab=r2a_17}
C {lab_pin.sym} 1000 1510 0 1 {name=l152 lab=r2a_18}
C {sg13g2_pr/rppd.sym} 1000 1560 0 0 {name=R2A19 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1530 0 1 {name=l153 lab=r2a_18}
C {lab_pin.sym} 1000 1590 0 1 {name=l154 lab=r2a_19}
C {sg13g2_pr/rppd.sym} 1000 1640 0 0 {name=R2A20 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1610 0 1 {name=l155 lab=r2a_19}
C {lab_pin.sym} 1000 1670 0 1 {name=l156 lab=r2a_20}
C {sg13g2_pr/rppd.sym} 1120 120 0 0 {name=R2A21 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 90 0 1 {name=l157 lab=r2a_20}
C {lab_pin.sym} 1120 150 0 1 {name=l158 lab=r2a_21}
C {sg13g2_pr/rppd.sym} 1120 200 0 0 {name=R2A22 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 170 0 1 {name=l159 lab=r2a_21}
C {lab_pin.sym} 1120 230 0 1 {name=l160 lab=r2a_22}
C {sg13g2_pr/rppd.sym} 1120 280 0 0 {name=R2A23 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 250 0 1 {name=l161 lab=r2a_22}
C {lab_pin.sym} 1120 310 0 1 {name=l162 lab=r2a_23}
C {sg13g2_pr/rppd.sym} 1120 360 0 0 {name=R2A24 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 330 0 1 {name=l163 lab=r2a_23}
C {lab_pin.sym} 1120 390 0 1 {name=l164 lab=r2a_24}
C {sg13g2_pr/rppd.sym} 1120 440 0 0 {name=R2A25 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 410 0 1 {name=l165 lab=r2a_24}
C {lab_pin.sym} 1120 470 0 1 {name=l166 lab=r2a_25}
C {sg13g2_pr/rppd.sym} 1120 520 0 0 {name=R2A26 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 490 0 1 {name=l167 lab=r2a_25}
C {lab_pin.sym} 1120 550 0 1 {name=l168 lab=r2a_26}
C {sg13g2_pr/rppd.sym} 1120 600 0 0 {name=R2A27 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 570 0 1 {name=l169 lab=r2a_26}
C {lab_pin.sym} 1120 630 0 1 {name=l170 lab=r2a_27}
C {sg13g2_pr/rppd.sym} 1120 680 0 0 {name=R2A28 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 650 0 1 {name=l171 lab=r2a_27}
C {lab_pin.sym} 1120 710 0 1 {name=l172 lab=r2a_28}
C {sg13g2_pr/rppd.sym} 1120 760 0 0 {name=R2A29 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 730 0 1 {name=l173 lab=r2a_28}
C {lab_pin.sym} 1120 790 0 1 {name=l174 lab=r2a_29}
C {sg13g2_pr/rppd.sym} 1120 840 0 0 {name=R2A30 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 810 0 1 {name=l175 lab=r2a_29}
C {lab_pin.sym} 1120 870 0 1 {name=l176 lab=r2a_30}
C {sg13g2_pr/rppd.sym} 1120 920 0 0 {name=R2A31 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 890 0 1 {name=l177 lab=r2a_30}
C {lab_pin.sym} 1120 950 0 1 {name=l178 lab=r2a_31}
C {sg13g2_pr/rppd.sym} 1120 1000 0 0 {name=R2A32 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 970 0 1 {name=l179 lab=r2a_31}
C {lab_pin.sym} 1120 1030 0 1 {name=l180 lab=r2a_32}
C {sg13g2_pr/rppd.sym} 1120 1080 0 0 {name=R2A33 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1050 0 1 {name=l181 lab=r2a_32}
C {lab_pin.sym} 1120 1110 0 1 {name=l182 lab=r2a_33}
C {sg13g2_pr/rppd.sym} 1120 1160 0 0 {name=R2A34 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1130 0 1 {name=l183 lab=r2a_33}
C {lab_pin.sym} 1120 1190 0 1 {name=l184 lab=r2a_34}
C {sg13g2_pr/rppd.sym} 1120 1240 0 0 {name=R2A35 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1210 0 1 {name=l185 lab=r2a_34}
C {lab_pin.sym} 1120 1270 0 1 {name=l186 lab=r2a_35}
C {sg13g2_pr/rppd.sym} 1120 1320 0 0 {name=R2A36 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1290 0 1 {name=l187 lab=r2a_35}
C {lab_pin.sym} 1120 1350 0 1 {name=l188 lab=r2a_36}
C {sg13g2_pr/rppd.sym} 1120 1400 0 0 {name=R2A37 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1370 0 1 {name=l189 lab=r2a_36}
C {lab_pin.sym} 1120 1430 0 1 {name=l190 lab=r2a_37}
C {sg13g2_pr/rppd.sym} 1120 1480 0 0 {name=R2A38 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1450 0 1 {name=l191 lab=r2a_37}
C {lab_pin.sym} 1120 1510 0 1 {name=l192 lab=r2a_38}
C {sg13g2_pr/rppd.sym} 1120 1560 0 0 {name=R2A39 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1530 0 1 {name=l193 lab=r2a_38}
C {lab_pin.sym} 1120 1590 0 1 {name=l194 lab=r2a_39}
C {sg13g2_pr/rppd.sym} 1120 1640 0 0 {name=R2A40 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1610 0 1 {name=l195 lab=r2a_39}
C {lab_pin.sym} 1120 1670 0 1 {name=l196 lab=r2a_40}
C {sg13g2_pr/rppd.sym} 1240 120 0 0 {name=R2A41 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 90 0 1 {name=l197 lab=r2a_40}
C {lab_pin.sym} 1240 150 0 1 {name=l198 lab=r2a_41}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=R2A42 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 170 0 1 {name=l199 lab=r2a_41}
C {lab_pin.sym} 1240 230 0 1 {name=l200 lab=r2a_42}
C {sg13g2_pr/rppd.sym} 1240 280 0 0 {name=R2A43 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 250 0 1 {name=l201 lab=r2a_42}
C {lab_pin.sym} 1240 310 0 1 {name=l202 lab=r2a_43}
C {sg13g2_pr/rppd.sym} 1240 360 0 0 {name=R2A44 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 330 0 1 {name=l203 lab=r2a_43}
C {lab_pin.sym} 1240 390 0 1 {name=l204 lab=r2a_44}
C {sg13g2_pr/rppd.sym} 1240 440 0 0 {name=R2A45 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 410 0 1 {name=l205 lab=r2a_44}
C {lab_pin.sym} 1240 470 0 1 {name=l206 lab=r2a_45}
C {sg13g2_pr/rppd.sym} 1240 520 0 0 {name=R2A46 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 490 0 1 {name=l207 lab=r2a_45}
C {lab_pin.sym} 1240 550 0 1 {name=l208 lab=r2a_46}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=R2A47 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 570 0 1 {name=l209 lab=r2a_46}
C {lab_pin.sym} 1240 630 0 1 {name=l210 lab=r2a_47}
C {sg13g2_pr/rppd.sym} 1240 680 0 0 {name=R2A48 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 650 0 1 {name=l211 lab=r2a_47}
C {lab_pin.sym} 1240 710 0 1 {name=l212 lab=r2a_48}
C {sg13g2_pr/rppd.sym} 1240 760 0 0 {name=R2A49 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 730 0 1 {name=l213 lab=r2a_48}
C {lab_pin.sym} 1240 790 0 1 {name=l214 lab=r2a_49}
C {sg13g2_pr/rppd.sym} 1240 840 0 0 {name=R2A50 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 810 0 1 {name=l215 lab=r2a_49}
C {lab_pin.sym} 1240 870 0 1 {name=l216 lab=r2a_50}
C {sg13g2_pr/rppd.sym} 1240 920 0 0 {name=R2A51 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 890 0 1 {name=l217 lab=r2a_50}
C {lab_pin.sym} 1240 950 0 1 {name=l218 lab=r2a_51}
C {sg13g2_pr/rppd.sym} 1240 1000 0 0 {name=R2A52 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 970 0 1 {name=l219 lab=r2a_51}
C {lab_pin.sym} 1240 1030 0 1 {name=l220 lab=r2a_52}
C {sg13g2_pr/rppd.sym} 1240 1080 0 0 {name=R2A53 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1050 0 1 {name=l221 lab=r2a_52}
C {lab_pin.sym} 1240 1110 0 1 {name=l222 lab=r2a_53}
C {sg13g2_pr/rppd.sym} 1240 1160 0 0 {name=R2A54 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1130 0 1 {name=l223 lab=r2a_53}
C {lab_pin.sym} 1240 1190 0 1 {name=l224 lab=vref}
T {R2 54 units, x side} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 120 0 0 {name=R2B1 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 90 0 1 {name=l225 lab=y}
C {lab_pin.sym} 1400 150 0 1 {name=l226 lab=r2b_1}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R2B2 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l227 lab=r2b_1}
C {lab_pin.sym} 1400 230 0 1 {name=l228 lab=r2b_2}
C {sg13g2_pr/rppd.sym} 1400 280 0 0 {name=R2B3 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 250 0 1 {name=l229 lab=r2b_2}
C {lab_pin.sym} 1400 310 0 1 {name=l230 lab=r2b_3}
C {sg13g2_pr/rppd.sym} 1400 360 0 0 {name=R2B4 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 330 0 1 {name=l231 lab=r2b_3}
C {lab_pin.sym} 1400 390 0 1 {name=l232 lab=r2b_4}
C {sg13g2_pr/rppd.sym} 1400 440 0 0 {name=R2B5 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 410 0 1 {name=l233 lab=r2b_4}
C {lab_pin.sym} 1400 470 0 1 {name=l234 lab=r2b_5}
C {sg13g2_pr/rppd.sym} 1400 520 0 0 {name=R2B6 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 490 0 1 {name=l235 lab=r2b_5}
C {lab_pin.sym} 1400 550 0 1 {name=l236 lab=r2b_6}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=R2B7 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l237 lab=r2b_6}
C {lab_pin.sym} 1400 630 0 1 {name=l238 lab=r2b_7}
C {sg13g2_pr/rppd.sym} 1400 680 0 0 {name=R2B8 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 650 0 1 {name=l239 lab=r2b_7}
C {lab_pin.sym} 1400 710 0 1 {name=l240 lab=r2b_8}
C {sg13g2_pr/rppd.sym} 1400 760 0 0 {name=R2B9 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 730 0 1 {name=l241 lab=r2b_8}
C {lab_pin.sym} 1400 790 0 1 {name=l242 lab=r2b_9}
C {sg13g2_pr/rppd.sym} 1400 840 0 0 {name=R2B10 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 810 0 1 {name=l243 lab=r2b_9}
C {lab_pin.sym} 1400 870 0 1 {name=l244 lab=r2b_10}
C {sg13g2_pr/rppd.sym} 1400 920 0 0 {name=R2B11 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 890 0 1 {name=l245 lab=r2b_10}
C {lab_pin.sym} 1400 950 0 1 {name=l246 lab=r2b_11}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=R2B12 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 1 {name=l247 lab=r2b_11}
C {lab_pin.sym} 1400 1030 0 1 {name=l248 lab=r2b_12}
C {sg13g2_pr/rppd.sym} 1400 1080 0 0 {name=R2B13 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1050 0 1 {name=l249 lab=r2b_12}
C {lab_pin.sym} 1400 1110 0 1 {name=l250 lab=r2b_13}
C {sg13g2_pr/rppd.sym} 1400 1160 0 0 {name=R2B14 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1130 0 1 {name=l251 lab=r2b_13}
C {lab_pin.sym} 1400 1190 0 1 {name=l252 lab=r2b_14}
C {sg13g2_pr/rppd.sym} 1400 1240 0 0 {name=R2B15 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1210 0 1 {name=l253 lab=r2b_14}
C {lab_pin.sym} 1400 1270 0 1 {name=l254 lab=r2b_15}
C {sg13g2_pr/rppd.sym} 1400 1320 0 0 {name=R2B16 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1290 0 1 {name=l255 lab=r2b_15}
C {lab_pin.sym} 1400 1350 0 1 {name=l256 lab=r2b_16}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=R2B17 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 1 {name=l257 lab=r2b_16}
C {lab_pin.sym} 1400 1430 0 1 {name=l258 lab=r2b_17}
C {sg13g2_pr/rppd.sym} 1400 1480 0 0 {name=R2B18 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1450 0 1 {name=l259 lab=r2b_17}
C {lab_pin.sym} 1400 1510 0 1 {name=l260 lab=r2b_18}
C {sg13g2_pr/rppd.sym} 1400 1560 0 0 {name=R2B19 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1530 0 1 {name=l261 lab=r2b_18}
C {lab_pin.sym} 1400 1590 0 1 {name=l262 lab=r2b_19}
C {sg13g2_pr/rppd.sym} 1400 1640 0 0 {name=R2B20 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1610 0 1 {name=l263 lab=r2b_19}
C {lab_pin.sym} 1400 1670 0 1 {name=l264 lab=r2b_20}
C {sg13g2_pr/rppd.sym} 1520 120 0 0 {name=R2B21 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 90 0 1 {name=l265 lab=r2b_20}
C {lab_pin.sym} 1520 150 0 1 {name=l266 lab=r2b_21}
C {sg13g2_pr/rppd.sym} 1520 200 0 0 {name=R2B22 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 170 0 1 {name=l267 lab=r2b_21}
C {lab_pin.sym} 1520 230 0 1 {name=l268 lab=r2b_22}
C {sg13g2_pr/rppd.sym} 1520 280 0 0 {name=R2B23 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 250 0 1 {name=l269 lab=r2b_22}
C {lab_pin.sym} 1520 310 0 1 {name=l270 lab=r2b_23}
C {sg13g2_pr/rppd.sym} 1520 360 0 0 {name=R2B24 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 330 0 1 {name=l271 lab=r2b_23}
C {lab_pin.sym} 1520 390 0 1 {name=l272 lab=r2b_24}
C {sg13g2_pr/rppd.sym} 1520 440 0 0 {name=R2B25 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 410 0 1 {name=l273 lab=r2b_24}
C {lab_pin.sym} 1520 470 0 1 {name=l274 lab=r2b_25}
C {sg13g2_pr/rppd.sym} 1520 520 0 0 {name=R2B26 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 490 0 1 {name=l275 lab=r2b_25}
C {lab_pin.sym} 1520 550 0 1 {name=l276 lab=r2b_26}
C {sg13g2_pr/rppd.sym} 1520 600 0 0 {name=R2B27 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 570 0 1 {name=l277 lab=r2b_26}
C {lab_pin.sym} 1520 630 0 1 {name=l278 lab=r2b_27}
C {sg13g2_pr/rppd.sym} 1520 680 0 0 {name=R2B28 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 650 0 1 {name=l279 lab=r2b_27}
C {lab_pin.sym} 1520 710 0 1 {name=l280 lab=r2b_28}
C {sg13g2_pr/rppd.sym} 1520 760 0 0 {name=R2B29 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 730 0 1 {name=l281 lab=r2b_28}
C {lab_pin.sym} 1520 790 0 1 {name=l282 lab=r2b_29}
C {sg13g2_pr/rppd.sym} 1520 840 0 0 {name=R2B30 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 810 0 1 {name=l283 lab=r2b_29}
C {lab_pin.sym} 1520 870 0 1 {name=l284 lab=r2b_30}
C {sg13g2_pr/rppd.sym} 1520 920 0 0 {name=R2B31 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 890 0 1 {name=l285 lab=r2b_30}
C {lab_pin.sym} 1520 950 0 1 {name=l286 lab=r2b_31}
C {sg13g2_pr/rppd.sym} 1520 1000 0 0 {name=R2B32 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 970 0 1 {name=l287 lab=r2b_31}
C {lab_pin.sym} 1520 1030 0 1 {name=l288 lab=r2b_32}
C {sg13g2_pr/rppd.sym} 1520 1080 0 0 {name=R2B33 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1050 0 1 {name=l289 lab=r2b_32}
C {lab_pin.sym} 1520 1110 0 1 {name=l290 lab=r2b_33}
C {sg13g2_pr/rppd.sym} 1520 1160 0 0 {name=R2B34 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1130 0 1 {name=l291 lab=r2b_33}
C {lab_pin.sym} 1520 1190 0 1 {name=l292 lab=r2b_34}
C {sg13g2_pr/rppd.sym} 1520 1240 0 0 {name=R2B35 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1210 0 1 {name=l293 lab=r2b_34}
C {lab_pin.sym} 1520 1270 0 1 {name=l294 lab=r2b_35}
C {sg13g2_pr/rppd.sym} 1520 1320 0 0 {name=R2B36 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1290 0 1 {name=l295 lab=r2b_35}
C {lab_pin.sym} 1520 1350 0 1 {name=l296 lab=r2b_36}
C {sg13g2_pr/rppd.sym} 1520 1400 0 0 {name=R2B37 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1370 0 1 {name=l297 lab=r2b_36}
C {lab_pin.sym} 1520 1430 0 1 {name=l298 lab=r2b_37}
C {sg13g2_pr/rppd.sym} 1520 1480 0 0 {name=R2B38 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1450 0 1 {name=l299 lab=r2b_37}
C {lab_pin.sym} 1520 1510 0 1 {name=l300 lab=r2b_38}
C {sg13g2_pr/rppd.sym} 1520 1560 0 0 {name=R2B39 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1530 0 1 {name=l301 lab=r2b_38}
C {lab_pin.sym} 1520 1590 0 1 {name=l302 lab=r2b_39}
C {sg13g2_pr/rppd.sym} 1520 1640 0 0 {name=R2B40 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 1610 0 1 {name=l303 lab=r2b_39}
C {lab_pin.sym} 1520 1670 0 1 {name=l304 lab=r2b_40}
C {sg13g2_pr/rppd.sym} 1640 120 0 0 {name=R2B41 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 90 0 1 {name=l305 lab=r2b_40}
C {lab_pin.sym} 1640 150 0 1 {name=l306 lab=r2b_41}
C {sg13g2_pr/rppd.sym} 1640 200 0 0 {name=R2B42 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 170 0 1 {name=l307 lab=r2b_41}
C {lab_pin.sym} 1640 230 0 1 {name=l308 lab=r2b_42}
C {sg13g2_pr/rppd.sym} 1640 280 0 0 {name=R2B43 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 250 0 1 {name=l309 lab=r2b_42}
C {lab_pin.sym} 1640 310 0 1 {name=l310 lab=r2b_43}
C {sg13g2_pr/rppd.sym} 1640 360 0 0 {name=R2B44 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 330 0 1 {name=l311 lab=r2b_43}
C {lab_pin.sym} 1640 390 0 1 {name=l312 lab=r2b_44}
C {sg13g2_pr/rppd.sym} 1640 440 0 0 {name=R2B45 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 410 0 1 {name=l313 lab=r2b_44}
C {lab_pin.sym} 1640 470 0 1 {name=l314 lab=r2b_45}
C {sg13g2_pr/rppd.sym} 1640 520 0 0 {name=R2B46 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 490 0 1 {name=l315 lab=r2b_45}
C {lab_pin.sym} 1640 550 0 1 {name=l316 lab=r2b_46}
C {sg13g2_pr/rppd.sym} 1640 600 0 0 {name=R2B47 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 570 0 1 {name=l317 lab=r2b_46}
C {lab_pin.sym} 1640 630 0 1 {name=l318 lab=r2b_47}
C {sg13g2_pr/rppd.sym} 1640 680 0 0 {name=R2B48 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 650 0 1 {name=l319 lab=r2b_47}
C {lab_pin.sym} 1640 710 0 1 {name=l320 lab=r2b_48}
C {sg13g2_pr/rppd.sym} 1640 760 0 0 {name=R2B49 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 730 0 1 {name=l321 lab=r2b_48}
C {lab_pin.sym} 1640 790 0 1 {name=l322 lab=r2b_49}
C {sg13g2_pr/rppd.sym} 1640 840 0 0 {name=R2B50 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 810 0 1 {name=l323 lab=r2b_49}
C {lab_pin.sym} 1640 870 0 1 {name=l324 lab=r2b_50}
C {sg13g2_pr/rppd.sym} 1640 920 0 0 {name=R2B51 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 890 0 1 {name=l325 lab=r2b_50}
C {lab_pin.sym} 1640 950 0 1 {name=l326 lab=r2b_51}
C {sg13g2_pr/rppd.sym} 1640 1000 0 0 {name=R2B52 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 970 0 1 {name=l327 lab=r2b_51}
C {lab_pin.sym} 1640 1030 0 1 {name=l328 lab=r2b_52}
C {sg13g2_pr/rppd.sym} 1640 1080 0 0 {name=R2B53 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1050 0 1 {name=l329 lab=r2b_52}
C {lab_pin.sym} 1640 1110 0 1 {name=l330 lab=r2b_53}
C {sg13g2_pr/rppd.sym} 1640 1160 0 0 {name=R2B54 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 1130 0 1 {name=l331 lab=r2b_53}
C {lab_pin.sym} 1640 1190 0 1 {name=l332 lab=vref}
T {R2 54 units, y side} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 120 0 0 {name=R31 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 90 0 1 {name=l333 lab=vref}
C {lab_pin.sym} 1800 150 0 1 {name=l334 lab=r3_1}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R32 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l335 lab=r3_1}
C {lab_pin.sym} 1800 230 0 1 {name=l336 lab=r3_2}
C {sg13g2_pr/rppd.sym} 1800 280 0 0 {name=R33 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 250 0 1 {name=l337 lab=r3_2}
C {lab_pin.sym} 1800 310 0 1 {name=l338 lab=r3_3}
C {sg13g2_pr/rppd.sym} 1800 360 0 0 {name=R34 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 330 0 1 {name=l339 lab=r3_3}
C {lab_pin.sym} 1800 390 0 1 {name=l340 lab=r3_4}
C {sg13g2_pr/rppd.sym} 1800 440 0 0 {name=R35 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 410 0 1 {name=l341 lab=r3_4}
C {lab_pin.sym} 1800 470 0 1 {name=l342 lab=r3_5}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=R36 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 1 {name=l343 lab=r3_5}
C {lab_pin.sym} 1800 550 0 1 {name=l344 lab=r3_6}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=R37 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l345 lab=r3_6}
C {lab_pin.sym} 1800 630 0 1 {name=l346 lab=r3_7}
C {sg13g2_pr/rppd.sym} 1800 680 0 0 {name=R38 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 650 0 1 {name=l347 lab=r3_7}
C {lab_pin.sym} 1800 710 0 1 {name=l348 lab=r3_8}
C {sg13g2_pr/rppd.sym} 1800 760 0 0 {name=R39 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 730 0 1 {name=l349 lab=r3_8}
C {lab_pin.sym} 1800 790 0 1 {name=l350 lab=r3_9}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=R310 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 1 {name=l351 lab=r3_9}
C {lab_pin.sym} 1800 870 0 1 {name=l352 lab=r3_10}
C {sg13g2_pr/rppd.sym} 1800 920 0 0 {name=R311 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 890 0 1 {name=l353 lab=r3_10}
C {lab_pin.sym} 1800 950 0 1 {name=l354 lab=r3_11}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=R312 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 1 {name=l355 lab=r3_11}
C {lab_pin.sym} 1800 1030 0 1 {name=l356 lab=r3_12}
C {sg13g2_pr/rppd.sym} 1800 1080 0 0 {name=R313 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1050 0 1 {name=l357 lab=r3_12}
C {lab_pin.sym} 1800 1110 0 1 {name=l358 lab=r3_13}
C {sg13g2_pr/rppd.sym} 1800 1160 0 0 {name=R314 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1130 0 1 {name=l359 lab=r3_13}
C {lab_pin.sym} 1800 1190 0 1 {name=l360 lab=r3_14}
C {sg13g2_pr/rppd.sym} 1800 1240 0 0 {name=R315 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1210 0 1 {name=l361 lab=r3_14}
C {lab_pin.sym} 1800 1270 0 1 {name=l362 lab=r3_15}
C {sg13g2_pr/rppd.sym} 1800 1320 0 0 {name=R316 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1290 0 1 {name=l363 lab=r3_15}
C {lab_pin.sym} 1800 1350 0 1 {name=l364 lab=r3_16}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=R317 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 1 {name=l365 lab=r3_16}
C {lab_pin.sym} 1800 1430 0 1 {name=l366 lab=r3_17}
C {sg13g2_pr/rppd.sym} 1800 1480 0 0 {name=R318 w=0.5e-6 l=17.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1450 0 1 {name=l367 lab=r3_17}
C {lab_pin.sym} 1800 1510 0 1 {name=l368 lab=vss}
T {R3 18 units} 1800 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 120 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 90 0 1 {name=l369 lab=vref}
C {lab_pin.sym} 2200 150 0 1 {name=l370 lab=vss}
T {5 pF} 2260 110 0 0 0.2 0.2 {}
