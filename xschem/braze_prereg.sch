v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vreg}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=kick}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=en_h}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=sense}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=ibias}
T {KICK AND TAIL} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=kick}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=kick}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {kick diode, 0.7 to 1.9 uA from the start-up} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=g}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=kick}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
T {half the kick on the pass gate lifts vreg from zero; 20 times that stays under the load of a kicked core} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=cs}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=kick}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=vss}
T {tail while kicked, before R1 has headroom} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=R1 w=0.5e-6 l=501.09e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -10 0 1 {name=l13 lab=cs}
C {lab_pin.sym} 0 50 0 1 {name=l14 lab=tail}
T {tail, 5 units: about 3 uA from the pair's common source, none of it from ibn} 90 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=en_h}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vss}
T {enable, low drop} 90 150 0 0 0.2 0.2 {}
T {IBN TERMINATION} 440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=R2 w=0.5e-6 l=701.635e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 0 1 {name=l19 lab=ibn}
C {lab_pin.sym} 500 -370 0 1 {name=l20 lab=ibias}
T {7 units hold ibn near 1.3 V, where the start-up reads it} 590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -260 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 480 -260 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 520 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 -260 0 1 {name=l24 lab=vss}
T {only the start-up's ok comparator mirrors this diode, so vreg does not depend on the core current} 590 -270 0 0 0.2 0.2 {}
T {REFERENCE} 940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -430 0 1 {name=l25 lab=ca}
C {lab_pin.sym} 980 -400 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1020 -370 0 1 {name=l27 lab=e}
C {lab_pin.sym} 1020 -400 0 1 {name=l28 lab=vss}
T {one unit} 1090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -260 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -290 0 1 {name=l29 lab=cb}
C {lab_pin.sym} 980 -260 0 0 {name=l30 lab=b}
C {lab_pin.sym} 1020 -230 0 1 {name=l31 lab=eb}
C {lab_pin.sym} 1020 -260 0 1 {name=l32 lab=vss}
T {eight units, one instance each for their own mismatch draws} 1090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -120 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -150 0 1 {name=l33 lab=cb}
C {lab_pin.sym} 980 -120 0 0 {name=l34 lab=b}
C {lab_pin.sym} 1020 -90 0 1 {name=l35 lab=eb}
C {lab_pin.sym} 1020 -120 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 20 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -10 0 1 {name=l37 lab=cb}
C {lab_pin.sym} 980 20 0 0 {name=l38 lab=b}
C {lab_pin.sym} 1020 50 0 1 {name=l39 lab=eb}
C {lab_pin.sym} 1020 20 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 160 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 130 0 1 {name=l41 lab=cb}
C {lab_pin.sym} 980 160 0 0 {name=l42 lab=b}
C {lab_pin.sym} 1020 190 0 1 {name=l43 lab=eb}
C {lab_pin.sym} 1020 160 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=Q2e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=cb}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1020 330 0 1 {name=l47 lab=eb}
C {lab_pin.sym} 1020 300 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 440 0 0 {name=Q2f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 410 0 1 {name=l49 lab=cb}
C {lab_pin.sym} 980 440 0 0 {name=l50 lab=b}
C {lab_pin.sym} 1020 470 0 1 {name=l51 lab=eb}
C {lab_pin.sym} 1020 440 0 1 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 580 0 0 {name=Q2g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 550 0 1 {name=l53 lab=cb}
C {lab_pin.sym} 980 580 0 0 {name=l54 lab=b}
C {lab_pin.sym} 1020 610 0 1 {name=l55 lab=eb}
C {lab_pin.sym} 1020 580 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 720 0 0 {name=Q2h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 690 0 1 {name=l57 lab=cb}
C {lab_pin.sym} 980 720 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1020 750 0 1 {name=l59 lab=eb}
C {lab_pin.sym} 1020 720 0 1 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l61 lab=eb}
C {lab_pin.sym} 1000 930 0 1 {name=l62 lab=e}
T {1 unit: Vt ln 8 at about 1 uA a side} 1090 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1040 0 0 {name=R4 w=0.5e-6 l=400.8175e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1010 0 1 {name=l63 lab=e}
C {lab_pin.sym} 1000 1070 0 1 {name=l64 lab=vss}
T {4 units: 2 I R4 is the PTAT term that keeps b near 1.1 V from 0 to 110 C} 1090 1030 0 0 0.2 0.2 {}
T {LOADS AND DIVIDER} 1440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=R5 w=0.5e-6 l=1403.5425e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 1 {name=l65 lab=sense}
C {lab_pin.sym} 1500 -370 0 1 {name=l66 lab=ca}
T {14 units: a 0.7 V drop keeps VCE near 1.2 V, below BVCEO} 1590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -260 0 0 {name=R6 w=0.5e-6 l=1403.5425e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -290 0 1 {name=l67 lab=sense}
C {lab_pin.sym} 1500 -230 0 1 {name=l68 lab=cb}
T {matches R5} 1590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -120 0 0 {name=R7 w=0.5e-6 l=2506.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -150 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 1500 -90 0 1 {name=l70 lab=b}
T {divider, 25 over 21 units: vreg = 2.19 b, 1 uA} 1590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 20 0 0 {name=R8 w=0.5e-6 l=2105.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -10 0 1 {name=l71 lab=b}
C {lab_pin.sym} 1500 50 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 160 0 0 {name=C1 w=16e-6 l=16e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1500 130 0 1 {name=l73 lab=sense}
C {lab_pin.sym} 1500 190 0 1 {name=l74 lab=b}
T {C1 and C4 in the ratio of R8 to R7, so the divider adds no pole} 1590 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C4 w=17.5e-6 l=17.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l75 lab=b}
C {lab_pin.sym} 1500 330 0 1 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 440 0 0 {name=C3 w=10e-6 l=10e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1500 410 0 1 {name=l77 lab=sense}
C {lab_pin.sym} 1500 470 0 1 {name=l78 lab=cb}
T {0.15 pF feeds vreg to M6 past the npn and collector poles; without it the loop has 40 deg} 1590 430 0 0 0.2 0.2 {}
T {ERROR PAIR} 1940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=M6 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 1980 -400 0 0 {name=l80 lab=cb}
C {lab_pin.sym} 2020 -370 0 1 {name=l81 lab=cs}
C {lab_pin.sym} 2020 -400 0 1 {name=l82 lab=vss}
T {weak inversion for gm} 2090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -260 0 0 {name=M7 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 1 {name=l83 lab=g}
C {lab_pin.sym} 1980 -260 0 0 {name=l84 lab=ca}
C {lab_pin.sym} 2020 -230 0 1 {name=l85 lab=cs}
C {lab_pin.sym} 2020 -260 0 1 {name=l86 lab=vss}
T {ca falls when vreg is high, so M7 lets the pass gate rise} 2090 -270 0 0 0.2 0.2 {}
T {PASS} 2440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -400 0 0 {name=M8 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 2480 -400 0 0 {name=l88 lab=g}
C {lab_pin.sym} 2520 -370 0 1 {name=l89 lab=g}
C {lab_pin.sym} 2520 -400 0 1 {name=l90 lab=vdda}
T {pass mirror diode} 2590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -260 0 0 {name=M9 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -290 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 2480 -260 0 0 {name=l92 lab=g}
C {lab_pin.sym} 2520 -230 0 1 {name=l93 lab=vreg}
C {lab_pin.sym} 2520 -260 0 1 {name=l94 lab=vdda}
T {pass, 20 units; L = 1.2 um doubles ro for about 50 dB of loop gain and rejection} 2590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -120 0 0 {name=M10 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -150 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 2480 -120 0 0 {name=l96 lab=g}
C {lab_pin.sym} 2520 -90 0 1 {name=l97 lab=vreg}
C {lab_pin.sym} 2520 -120 0 1 {name=l98 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 20 0 0 {name=M11 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -10 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 2480 20 0 0 {name=l100 lab=g}
C {lab_pin.sym} 2520 50 0 1 {name=l101 lab=vreg}
C {lab_pin.sym} 2520 20 0 1 {name=l102 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 160 0 0 {name=M12 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 2480 160 0 0 {name=l104 lab=g}
C {lab_pin.sym} 2520 190 0 1 {name=l105 lab=vreg}
C {lab_pin.sym} 2520 160 0 1 {name=l106 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 300 0 0 {name=M13 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 2480 300 0 0 {name=l108 lab=g}
C {lab_pin.sym} 2520 330 0 1 {name=l109 lab=vreg}
C {lab_pin.sym} 2520 300 0 1 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 440 0 0 {name=M14 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 410 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 2480 440 0 0 {name=l112 lab=g}
C {lab_pin.sym} 2520 470 0 1 {name=l113 lab=vreg}
C {lab_pin.sym} 2520 440 0 1 {name=l114 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 580 0 0 {name=M15 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 550 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 2480 580 0 0 {name=l116 lab=g}
C {lab_pin.sym} 2520 610 0 1 {name=l117 lab=vreg}
C {lab_pin.sym} 2520 580 0 1 {name=l118 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 720 0 0 {name=M16 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 690 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 2480 720 0 0 {name=l120 lab=g}
C {lab_pin.sym} 2520 750 0 1 {name=l121 lab=vreg}
C {lab_pin.sym} 2520 720 0 1 {name=l122 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 860 0 0 {name=M17 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 2480 860 0 0 {name=l124 lab=g}
C {lab_pin.sym} 2520 890 0 1 {name=l125 lab=vreg}
C {lab_pin.sym} 2520 860 0 1 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1000 0 0 {name=M18 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 2480 1000 0 0 {name=l128 lab=g}
C {lab_pin.sym} 2520 1030 0 1 {name=l129 lab=vreg}
C {lab_pin.sym} 2520 1000 0 1 {name=l130 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1140 0 0 {name=M19 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1110 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 2480 1140 0 0 {name=l132 lab=g}
C {lab_pin.sym} 2520 1170 0 1 {name=l133 lab=vreg}
C {lab_pin.sym} 2520 1140 0 1 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1280 0 0 {name=M20 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1250 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 2480 1280 0 0 {name=l136 lab=g}
C {lab_pin.sym} 2520 1310 0 1 {name=l137 lab=vreg}
C {lab_pin.sym} 2520 1280 0 1 {name=l138 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1420 0 0 {name=M21 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1390 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 2480 1420 0 0 {name=l140 lab=g}
C {lab_pin.sym} 2520 1450 0 1 {name=l141 lab=vreg}
C {lab_pin.sym} 2520 1420 0 1 {name=l142 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1560 0 0 {name=M22 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1530 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 2480 1560 0 0 {name=l144 lab=g}
C {lab_pin.sym} 2520 1590 0 1 {name=l145 lab=vreg}
C {lab_pin.sym} 2520 1560 0 1 {name=l146 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1700 0 0 {name=M23 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1670 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 2480 1700 0 0 {name=l148 lab=g}
C {lab_pin.sym} 2520 1730 0 1 {name=l149 lab=vreg}
C {lab_pin.sym} 2520 1700 0 1 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1840 0 0 {name=M24 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1810 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 2480 1840 0 0 {name=l152 lab=g}
C {lab_pin.sym} 2520 1870 0 1 {name=l153 lab=vreg}
C {lab_pin.sym} 2520 1840 0 1 {name=l154 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1980 0 0 {name=M25 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1950 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 2480 1980 0 0 {name=l156 lab=g}
C {lab_pin.sym} 2520 2010 0 1 {name=l157 lab=vreg}
C {lab_pin.sym} 2520 1980 0 1 {name=l158 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2120 0 0 {name=M26 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2090 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 2480 2120 0 0 {name=l160 lab=g}
C {lab_pin.sym} 2520 2150 0 1 {name=l161 lab=vreg}
C {lab_pin.sym} 2520 2120 0 1 {name=l162 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2260 0 0 {name=M27 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2230 0 1 {name=l163 lab=vdda}
C {lab_pin.sym} 2480 2260 0 0 {name=l164 lab=g}
C {lab_pin.sym} 2520 2290 0 1 {name=l165 lab=vreg}
C {lab_pin.sym} 2520 2260 0 1 {name=l166 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 2400 0 0 {name=M28 l=1.2u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 1 {name=l167 lab=vdda}
C {lab_pin.sym} 2480 2400 0 0 {name=l168 lab=g}
C {lab_pin.sym} 2520 2430 0 1 {name=l169 lab=vreg}
C {lab_pin.sym} 2520 2400 0 1 {name=l170 lab=vdda}
T {LOAD CAP} 2940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -400 0 0 {name=C2 w=29e-6 l=29e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -430 0 1 {name=l171 lab=vreg}
C {lab_pin.sym} 3000 -370 0 1 {name=l172 lab=vss}
T {1.26 pF on vreg: a stiffer vreg takes phase from the amplifier loop at its crossing} 3090 -410 0 0 0.2 0.2 {}
