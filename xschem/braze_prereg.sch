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
T {BIAS} -60 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=kick}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=kick}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {ibn termination diode} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=va}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=kick}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
T {level shift sink, 1:1} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=cs}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=kick}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=vss}
T {tail, 2:1} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=cs}
C {lab_pin.sym} -20 20 0 0 {name=l14 lab=kick}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 20 20 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=en_h}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {enable, low drop} 90 150 0 0 0.2 0.2 {}
T {REFERENCE} 440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=R1 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 0 1 {name=l21 lab=ibn}
C {lab_pin.sym} 500 -370 0 1 {name=l22 lab=rb1}
T {reference offset} 590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -260 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -290 0 1 {name=l23 lab=rb1}
C {lab_pin.sym} 500 -230 0 1 {name=l24 lab=rb2}
C {sg13g2_pr/rppd.sym} 500 -120 0 0 {name=R3 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 0 1 {name=l25 lab=rb2}
C {lab_pin.sym} 500 -90 0 1 {name=l26 lab=rb3}
C {sg13g2_pr/rppd.sym} 500 20 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -10 0 1 {name=l27 lab=rb3}
C {lab_pin.sym} 500 50 0 1 {name=l28 lab=rb4}
C {sg13g2_pr/rppd.sym} 500 160 0 0 {name=R5 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 130 0 1 {name=l29 lab=rb4}
C {lab_pin.sym} 500 190 0 1 {name=l30 lab=rb5}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R6 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 1 {name=l31 lab=rb5}
C {lab_pin.sym} 500 330 0 1 {name=l32 lab=rb6}
C {sg13g2_pr/rppd.sym} 500 440 0 0 {name=R7 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 410 0 1 {name=l33 lab=rb6}
C {lab_pin.sym} 500 470 0 1 {name=l34 lab=kick}
T {LEVEL SHIFT} 940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=R8 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l35 lab=sense}
C {lab_pin.sym} 1000 -370 0 1 {name=l36 lab=rs1}
T {level shift, ibn x Rs} 1090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -260 0 0 {name=R9 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -290 0 1 {name=l37 lab=rs1}
C {lab_pin.sym} 1000 -230 0 1 {name=l38 lab=rs2}
C {sg13g2_pr/rppd.sym} 1000 -120 0 0 {name=R10 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -150 0 1 {name=l39 lab=rs2}
C {lab_pin.sym} 1000 -90 0 1 {name=l40 lab=rs3}
C {sg13g2_pr/rppd.sym} 1000 20 0 0 {name=R11 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -10 0 1 {name=l41 lab=rs3}
C {lab_pin.sym} 1000 50 0 1 {name=l42 lab=rs4}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=R12 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 130 0 1 {name=l43 lab=rs4}
C {lab_pin.sym} 1000 190 0 1 {name=l44 lab=rs5}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R13 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 1 {name=l45 lab=rs5}
C {lab_pin.sym} 1000 330 0 1 {name=l46 lab=rs6}
C {sg13g2_pr/rppd.sym} 1000 440 0 0 {name=R14 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 410 0 1 {name=l47 lab=rs6}
C {lab_pin.sym} 1000 470 0 1 {name=l48 lab=rs7}
C {sg13g2_pr/rppd.sym} 1000 580 0 0 {name=R15 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 550 0 1 {name=l49 lab=rs7}
C {lab_pin.sym} 1000 610 0 1 {name=l50 lab=rs8}
C {sg13g2_pr/rppd.sym} 1000 720 0 0 {name=R16 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 690 0 1 {name=l51 lab=rs8}
C {lab_pin.sym} 1000 750 0 1 {name=l52 lab=rs9}
C {sg13g2_pr/rppd.sym} 1000 860 0 0 {name=R17 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 830 0 1 {name=l53 lab=rs9}
C {lab_pin.sym} 1000 890 0 1 {name=l54 lab=rs10}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=R18 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 1 {name=l55 lab=rs10}
C {lab_pin.sym} 1000 1030 0 1 {name=l56 lab=rs11}
C {sg13g2_pr/rppd.sym} 1000 1140 0 0 {name=R19 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1110 0 1 {name=l57 lab=rs11}
C {lab_pin.sym} 1000 1170 0 1 {name=l58 lab=rs12}
C {sg13g2_pr/rppd.sym} 1000 1280 0 0 {name=R20 w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1250 0 1 {name=l59 lab=rs12}
C {lab_pin.sym} 1000 1310 0 1 {name=l60 lab=va}
T {ERROR PAIR} 1440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M6 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1480 -400 0 0 {name=l62 lab=va}
C {lab_pin.sym} 1520 -370 0 1 {name=l63 lab=cs}
C {lab_pin.sym} 1520 -400 0 1 {name=l64 lab=vss}
T {sense side, small for low Cgs} 1590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -260 0 0 {name=M7 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -290 0 1 {name=l65 lab=g}
C {lab_pin.sym} 1480 -260 0 0 {name=l66 lab=ibn}
C {lab_pin.sym} 1520 -230 0 1 {name=l67 lab=cs}
C {lab_pin.sym} 1520 -260 0 1 {name=l68 lab=vss}
T {reference side, drives the pass diode} 1590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -120 0 0 {name=C3 w=40e-6 l=40e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -150 0 1 {name=l69 lab=ibn}
C {lab_pin.sym} 1500 -90 0 1 {name=l70 lab=vss}
T {2.4 pF: the reference follows ibn in about 1 us, slower than the amplifier loop, so a start-up surge of ibn cannot run vreg away} 1590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 20 0 0 {name=C1 w=16e-6 l=16e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -10 0 1 {name=l71 lab=sense}
C {lab_pin.sym} 1500 50 0 1 {name=l72 lab=va}
T {bypass of the level shift} 1590 10 0 0 0.2 0.2 {}
T {PASS} 1940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=M8 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l73 lab=g}
C {lab_pin.sym} 1980 -400 0 0 {name=l74 lab=g}
C {lab_pin.sym} 2020 -430 0 1 {name=l75 lab=vdda}
C {lab_pin.sym} 2020 -400 0 1 {name=l76 lab=vdda}
T {pass mirror diode} 2090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -260 0 0 {name=M9 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l77 lab=vreg}
C {lab_pin.sym} 1980 -260 0 0 {name=l78 lab=g}
C {lab_pin.sym} 2020 -290 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 2020 -260 0 1 {name=l80 lab=vdda}
T {pass, 20 units} 2090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -120 0 0 {name=M10 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -90 0 1 {name=l81 lab=vreg}
C {lab_pin.sym} 1980 -120 0 0 {name=l82 lab=g}
C {lab_pin.sym} 2020 -150 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 2020 -120 0 1 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 20 0 0 {name=M11 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 50 0 1 {name=l85 lab=vreg}
C {lab_pin.sym} 1980 20 0 0 {name=l86 lab=g}
C {lab_pin.sym} 2020 -10 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 2020 20 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 160 0 0 {name=M12 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l89 lab=vreg}
C {lab_pin.sym} 1980 160 0 0 {name=l90 lab=g}
C {lab_pin.sym} 2020 130 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 2020 160 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M13 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l93 lab=vreg}
C {lab_pin.sym} 1980 300 0 0 {name=l94 lab=g}
C {lab_pin.sym} 2020 270 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 2020 300 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 440 0 0 {name=M14 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l97 lab=vreg}
C {lab_pin.sym} 1980 440 0 0 {name=l98 lab=g}
C {lab_pin.sym} 2020 410 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 2020 440 0 1 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 580 0 0 {name=M15 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l101 lab=vreg}
C {lab_pin.sym} 1980 580 0 0 {name=l102 lab=g}
C {lab_pin.sym} 2020 550 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 2020 580 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 720 0 0 {name=M16 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l105 lab=vreg}
C {lab_pin.sym} 1980 720 0 0 {name=l106 lab=g}
C {lab_pin.sym} 2020 690 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 2020 720 0 1 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 860 0 0 {name=M17 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 890 0 1 {name=l109 lab=vreg}
C {lab_pin.sym} 1980 860 0 0 {name=l110 lab=g}
C {lab_pin.sym} 2020 830 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 2020 860 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=M18 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l113 lab=vreg}
C {lab_pin.sym} 1980 1000 0 0 {name=l114 lab=g}
C {lab_pin.sym} 2020 970 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 2020 1000 0 1 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1140 0 0 {name=M19 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=vreg}
C {lab_pin.sym} 1980 1140 0 0 {name=l118 lab=g}
C {lab_pin.sym} 2020 1110 0 1 {name=l119 lab=vdda}
C {lab_pin.sym} 2020 1140 0 1 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1280 0 0 {name=M20 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1310 0 1 {name=l121 lab=vreg}
C {lab_pin.sym} 1980 1280 0 0 {name=l122 lab=g}
C {lab_pin.sym} 2020 1250 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 2020 1280 0 1 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1420 0 0 {name=M21 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1450 0 1 {name=l125 lab=vreg}
C {lab_pin.sym} 1980 1420 0 0 {name=l126 lab=g}
C {lab_pin.sym} 2020 1390 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 2020 1420 0 1 {name=l128 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1560 0 0 {name=M22 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 1 {name=l129 lab=vreg}
C {lab_pin.sym} 1980 1560 0 0 {name=l130 lab=g}
C {lab_pin.sym} 2020 1530 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 2020 1560 0 1 {name=l132 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1700 0 0 {name=M23 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 1 {name=l133 lab=vreg}
C {lab_pin.sym} 1980 1700 0 0 {name=l134 lab=g}
C {lab_pin.sym} 2020 1670 0 1 {name=l135 lab=vdda}
C {lab_pin.sym} 2020 1700 0 1 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1840 0 0 {name=M24 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 1 {name=l137 lab=vreg}
C {lab_pin.sym} 1980 1840 0 0 {name=l138 lab=g}
C {lab_pin.sym} 2020 1810 0 1 {name=l139 lab=vdda}
C {lab_pin.sym} 2020 1840 0 1 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1980 0 0 {name=M25 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2010 0 1 {name=l141 lab=vreg}
C {lab_pin.sym} 1980 1980 0 0 {name=l142 lab=g}
C {lab_pin.sym} 2020 1950 0 1 {name=l143 lab=vdda}
C {lab_pin.sym} 2020 1980 0 1 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2120 0 0 {name=M26 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2150 0 1 {name=l145 lab=vreg}
C {lab_pin.sym} 1980 2120 0 0 {name=l146 lab=g}
C {lab_pin.sym} 2020 2090 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 2020 2120 0 1 {name=l148 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2260 0 0 {name=M27 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2290 0 1 {name=l149 lab=vreg}
C {lab_pin.sym} 1980 2260 0 0 {name=l150 lab=g}
C {lab_pin.sym} 2020 2230 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 2020 2260 0 1 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=M28 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l153 lab=vreg}
C {lab_pin.sym} 1980 2400 0 0 {name=l154 lab=g}
C {lab_pin.sym} 2020 2370 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 2020 2400 0 1 {name=l156 lab=vdda}
T {LOAD CAP} 2440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -400 0 0 {name=C2 w=58e-6 l=58e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 1 {name=l157 lab=vreg}
C {lab_pin.sym} 2500 -370 0 1 {name=l158 lab=vss}
T {5 pF on vreg} 2590 -410 0 0 0.2 0.2 {}
