v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vreg}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=vg}
C {iopin.sym} -700 -410 0 0 {name=p4 lab=lda}
C {iopin.sym} -700 -380 0 0 {name=p5 lab=ldb}
C {ipin.sym} -700 -350 0 0 {name=p6 lab=s}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=sb}
C {ipin.sym} -700 -290 0 0 {name=p8 lab=h}
C {ipin.sym} -700 -260 0 0 {name=p9 lab=hb}
C {ipin.sym} -700 -230 0 0 {name=p10 lab=m0}
C {ipin.sym} -700 -200 0 0 {name=p11 lab=m1}
C {ipin.sym} -700 -170 0 0 {name=p12 lab=m2}
C {ipin.sym} -700 -140 0 0 {name=p13 lab=m3}
C {ipin.sym} -700 -110 0 0 {name=p14 lab=m4}
C {ipin.sym} -700 -80 0 0 {name=p15 lab=vref}
T {UNIT CURRENT REFERENCE} 800 -1860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1700 0 0 {name=MPB l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1730 0 1 {name=l201 lab=vreg}
C {lab_pin.sym} 780 -1700 0 0 {name=l202 lab=vg}
C {lab_pin.sym} 820 -1670 0 1 {name=l203 lab=tail}
C {lab_pin.sym} 820 -1700 0 1 {name=l204 lab=vreg}
T {tail, an eighth of a core mirror leg, so the follower runs once the core does} 890 -1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1550 0 0 {name=MIA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1580 0 1 {name=l205 lab=tail}
C {lab_pin.sym} 780 -1550 0 0 {name=l206 lab=vref}
C {lab_pin.sym} 820 -1520 0 1 {name=l207 lab=na}
C {lab_pin.sym} 820 -1550 0 1 {name=l208 lab=vreg}
T {8 um2 a side, an offset sigma of about 1.6 mV or 0.3% of the unit; the body on vreg lifts tail above n1} 890 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1550 0 0 {name=MIR l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1580 0 1 {name=l209 lab=tail}
C {lab_pin.sym} 1280 -1550 0 0 {name=l210 lab=r}
C {lab_pin.sym} 1320 -1520 0 1 {name=l211 lab=n1}
C {lab_pin.sym} 1320 -1550 0 1 {name=l212 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -1400 0 0 {name=MLA l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1430 0 1 {name=l213 lab=na}
C {lab_pin.sym} 780 -1400 0 0 {name=l214 lab=na}
C {lab_pin.sym} 820 -1370 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 820 -1400 0 1 {name=l216 lab=vss}
T {pair load} 890 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -1400 0 0 {name=MLB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -1430 0 1 {name=l217 lab=n1}
C {lab_pin.sym} 1280 -1400 0 0 {name=l218 lab=na}
C {lab_pin.sym} 1320 -1370 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1320 -1400 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -1400 0 0 {name=CC w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -1430 0 1 {name=l221 lab=n1}
C {lab_pin.sym} 1800 -1370 0 1 {name=l222 lab=vss}
T {0.5 pF on the only slow node puts the crossing at 0.3 to 0.5 MHz, far below the pole at r} 1890 -1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -1250 0 0 {name=MNF l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1280 0 1 {name=l223 lab=pd}
C {lab_pin.sym} 780 -1250 0 0 {name=l224 lab=n1}
C {lab_pin.sym} 820 -1220 0 1 {name=l225 lab=r}
C {lab_pin.sym} 820 -1250 0 1 {name=l226 lab=vss}
T {follower: r sees 1/gm, so the strip's own pole drops out of the loop} 890 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -1250 0 0 {name=RU w=0.5e-6 l=1704.4112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -1280 0 1 {name=l227 lab=r}
C {lab_pin.sym} 1300 -1220 0 1 {name=l228 lab=vss}
T {17 units, 0.88 MOhm with vref across it} 1390 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -1100 0 0 {name=MPD1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1130 0 1 {name=l229 lab=vreg}
C {lab_pin.sym} 780 -1100 0 0 {name=l230 lab=pd}
C {lab_pin.sym} 820 -1070 0 1 {name=l231 lab=pd}
C {lab_pin.sym} 820 -1100 0 1 {name=l232 lab=vreg}
T {diode, three units} 890 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -1100 0 0 {name=MPD2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -1130 0 1 {name=l233 lab=vreg}
C {lab_pin.sym} 940 -1100 0 0 {name=l234 lab=pd}
C {lab_pin.sym} 980 -1070 0 1 {name=l235 lab=pd}
C {lab_pin.sym} 980 -1100 0 1 {name=l236 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -1100 0 0 {name=MPD3 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -1130 0 1 {name=l237 lab=vreg}
C {lab_pin.sym} 1100 -1100 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 1140 -1070 0 1 {name=l239 lab=pd}
C {lab_pin.sym} 1140 -1100 0 1 {name=l240 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1100 0 0 {name=MPM l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1130 0 1 {name=l241 lab=vreg}
C {lab_pin.sym} 1280 -1100 0 0 {name=l242 lab=pd}
C {lab_pin.sym} 1320 -1070 0 1 {name=l243 lab=nd}
C {lab_pin.sym} 1320 -1100 0 1 {name=l244 lab=vreg}
T {one unit, vref / (3 RU), into the reference diodes} 1390 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1100 0 0 {name=MPS l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1130 0 1 {name=l245 lab=vreg}
C {lab_pin.sym} 1780 -1100 0 0 {name=l246 lab=vg}
C {lab_pin.sym} 1820 -1070 0 1 {name=l247 lab=sd}
C {lab_pin.sym} 1820 -1100 0 1 {name=l248 lab=vreg}
T {PTAT copy, an eighth of a core mirror leg} 1890 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -950 0 0 {name=MSD1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -980 0 1 {name=l249 lab=sd}
C {lab_pin.sym} 1780 -950 0 0 {name=l250 lab=sd}
C {lab_pin.sym} 1820 -920 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1820 -950 0 1 {name=l252 lab=vss}
T {diode, three units} 1890 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -950 0 0 {name=MSD2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -980 0 1 {name=l253 lab=sd}
C {lab_pin.sym} 1940 -950 0 0 {name=l254 lab=sd}
C {lab_pin.sym} 1980 -920 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1980 -950 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -950 0 0 {name=MSD3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -980 0 1 {name=l257 lab=sd}
C {lab_pin.sym} 2100 -950 0 0 {name=l258 lab=sd}
C {lab_pin.sym} 2140 -920 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2140 -950 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -950 0 0 {name=MSS l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -980 0 1 {name=l261 lab=nd}
C {lab_pin.sym} 2280 -950 0 0 {name=l262 lab=sd}
C {lab_pin.sym} 2320 -920 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 2320 -950 0 1 {name=l264 lab=vss}
T {takes a third of the copy from the reference diodes, so the unit falls with temperature as gm1 of the PTAT-biased pair does} 2390 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MND1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one of the twenty reference units} 890 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l59 lab=nd}
C {lab_pin.sym} 780 -200 0 0 {name=l60 lab=nd}
C {lab_pin.sym} 820 -170 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -200 0 0 {name=MND2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -230 0 1 {name=l63 lab=nd}
C {lab_pin.sym} 940 -200 0 0 {name=l64 lab=nd}
C {lab_pin.sym} 980 -170 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 980 -200 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -200 0 0 {name=MND3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -230 0 1 {name=l67 lab=nd}
C {lab_pin.sym} 1100 -200 0 0 {name=l68 lab=nd}
C {lab_pin.sym} 1140 -170 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1140 -200 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -200 0 0 {name=MND4 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l71 lab=nd}
C {lab_pin.sym} 1260 -200 0 0 {name=l72 lab=nd}
C {lab_pin.sym} 1300 -170 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1300 -200 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -200 0 0 {name=MND5 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 1 {name=l75 lab=nd}
C {lab_pin.sym} 1420 -200 0 0 {name=l76 lab=nd}
C {lab_pin.sym} 1460 -170 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1460 -200 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -50 0 0 {name=MND6 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l79 lab=nd}
C {lab_pin.sym} 780 -50 0 0 {name=l80 lab=nd}
C {lab_pin.sym} 820 -20 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 820 -50 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -50 0 0 {name=MND7 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -80 0 1 {name=l83 lab=nd}
C {lab_pin.sym} 940 -50 0 0 {name=l84 lab=nd}
C {lab_pin.sym} 980 -20 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 980 -50 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -50 0 0 {name=MND8 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -80 0 1 {name=l87 lab=nd}
C {lab_pin.sym} 1100 -50 0 0 {name=l88 lab=nd}
C {lab_pin.sym} 1140 -20 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1140 -50 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -50 0 0 {name=MND9 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -80 0 1 {name=l91 lab=nd}
C {lab_pin.sym} 1260 -50 0 0 {name=l92 lab=nd}
C {lab_pin.sym} 1300 -20 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1300 -50 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -50 0 0 {name=MND10 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -80 0 1 {name=l95 lab=nd}
C {lab_pin.sym} 1420 -50 0 0 {name=l96 lab=nd}
C {lab_pin.sym} 1460 -20 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1460 -50 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MND11 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l99 lab=nd}
C {lab_pin.sym} 780 100 0 0 {name=l100 lab=nd}
C {lab_pin.sym} 820 130 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 100 0 0 {name=MND12 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l103 lab=nd}
C {lab_pin.sym} 940 100 0 0 {name=l104 lab=nd}
C {lab_pin.sym} 980 130 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 980 100 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 100 0 0 {name=MND13 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 70 0 1 {name=l107 lab=nd}
C {lab_pin.sym} 1100 100 0 0 {name=l108 lab=nd}
C {lab_pin.sym} 1140 130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1140 100 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 100 0 0 {name=MND14 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 70 0 1 {name=l111 lab=nd}
C {lab_pin.sym} 1260 100 0 0 {name=l112 lab=nd}
C {lab_pin.sym} 1300 130 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1300 100 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=MND15 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 70 0 1 {name=l115 lab=nd}
C {lab_pin.sym} 1420 100 0 0 {name=l116 lab=nd}
C {lab_pin.sym} 1460 130 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1460 100 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=MND16 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l119 lab=nd}
C {lab_pin.sym} 780 250 0 0 {name=l120 lab=nd}
C {lab_pin.sym} 820 280 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 250 0 0 {name=MND17 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 1 {name=l123 lab=nd}
C {lab_pin.sym} 940 250 0 0 {name=l124 lab=nd}
C {lab_pin.sym} 980 280 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 980 250 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 250 0 0 {name=MND18 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 220 0 1 {name=l127 lab=nd}
C {lab_pin.sym} 1100 250 0 0 {name=l128 lab=nd}
C {lab_pin.sym} 1140 280 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1140 250 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 250 0 0 {name=MND19 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 220 0 1 {name=l131 lab=nd}
C {lab_pin.sym} 1260 250 0 0 {name=l132 lab=nd}
C {lab_pin.sym} 1300 280 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1300 250 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 250 0 0 {name=MND20 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 220 0 1 {name=l135 lab=nd}
C {lab_pin.sym} 1420 250 0 0 {name=l136 lab=nd}
C {lab_pin.sym} 1460 280 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1460 250 0 1 {name=l138 lab=vss}
T {twenty units, so one unit is a twentieth of vref / (3 RU) less the PTAT share} 800 420 0 0 0.2 0.2 {}
T {BINARY WEIGHTS} 0 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MU0_1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l139 lab=b0}
C {lab_pin.sym} -20 800 0 0 {name=l140 lab=nd}
C {lab_pin.sym} 20 830 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1250 0 0 {name=MU1_1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 1, two units} 90 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1220 0 1 {name=l143 lab=b1}
C {lab_pin.sym} -20 1250 0 0 {name=l144 lab=nd}
C {lab_pin.sym} 20 1280 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1250 0 0 {name=MU1_2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1220 0 1 {name=l147 lab=b1}
C {lab_pin.sym} 140 1250 0 0 {name=l148 lab=nd}
C {lab_pin.sym} 180 1280 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 180 1250 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MU2_1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 2, four units} 90 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1670 0 1 {name=l151 lab=b2}
C {lab_pin.sym} -20 1700 0 0 {name=l152 lab=nd}
C {lab_pin.sym} 20 1730 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 1700 0 0 {name=MU2_2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1670 0 1 {name=l155 lab=b2}
C {lab_pin.sym} 140 1700 0 0 {name=l156 lab=nd}
C {lab_pin.sym} 180 1730 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 180 1700 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1700 0 0 {name=MU2_3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1670 0 1 {name=l159 lab=b2}
C {lab_pin.sym} 300 1700 0 0 {name=l160 lab=nd}
C {lab_pin.sym} 340 1730 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 340 1700 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1700 0 0 {name=MU2_4 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l163 lab=b2}
C {lab_pin.sym} 460 1700 0 0 {name=l164 lab=nd}
C {lab_pin.sym} 500 1730 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 500 1700 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2150 0 0 {name=MU3_1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 3, eight units} 90 2140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2120 0 1 {name=l167 lab=b3}
C {lab_pin.sym} -20 2150 0 0 {name=l168 lab=nd}
C {lab_pin.sym} 20 2180 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 2150 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2150 0 0 {name=MU3_2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2120 0 1 {name=l171 lab=b3}
C {lab_pin.sym} 140 2150 0 0 {name=l172 lab=nd}
C {lab_pin.sym} 180 2180 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 180 2150 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2150 0 0 {name=MU3_3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2120 0 1 {name=l175 lab=b3}
C {lab_pin.sym} 300 2150 0 0 {name=l176 lab=nd}
C {lab_pin.sym} 340 2180 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 340 2150 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2150 0 0 {name=MU3_4 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2120 0 1 {name=l179 lab=b3}
C {lab_pin.sym} 460 2150 0 0 {name=l180 lab=nd}
C {lab_pin.sym} 500 2180 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 500 2150 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2150 0 0 {name=MU3_5 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2120 0 1 {name=l183 lab=b3}
C {lab_pin.sym} 620 2150 0 0 {name=l184 lab=nd}
C {lab_pin.sym} 660 2180 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 660 2150 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2150 0 0 {name=MU3_6 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2120 0 1 {name=l187 lab=b3}
C {lab_pin.sym} 780 2150 0 0 {name=l188 lab=nd}
C {lab_pin.sym} 820 2180 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 820 2150 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2150 0 0 {name=MU3_7 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2120 0 1 {name=l191 lab=b3}
C {lab_pin.sym} 940 2150 0 0 {name=l192 lab=nd}
C {lab_pin.sym} 980 2180 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 980 2150 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2150 0 0 {name=MU3_8 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2120 0 1 {name=l195 lab=b3}
C {lab_pin.sym} 1100 2150 0 0 {name=l196 lab=nd}
C {lab_pin.sym} 1140 2180 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1140 2150 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MU4_1 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bit 4, sixteen units} 90 2590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2570 0 1 {name=l199 lab=b4}
C {lab_pin.sym} -20 2600 0 0 {name=l200 lab=nd}
C {lab_pin.sym} 20 2630 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2600 0 0 {name=MU4_2 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2570 0 1 {name=l203 lab=b4}
C {lab_pin.sym} 140 2600 0 0 {name=l204 lab=nd}
C {lab_pin.sym} 180 2630 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 180 2600 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2600 0 0 {name=MU4_3 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2570 0 1 {name=l207 lab=b4}
C {lab_pin.sym} 300 2600 0 0 {name=l208 lab=nd}
C {lab_pin.sym} 340 2630 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 340 2600 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2600 0 0 {name=MU4_4 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2570 0 1 {name=l211 lab=b4}
C {lab_pin.sym} 460 2600 0 0 {name=l212 lab=nd}
C {lab_pin.sym} 500 2630 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 500 2600 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2600 0 0 {name=MU4_5 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l215 lab=b4}
C {lab_pin.sym} 620 2600 0 0 {name=l216 lab=nd}
C {lab_pin.sym} 660 2630 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MU4_6 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2570 0 1 {name=l219 lab=b4}
C {lab_pin.sym} 780 2600 0 0 {name=l220 lab=nd}
C {lab_pin.sym} 820 2630 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 820 2600 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2600 0 0 {name=MU4_7 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2570 0 1 {name=l223 lab=b4}
C {lab_pin.sym} 940 2600 0 0 {name=l224 lab=nd}
C {lab_pin.sym} 980 2630 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 980 2600 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2600 0 0 {name=MU4_8 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2570 0 1 {name=l227 lab=b4}
C {lab_pin.sym} 1100 2600 0 0 {name=l228 lab=nd}
C {lab_pin.sym} 1140 2630 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1140 2600 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2750 0 0 {name=MU4_9 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2720 0 1 {name=l231 lab=b4}
C {lab_pin.sym} -20 2750 0 0 {name=l232 lab=nd}
C {lab_pin.sym} 20 2780 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 20 2750 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2750 0 0 {name=MU4_10 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2720 0 1 {name=l235 lab=b4}
C {lab_pin.sym} 140 2750 0 0 {name=l236 lab=nd}
C {lab_pin.sym} 180 2780 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 180 2750 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2750 0 0 {name=MU4_11 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2720 0 1 {name=l239 lab=b4}
C {lab_pin.sym} 300 2750 0 0 {name=l240 lab=nd}
C {lab_pin.sym} 340 2780 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 340 2750 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2750 0 0 {name=MU4_12 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2720 0 1 {name=l243 lab=b4}
C {lab_pin.sym} 460 2750 0 0 {name=l244 lab=nd}
C {lab_pin.sym} 500 2780 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 500 2750 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2750 0 0 {name=MU4_13 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2720 0 1 {name=l247 lab=b4}
C {lab_pin.sym} 620 2750 0 0 {name=l248 lab=nd}
C {lab_pin.sym} 660 2780 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 660 2750 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2750 0 0 {name=MU4_14 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2720 0 1 {name=l251 lab=b4}
C {lab_pin.sym} 780 2750 0 0 {name=l252 lab=nd}
C {lab_pin.sym} 820 2780 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 820 2750 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2750 0 0 {name=MU4_15 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2720 0 1 {name=l255 lab=b4}
C {lab_pin.sym} 940 2750 0 0 {name=l256 lab=nd}
C {lab_pin.sym} 980 2780 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 980 2750 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2750 0 0 {name=MU4_16 l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2720 0 1 {name=l259 lab=b4}
C {lab_pin.sym} 1100 2750 0 0 {name=l260 lab=nd}
C {lab_pin.sym} 1140 2780 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 1140 2750 0 1 {name=l262 lab=vss}
T {unit 1.5u/10u, 15 um2 for DNL under 0.5 LSB} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 450 0 0 {name=MHA l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l263 lab=bh}
C {lab_pin.sym} 1580 450 0 0 {name=l264 lab=nd}
C {lab_pin.sym} 1620 480 0 1 {name=l265 lab=hm}
C {lab_pin.sym} 1620 450 0 1 {name=l266 lab=vss}
T {two units in series make the half LSB} 1690 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MHB l=10u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lower of the half-LSB pair} 1690 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 1 {name=l267 lab=hm}
C {lab_pin.sym} 1580 600 0 0 {name=l268 lab=nd}
C {lab_pin.sym} 1620 630 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l270 lab=vss}
T {BIT SWITCHES} 2000 300 0 0 0.2 0.2 {}
T {an idle bit dumps its current into vreg so its node stays biased} 2000 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 450 0 0 {name=MSM0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum switch, Ron far below the unit's output resistance} 2090 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 420 0 1 {name=l271 lab=dac}
C {lab_pin.sym} 1980 450 0 0 {name=l272 lab=m0}
C {lab_pin.sym} 2020 480 0 1 {name=l273 lab=b0}
C {lab_pin.sym} 2020 450 0 1 {name=l274 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 450 0 0 {name=MQM0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {parks the idle unit on vreg, minimum size} 2390 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 480 0 1 {name=l275 lab=b0}
C {lab_pin.sym} 2280 450 0 0 {name=l276 lab=m0}
C {lab_pin.sym} 2320 420 0 1 {name=l277 lab=vreg}
C {lab_pin.sym} 2320 450 0 1 {name=l278 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MSM1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum switch} 2090 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 1 {name=l279 lab=dac}
C {lab_pin.sym} 1980 600 0 0 {name=l280 lab=m1}
C {lab_pin.sym} 2020 630 0 1 {name=l281 lab=b1}
C {lab_pin.sym} 2020 600 0 1 {name=l282 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 600 0 0 {name=MQM1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {park, minimum size} 2390 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 630 0 1 {name=l283 lab=b1}
C {lab_pin.sym} 2280 600 0 0 {name=l284 lab=m1}
C {lab_pin.sym} 2320 570 0 1 {name=l285 lab=vreg}
C {lab_pin.sym} 2320 600 0 1 {name=l286 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 750 0 0 {name=MSM2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum switch} 2090 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 720 0 1 {name=l287 lab=dac}
C {lab_pin.sym} 1980 750 0 0 {name=l288 lab=m2}
C {lab_pin.sym} 2020 780 0 1 {name=l289 lab=b2}
C {lab_pin.sym} 2020 750 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 750 0 0 {name=MQM2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {park, minimum size} 2390 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 780 0 1 {name=l291 lab=b2}
C {lab_pin.sym} 2280 750 0 0 {name=l292 lab=m2}
C {lab_pin.sym} 2320 720 0 1 {name=l293 lab=vreg}
C {lab_pin.sym} 2320 750 0 1 {name=l294 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MSM3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum switch} 2090 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 870 0 1 {name=l295 lab=dac}
C {lab_pin.sym} 1980 900 0 0 {name=l296 lab=m3}
C {lab_pin.sym} 2020 930 0 1 {name=l297 lab=b3}
C {lab_pin.sym} 2020 900 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 900 0 0 {name=MQM3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {park, minimum size} 2390 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 930 0 1 {name=l299 lab=b3}
C {lab_pin.sym} 2280 900 0 0 {name=l300 lab=m3}
C {lab_pin.sym} 2320 870 0 1 {name=l301 lab=vreg}
C {lab_pin.sym} 2320 900 0 1 {name=l302 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1050 0 0 {name=MSM4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum switch} 2090 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1020 0 1 {name=l303 lab=dac}
C {lab_pin.sym} 1980 1050 0 0 {name=l304 lab=m4}
C {lab_pin.sym} 2020 1080 0 1 {name=l305 lab=b4}
C {lab_pin.sym} 2020 1050 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1050 0 0 {name=MQM4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {park, minimum size} 2390 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1080 0 1 {name=l307 lab=b4}
C {lab_pin.sym} 2280 1050 0 0 {name=l308 lab=m4}
C {lab_pin.sym} 2320 1020 0 1 {name=l309 lab=vreg}
C {lab_pin.sym} 2320 1050 0 1 {name=l310 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MSH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum switch} 2090 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l311 lab=dac}
C {lab_pin.sym} 1980 1200 0 0 {name=l312 lab=h}
C {lab_pin.sym} 2020 1230 0 1 {name=l313 lab=bh}
C {lab_pin.sym} 2020 1200 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1200 0 0 {name=MQH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {park, minimum size} 2390 1190 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 1230 0 1 {name=l315 lab=bh}
C {lab_pin.sym} 2280 1200 0 0 {name=l316 lab=h}
C {lab_pin.sym} 2320 1170 0 1 {name=l317 lab=vreg}
C {lab_pin.sym} 2320 1200 0 1 {name=l318 lab=vreg}
T {SIGN SWITCHES} 2700 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 450 0 0 {name=MSA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 420 0 1 {name=l319 lab=lda}
C {lab_pin.sym} 2680 450 0 0 {name=l320 lab=s}
C {lab_pin.sym} 2720 480 0 1 {name=l321 lab=dac}
C {lab_pin.sym} 2720 450 0 1 {name=l322 lab=vss}
T {s = 1 sinks on lda, out falls} 2790 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 600 0 0 {name=MSB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l323 lab=ldb}
C {lab_pin.sym} 2680 600 0 0 {name=l324 lab=sb}
C {lab_pin.sym} 2720 630 0 1 {name=l325 lab=dac}
C {lab_pin.sym} 2720 600 0 1 {name=l326 lab=vss}
T {s = 0 sinks on ldb, out rises} 2790 590 0 0 0.2 0.2 {}
