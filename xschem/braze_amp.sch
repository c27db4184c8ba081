v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=vreg}
C {iopin.sym} -900 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -410 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -380 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -350 0 0 {name=p6 lab=iptat}
C {iopin.sym} -900 -320 0 0 {name=p7 lab=lda}
C {iopin.sym} -900 -290 0 0 {name=p8 lab=ldb}
C {ipin.sym} -900 -260 0 0 {name=p9 lab=cal}
C {ipin.sym} -900 -230 0 0 {name=p10 lab=calb}
C {ipin.sym} -900 -200 0 0 {name=p11 lab=rst}
C {ipin.sym} -900 -170 0 0 {name=p12 lab=rstb}
T {BIAS FROM IPTAT} -600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 200 0 0 {name=MN0 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 1 {name=l13 lab=iptat}
C {lab_pin.sym} -620 200 0 0 {name=l14 lab=iptat}
C {lab_pin.sym} -580 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -580 200 0 1 {name=l16 lab=vss}
T {iptat diode} -510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 200 0 0 {name=MN1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -400 170 0 1 {name=l17 lab=pb}
C {lab_pin.sym} -440 200 0 0 {name=l18 lab=iptat}
C {lab_pin.sym} -400 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -400 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -400 0 0 {name=MP0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -370 0 1 {name=l21 lab=pb}
C {lab_pin.sym} -440 -400 0 0 {name=l22 lab=pb}
C {lab_pin.sym} -400 -430 0 1 {name=l23 lab=vreg}
C {lab_pin.sym} -400 -400 0 1 {name=l24 lab=vreg}
T {unit 4u/4u, tail and load are three units} -330 -410 0 0 0.2 0.2 {}
T {TAIL AND INPUT PAIR} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MT1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 20 -430 0 1 {name=l27 lab=vreg}
C {lab_pin.sym} 20 -400 0 1 {name=l28 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -400 0 0 {name=MT2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -370 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 140 -400 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 180 -430 0 1 {name=l31 lab=vreg}
C {lab_pin.sym} 180 -400 0 1 {name=l32 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -400 0 0 {name=MT3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -370 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 300 -400 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 340 -430 0 1 {name=l35 lab=vreg}
C {lab_pin.sym} 340 -400 0 1 {name=l36 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=MINA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 1 {name=l37 lab=da}
C {lab_pin.sym} -20 -250 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 20 -280 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 20 -250 0 1 {name=l40 lab=vreg}
T {40 um2 for 0.7 mV sigma} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -250 0 0 {name=MIPA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -220 0 1 {name=l41 lab=db}
C {lab_pin.sym} 220 -250 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 260 -280 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 260 -250 0 1 {name=l44 lab=vreg}
T {inp drives the output side, so out rises with inp} 0 -180 0 0 0.2 0.2 {}
T {SELF-BIASED CASCODE LOAD} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RSB w=0.5e-6 l=159.7056e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 1 {name=l45 lab=da}
C {lab_pin.sym} -200 30 0 1 {name=l46 lab=lda}
T {9 units drawn as one instance, about 0.2 V on the mirror drains} -200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RSC w=0.5e-6 l=159.7056e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l63 lab=db}
C {lab_pin.sym} 400 30 0 1 {name=l64 lab=ldb}
T {matching string keeps both pair drains at one level} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MCAA l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l81 lab=lda}
C {lab_pin.sym} -20 40 0 0 {name=l82 lab=da}
C {lab_pin.sym} 20 70 0 1 {name=l83 lab=sa}
C {lab_pin.sym} 20 40 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 40 0 0 {name=MCBA l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 10 0 1 {name=l85 lab=ldb}
C {lab_pin.sym} 440 40 0 0 {name=l86 lab=da}
C {lab_pin.sym} 480 70 0 1 {name=l87 lab=sb}
C {lab_pin.sym} 480 40 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MLAA l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l89 lab=sa}
C {lab_pin.sym} -20 200 0 0 {name=l90 lab=lda}
C {lab_pin.sym} 20 230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l92 lab=vss}
T {weak inversion keeps da under 0.95 V hot} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 200 0 0 {name=MLBA l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l93 lab=sb}
C {lab_pin.sym} 440 200 0 0 {name=l94 lab=lda}
C {lab_pin.sym} 480 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l96 lab=vss}
T {SECOND STAGE} 600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MS1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l97 lab=out}
C {lab_pin.sym} 580 -400 0 0 {name=l98 lab=pb}
C {lab_pin.sym} 620 -430 0 1 {name=l99 lab=vreg}
C {lab_pin.sym} 620 -400 0 1 {name=l100 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -400 0 0 {name=MS2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -370 0 1 {name=l101 lab=out}
C {lab_pin.sym} 740 -400 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 780 -430 0 1 {name=l103 lab=vreg}
C {lab_pin.sym} 780 -400 0 1 {name=l104 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -400 0 0 {name=MS3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -370 0 1 {name=l105 lab=out}
C {lab_pin.sym} 900 -400 0 0 {name=l106 lab=pb}
C {lab_pin.sym} 940 -430 0 1 {name=l107 lab=vreg}
C {lab_pin.sym} 940 -400 0 1 {name=l108 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MD1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l109 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l110 lab=g2}
C {lab_pin.sym} 620 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 200 0 0 {name=MD2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l113 lab=out}
C {lab_pin.sym} 740 200 0 0 {name=l114 lab=g2}
C {lab_pin.sym} 780 230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l116 lab=vss}
T {two load units, so lda is the level that g2 holds} 600 280 0 0 0.2 0.2 {}
T {MILLER NETWORK AND HOLD SWITCH} 1100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=MKN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 1 {name=l117 lab=g2}
C {lab_pin.sym} 1080 -400 0 0 {name=l118 lab=calb}
C {lab_pin.sym} 1120 -370 0 1 {name=l119 lab=ldb}
C {lab_pin.sym} 1120 -400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -280 0 0 {name=MKD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l121 lab=g2}
C {lab_pin.sym} 1080 -280 0 0 {name=l122 lab=cal}
C {lab_pin.sym} 1120 -250 0 1 {name=l123 lab=g2}
C {lab_pin.sym} 1120 -280 0 1 {name=l124 lab=vss}
T {MKN parts the second stage from ldb, so Cc holds out during calibration. The dummy MKD takes back its charge, which would move out by Q/Cc and vg with it.} 1190 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=RZ1 w=0.5e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 1 {name=l125 lab=g2}
C {lab_pin.sym} 1300 -370 0 1 {name=l126 lab=rz_1}
C {sg13g2_pr/rppd.sym} 1300 -320 0 0 {name=RZ2 w=0.5e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -350 0 1 {name=l127 lab=rz_1}
C {lab_pin.sym} 1300 -290 0 1 {name=l128 lab=nc}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=CC model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l129 lab=nc}
C {lab_pin.sym} 1500 -370 0 1 {name=l130 lab=out}
T {stays across the second stage in calibration} 1590 -410 0 0 0.2 0.2 {}
T {RESET SWITCH} 1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l135 lab=lda}
C {lab_pin.sym} 1080 100 0 0 {name=l136 lab=rst}
C {lab_pin.sym} 1120 130 0 1 {name=l137 lab=ldb}
C {lab_pin.sym} 1120 100 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 220 0 0 {name=MRP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 250 0 1 {name=l139 lab=lda}
C {lab_pin.sym} 1080 220 0 0 {name=l140 lab=rstb}
C {lab_pin.sym} 1120 190 0 1 {name=l141 lab=ldb}
C {lab_pin.sym} 1120 220 0 1 {name=l142 lab=vreg}
T {balances ldb against lda before a trial} 1190 210 0 0 0.2 0.2 {}
T {SECOND FINGERS} -1500 -400 0 0 0.3 0.3 {}
T {each device here and its first finger are drawn as one pair of fingers in the layout} -1500 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -250 0 0 {name=MINB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -280 0 1 {name=l901 lab=tail}
C {lab_pin.sym} -1520 -250 0 0 {name=l902 lab=inn}
C {lab_pin.sym} -1480 -220 0 1 {name=l903 lab=da}
C {lab_pin.sym} -1480 -250 0 1 {name=l904 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -250 0 0 {name=MIPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 -280 0 1 {name=l905 lab=tail}
C {lab_pin.sym} -1320 -250 0 0 {name=l906 lab=inp}
C {lab_pin.sym} -1280 -220 0 1 {name=l907 lab=db}
C {lab_pin.sym} -1280 -250 0 1 {name=l908 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -250 0 0 {name=MLAB l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -280 0 1 {name=l909 lab=sa}
C {lab_pin.sym} -1120 -250 0 0 {name=l910 lab=lda}
C {lab_pin.sym} -1080 -220 0 1 {name=l911 lab=vss}
C {lab_pin.sym} -1080 -250 0 1 {name=l912 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -250 0 0 {name=MLBB l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -280 0 1 {name=l913 lab=sb}
C {lab_pin.sym} -920 -250 0 0 {name=l914 lab=lda}
C {lab_pin.sym} -880 -220 0 1 {name=l915 lab=vss}
C {lab_pin.sym} -880 -250 0 1 {name=l916 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 -250 0 0 {name=MCAB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -280 0 1 {name=l917 lab=lda}
C {lab_pin.sym} -720 -250 0 0 {name=l918 lab=da}
C {lab_pin.sym} -680 -220 0 1 {name=l919 lab=sa}
C {lab_pin.sym} -680 -250 0 1 {name=l920 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -250 0 0 {name=MCBB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -280 0 1 {name=l921 lab=ldb}
C {lab_pin.sym} -520 -250 0 0 {name=l922 lab=da}
C {lab_pin.sym} -480 -220 0 1 {name=l923 lab=sb}
C {lab_pin.sym} -480 -250 0 1 {name=l924 lab=vss}
