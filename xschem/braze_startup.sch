v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vreg}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vg}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=ibn}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=vref}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=kick}
C {opin.sym} -400 -190 0 0 {name=p8 lab=ok_h}
C {opin.sym} -400 -160 0 0 {name=p9 lab=por_h}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=en_h}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vhv}
C {ipin.sym} -400 -70 0 0 {name=p15 lab=ibias}
T {DIVIDER} -60 -520 0 0 0.4 0.4 {}
T {RUN DETECT} 440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -400 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l109 lab=d13}
C {lab_pin.sym} 480 -400 0 0 {name=l110 lab=ok_h}
C {lab_pin.sym} 520 -370 0 1 {name=l111 lab=tap_ok}
C {lab_pin.sym} 520 -400 0 1 {name=l112 lab=vss}
T {ok hysteresis} 590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -260 0 0 {name=M2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l113 lab=nrun_1}
C {lab_pin.sym} 480 -260 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 520 -290 0 1 {name=l115 lab=vhv}
C {lab_pin.sym} 520 -260 0 1 {name=l116 lab=vhv}
T {weak pull-up, tens of nA} 590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -120 0 0 {name=M3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M2} 590 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -90 0 1 {name=l117 lab=nrun_2}
C {lab_pin.sym} 480 -120 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l119 lab=nrun_1}
C {lab_pin.sym} 520 -120 0 1 {name=l120 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 20 0 0 {name=M4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M2} 590 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 50 0 1 {name=l121 lab=nrun_3}
C {lab_pin.sym} 480 20 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 520 -10 0 1 {name=l123 lab=nrun_2}
C {lab_pin.sym} 520 20 0 1 {name=l124 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 160 0 0 {name=M5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M2} 590 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 190 0 1 {name=l125 lab=nrun_4}
C {lab_pin.sym} 480 160 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 520 130 0 1 {name=l127 lab=nrun_3}
C {lab_pin.sym} 520 160 0 1 {name=l128 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=M6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M2} 590 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 330 0 1 {name=l129 lab=nrun_5}
C {lab_pin.sym} 480 300 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 520 270 0 1 {name=l131 lab=nrun_4}
C {lab_pin.sym} 520 300 0 1 {name=l132 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 440 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M2} 590 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 470 0 1 {name=l133 lab=nrun}
C {lab_pin.sym} 480 440 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 520 410 0 1 {name=l135 lab=nrun_5}
C {lab_pin.sym} 520 440 0 1 {name=l136 lab=vhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 580 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l137 lab=nrun}
C {lab_pin.sym} 480 580 0 0 {name=l138 lab=ibn}
C {lab_pin.sym} 520 610 0 1 {name=l139 lab=s1}
C {lab_pin.sym} 520 580 0 1 {name=l140 lab=vss}
T {ibn flows} 590 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 720 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l141 lab=s1}
C {lab_pin.sym} 480 720 0 0 {name=l142 lab=y}
C {lab_pin.sym} 520 750 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 720 0 1 {name=l144 lab=vss}
T {gate on y: about 1 uA once Q2 conducts, nA with both npn off (y below 0.3 V); an npn copy of Q2 here stalled the solver in saturation} 590 710 0 0 0.2 0.2 {}
T {KICK LOGIC} 940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l145 lab=kickb}
C {lab_pin.sym} 980 -400 0 0 {name=l146 lab=en_h}
C {lab_pin.sym} 1020 -430 0 1 {name=l147 lab=vhv}
C {lab_pin.sym} 1020 -400 0 1 {name=l148 lab=vhv}
T {kick while enabled and not running} 1090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=M11 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l149 lab=kickb}
C {lab_pin.sym} 980 -260 0 0 {name=l150 lab=nrun}
C {lab_pin.sym} 1020 -290 0 1 {name=l151 lab=vhv}
C {lab_pin.sym} 1020 -260 0 1 {name=l152 lab=vhv}
T {long gates on slow nodes limit crowbar} 1090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -120 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, minimum length on the fast en_h} 1090 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -150 0 1 {name=l153 lab=kickb}
C {lab_pin.sym} 980 -120 0 0 {name=l154 lab=en_h}
C {lab_pin.sym} 1020 -90 0 1 {name=l155 lab=x1}
C {lab_pin.sym} 1020 -120 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=M13 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, 2 um on nrun} 1090 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -10 0 1 {name=l157 lab=x1}
C {lab_pin.sym} 980 20 0 0 {name=l158 lab=nrun}
C {lab_pin.sym} 1020 50 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1020 20 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {kick_on inverter, minimum size} 1090 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 190 0 1 {name=l161 lab=kick_on}
C {lab_pin.sym} 980 160 0 0 {name=l162 lab=kickb}
C {lab_pin.sym} 1020 130 0 1 {name=l163 lab=vhv}
C {lab_pin.sym} 1020 160 0 1 {name=l164 lab=vhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {kick_on inverter, minimum size} 1090 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 270 0 1 {name=l165 lab=kick_on}
C {lab_pin.sym} 980 300 0 0 {name=l166 lab=kickb}
C {lab_pin.sym} 1020 330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 440 0 0 {name=M16 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {run inverter, 2 um like its input} 1090 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 470 0 1 {name=l169 lab=run}
C {lab_pin.sym} 980 440 0 0 {name=l170 lab=nrun}
C {lab_pin.sym} 1020 410 0 1 {name=l171 lab=vhv}
C {lab_pin.sym} 1020 440 0 1 {name=l172 lab=vhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 580 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {run inverter, 2 um like its input} 1090 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 550 0 1 {name=l173 lab=run}
C {lab_pin.sym} 980 580 0 0 {name=l174 lab=nrun}
C {lab_pin.sym} 1020 610 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1020 580 0 1 {name=l176 lab=vss}
T {KICKS} 1440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M18 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l177 lab=vg}
C {lab_pin.sym} 1480 -400 0 0 {name=l178 lab=nrun}
C {lab_pin.sym} 1520 -370 0 1 {name=l179 lab=kg1}
C {lab_pin.sym} 1520 -400 0 1 {name=l180 lab=vss}
T {pull of about 10 uA on the amplifier output, so it overcomes the amplifier in the state with both npn off; eased by nrun as the detector MD takes current} 1590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -260 0 0 {name=M19 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {en_h stack, 4 um like M18} 1590 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -290 0 1 {name=l181 lab=kg1}
C {lab_pin.sym} 1480 -260 0 0 {name=l182 lab=en_h}
C {lab_pin.sym} 1520 -230 0 1 {name=l183 lab=kg2}
C {lab_pin.sym} 1520 -260 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -120 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {en_h stack, 4 um like M18} 1590 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -150 0 1 {name=l185 lab=kg2}
C {lab_pin.sym} 1480 -120 0 0 {name=l186 lab=en_h}
C {lab_pin.sym} 1520 -90 0 1 {name=l187 lab=kg3}
C {lab_pin.sym} 1520 -120 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 20 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {en_h stack, 4 um like M18} 1590 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -10 0 1 {name=l189 lab=kg3}
C {lab_pin.sym} 1480 20 0 0 {name=l190 lab=en_h}
C {lab_pin.sym} 1520 50 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1520 20 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 160 0 0 {name=M22 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l193 lab=vdda}
C {lab_pin.sym} 1480 160 0 0 {name=l194 lab=vhv}
C {lab_pin.sym} 1520 190 0 1 {name=l195 lab=kc}
C {lab_pin.sym} 1520 160 0 1 {name=l196 lab=vss}
T {cascode keeps 3.6 V off the gates} 1590 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M23 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l197 lab=kc}
C {lab_pin.sym} 1480 300 0 0 {name=l198 lab=pkick}
C {lab_pin.sym} 1520 330 0 1 {name=l199 lab=kp1}
C {lab_pin.sym} 1520 300 0 1 {name=l200 lab=vss}
T {pre-regulator kick, 0.7 to 1.9 uA} 1590 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 440 0 0 {name=M24 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {in series with M23, 20 um in all} 1590 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 410 0 1 {name=l201 lab=kp1}
C {lab_pin.sym} 1480 440 0 0 {name=l202 lab=pkick}
C {lab_pin.sym} 1520 470 0 1 {name=l203 lab=kick}
C {lab_pin.sym} 1520 440 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 580 0 0 {name=M25 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l205 lab=pkick}
C {lab_pin.sym} 1480 580 0 0 {name=l206 lab=kickb}
C {lab_pin.sym} 1520 550 0 1 {name=l207 lab=vhv}
C {lab_pin.sym} 1520 580 0 1 {name=l208 lab=vhv}
T {weak, so ibn can override it} 1590 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 720 0 0 {name=M26 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {in parallel with M25} 1590 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 750 0 1 {name=l209 lab=pkick}
C {lab_pin.sym} 1480 720 0 0 {name=l210 lab=kickb}
C {lab_pin.sym} 1520 690 0 1 {name=l211 lab=vhv}
C {lab_pin.sym} 1520 720 0 1 {name=l212 lab=vhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 860 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pkick low while not kicking, minimum size} 1590 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 830 0 1 {name=l213 lab=pkick}
C {lab_pin.sym} 1480 860 0 0 {name=l214 lab=kickb}
C {lab_pin.sym} 1520 890 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1520 860 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M28 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l217 lab=pkick}
C {lab_pin.sym} 1480 1000 0 0 {name=l218 lab=ibn}
C {lab_pin.sym} 1520 1030 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l220 lab=vss}
T {ends the kick as soon as ibn rises} 1590 990 0 0 0.2 0.2 {}
T {POWER-ON} 1940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1280 0 0 {name=M41 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l269 lab=porb}
C {lab_pin.sym} 1980 1280 0 0 {name=l270 lab=tap_por}
C {lab_pin.sym} 2020 1310 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2020 1280 0 1 {name=l272 lab=vss}
T {trips near 2 V against the pull-up} 2090 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1420 0 0 {name=M42 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1450 0 1 {name=l273 lab=por_h}
C {lab_pin.sym} 1980 1420 0 0 {name=l274 lab=porb}
C {lab_pin.sym} 2020 1390 0 1 {name=l275 lab=vhv}
C {lab_pin.sym} 2020 1420 0 1 {name=l276 lab=vhv}
T {long gates limit crowbar} 2090 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1560 0 0 {name=M43 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long gate, as M42} 2090 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1530 0 1 {name=l277 lab=por_h}
C {lab_pin.sym} 1980 1560 0 0 {name=l278 lab=porb}
C {lab_pin.sym} 2020 1590 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2020 1560 0 1 {name=l280 lab=vss}
T {OK COMPARATOR} 2440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -400 0 0 {name=M44 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 1 {name=l281 lab=pb}
C {lab_pin.sym} 2480 -400 0 0 {name=l282 lab=ibias}
C {lab_pin.sym} 2520 -370 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 2520 -400 0 1 {name=l284 lab=vss}
T {mirror of the ibn diode, 1:16} 2590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -260 0 0 {name=M45 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pb diode, 2u/4u like the tail it sets} 2590 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -230 0 1 {name=l285 lab=pb}
C {lab_pin.sym} 2480 -260 0 0 {name=l286 lab=pb}
C {lab_pin.sym} 2520 -290 0 1 {name=l287 lab=vreg}
C {lab_pin.sym} 2520 -260 0 1 {name=l288 lab=vreg}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -120 0 0 {name=M46 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -90 0 1 {name=l289 lab=ct}
C {lab_pin.sym} 2480 -120 0 0 {name=l290 lab=pb}
C {lab_pin.sym} 2520 -150 0 1 {name=l291 lab=vreg}
C {lab_pin.sym} 2520 -120 0 1 {name=l292 lab=vreg}
T {tail} 2590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 20 0 0 {name=M47 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 50 0 1 {name=l293 lab=n1}
C {lab_pin.sym} 2480 20 0 0 {name=l294 lab=tap_ok}
C {lab_pin.sym} 2520 -10 0 1 {name=l295 lab=ct}
C {lab_pin.sym} 2520 20 0 1 {name=l296 lab=vreg}
T {pair, W.L 16 um2} 2590 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 160 0 0 {name=M48 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {vref side, as M47} 2590 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 190 0 1 {name=l297 lab=co}
C {lab_pin.sym} 2480 160 0 0 {name=l298 lab=vref}
C {lab_pin.sym} 2520 130 0 1 {name=l299 lab=ct}
C {lab_pin.sym} 2520 160 0 1 {name=l300 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=M49 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load diode, 2u/4u} 2590 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 270 0 1 {name=l301 lab=n1}
C {lab_pin.sym} 2480 300 0 0 {name=l302 lab=n1}
C {lab_pin.sym} 2520 330 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 440 0 0 {name=M50 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load, as M49} 2590 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 410 0 1 {name=l305 lab=co}
C {lab_pin.sym} 2480 440 0 0 {name=l306 lab=n1}
C {lab_pin.sym} 2520 470 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2520 440 0 1 {name=l308 lab=vss}
T {OK OUTPUT} 2940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=M51 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l309 lab=co1}
C {lab_pin.sym} 2980 -400 0 0 {name=l310 lab=pb}
C {lab_pin.sym} 3020 -430 0 1 {name=l311 lab=vreg}
C {lab_pin.sym} 3020 -400 0 1 {name=l312 lab=vreg}
T {second stage, full swing} 3090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -260 0 0 {name=M52 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {second stage, 1 um against the weak M51} 3090 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -290 0 1 {name=l313 lab=co1}
C {lab_pin.sym} 2980 -260 0 0 {name=l314 lab=co}
C {lab_pin.sym} 3020 -230 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 3020 -260 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -120 0 0 {name=M53 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer, minimum size} 3090 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -90 0 1 {name=l317 lab=co2}
C {lab_pin.sym} 2980 -120 0 0 {name=l318 lab=co1}
C {lab_pin.sym} 3020 -150 0 1 {name=l319 lab=vreg}
C {lab_pin.sym} 3020 -120 0 1 {name=l320 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 20 0 0 {name=M54 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer, minimum size} 3090 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -10 0 1 {name=l321 lab=co2}
C {lab_pin.sym} 2980 20 0 0 {name=l322 lab=co1}
C {lab_pin.sym} 3020 50 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 3020 20 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 160 0 0 {name=M55 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 1 {name=l325 lab=okb}
C {lab_pin.sym} 2980 160 0 0 {name=l326 lab=co2}
C {lab_pin.sym} 3020 130 0 1 {name=l327 lab=vreg}
C {lab_pin.sym} 3020 160 0 1 {name=l328 lab=vreg}
T {ok only while running} 3090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=M56 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand, minimum size} 3090 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 330 0 1 {name=l329 lab=okb}
C {lab_pin.sym} 2980 300 0 0 {name=l330 lab=run}
C {lab_pin.sym} 3020 270 0 1 {name=l331 lab=vreg}
C {lab_pin.sym} 3020 300 0 1 {name=l332 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 440 0 0 {name=M57 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, minimum size} 3090 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 410 0 1 {name=l333 lab=okb}
C {lab_pin.sym} 2980 440 0 0 {name=l334 lab=co2}
C {lab_pin.sym} 3020 470 0 1 {name=l335 lab=x2}
C {lab_pin.sym} 3020 440 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 580 0 0 {name=M58 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, minimum size} 3090 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 550 0 1 {name=l337 lab=x2}
C {lab_pin.sym} 2980 580 0 0 {name=l338 lab=run}
C {lab_pin.sym} 3020 610 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 3020 580 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 720 0 0 {name=M59 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output inverter, drives the down shifter} 3090 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 750 0 1 {name=l341 lab=ok_h}
C {lab_pin.sym} 2980 720 0 0 {name=l342 lab=okb}
C {lab_pin.sym} 3020 690 0 1 {name=l343 lab=vreg}
C {lab_pin.sym} 3020 720 0 1 {name=l344 lab=vreg}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 860 0 0 {name=M60 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output inverter, drives the down shifter} 3090 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 830 0 1 {name=l345 lab=ok_h}
C {lab_pin.sym} 2980 860 0 0 {name=l346 lab=okb}
C {lab_pin.sym} 3020 890 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 3020 860 0 1 {name=l348 lab=vss}
T {VHV} 3440 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -400 0 0 {name=C1 w=26e-6 l=26e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -430 0 1 {name=l349 lab=vhv}
C {lab_pin.sym} 3500 -370 0 1 {name=l350 lab=vss}
T {vhv reservoir, 1 pF} 3590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -260 0 0 {name=C2 w=12e-6 l=12e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -290 0 1 {name=l351 lab=vhv}
C {lab_pin.sym} 3500 -230 0 1 {name=l352 lab=porb}
T {lifts porb with the supply ramp} 3590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -120 0 0 {name=C3 w=5e-6 l=5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -150 0 1 {name=l353 lab=vhv}
C {lab_pin.sym} 3500 -90 0 1 {name=l354 lab=nrun}
T {lifts nrun with the supply ramp} 3590 -130 0 0 0.2 0.2 {}
T {POWER-ON PULL-UP} 3940 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -400 0 0 {name=MPOR1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -370 0 1 {name=l400 lab=porb_1}
C {lab_pin.sym} 3980 -400 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 4020 -430 0 1 {name=l402 lab=vhv}
C {lab_pin.sym} 4020 -400 0 1 {name=l403 lab=vhv}
T {weak pull-up, about 37 nA at tt from 600 um of gate in series. Devices of 10 um, as in the run detector, keep the inner nodes within the rails in a 1 us ramp, where 50 um devices let them swing to -8 V} 4090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -260 0 0 {name=MPOR2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l404 lab=porb_2}
C {lab_pin.sym} 3980 -260 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 4020 -290 0 1 {name=l406 lab=porb_1}
C {lab_pin.sym} 4020 -260 0 1 {name=l407 lab=vhv}
T {stack of MPOR1} 4090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -120 0 0 {name=MPOR3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -90 0 1 {name=l408 lab=porb_3}
C {lab_pin.sym} 3980 -120 0 0 {name=l409 lab=vss}
C {lab_pin.sym} 4020 -150 0 1 {name=l410 lab=porb_2}
C {lab_pin.sym} 4020 -120 0 1 {name=l411 lab=vhv}
T {stack of MPOR1} 4090 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 20 0 0 {name=MPOR4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 50 0 1 {name=l412 lab=porb_4}
C {lab_pin.sym} 3980 20 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 4020 -10 0 1 {name=l414 lab=porb_3}
C {lab_pin.sym} 4020 20 0 1 {name=l415 lab=vhv}
T {stack of MPOR1} 4090 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 160 0 0 {name=MPOR5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 190 0 1 {name=l416 lab=porb_5}
C {lab_pin.sym} 3980 160 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 4020 130 0 1 {name=l418 lab=porb_4}
C {lab_pin.sym} 4020 160 0 1 {name=l419 lab=vhv}
T {stack of MPOR1} 4090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 300 0 0 {name=MPOR6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 330 0 1 {name=l420 lab=porb_6}
C {lab_pin.sym} 3980 300 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 4020 270 0 1 {name=l422 lab=porb_5}
C {lab_pin.sym} 4020 300 0 1 {name=l423 lab=vhv}
T {stack of MPOR1} 4090 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 440 0 0 {name=MPOR7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l424 lab=porb_7}
C {lab_pin.sym} 3980 440 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 4020 410 0 1 {name=l426 lab=porb_6}
C {lab_pin.sym} 4020 440 0 1 {name=l427 lab=vhv}
T {stack of MPOR1} 4090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 580 0 0 {name=MPOR8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 610 0 1 {name=l428 lab=porb_8}
C {lab_pin.sym} 3980 580 0 0 {name=l429 lab=vss}
C {lab_pin.sym} 4020 550 0 1 {name=l430 lab=porb_7}
C {lab_pin.sym} 4020 580 0 1 {name=l431 lab=vhv}
T {stack of MPOR1} 4090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 720 0 0 {name=MPOR9 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 750 0 1 {name=l432 lab=porb_9}
C {lab_pin.sym} 3980 720 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 4020 690 0 1 {name=l434 lab=porb_8}
C {lab_pin.sym} 4020 720 0 1 {name=l435 lab=vhv}
T {stack of MPOR1} 4090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 860 0 0 {name=MPOR10 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 890 0 1 {name=l436 lab=porb_10}
C {lab_pin.sym} 3980 860 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 4020 830 0 1 {name=l438 lab=porb_9}
C {lab_pin.sym} 4020 860 0 1 {name=l439 lab=vhv}
T {stack of MPOR1} 4090 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1000 0 0 {name=MPOR11 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1030 0 1 {name=l440 lab=porb_11}
C {lab_pin.sym} 3980 1000 0 0 {name=l441 lab=vss}
C {lab_pin.sym} 4020 970 0 1 {name=l442 lab=porb_10}
C {lab_pin.sym} 4020 1000 0 1 {name=l443 lab=vhv}
T {stack of MPOR1} 4090 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1140 0 0 {name=MPOR12 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l444 lab=porb_12}
C {lab_pin.sym} 3980 1140 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 4020 1110 0 1 {name=l446 lab=porb_11}
C {lab_pin.sym} 4020 1140 0 1 {name=l447 lab=vhv}
T {stack of MPOR1} 4090 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -400 0 0 {name=MPOR13 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -370 0 1 {name=l448 lab=porb_13}
C {lab_pin.sym} 4480 -400 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 4520 -430 0 1 {name=l450 lab=porb_12}
C {lab_pin.sym} 4520 -400 0 1 {name=l451 lab=vhv}
T {stack of MPOR1} 4590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -260 0 0 {name=MPOR14 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -230 0 1 {name=l452 lab=porb_14}
C {lab_pin.sym} 4480 -260 0 0 {name=l453 lab=vss}
C {lab_pin.sym} 4520 -290 0 1 {name=l454 lab=porb_13}
C {lab_pin.sym} 4520 -260 0 1 {name=l455 lab=vhv}
T {stack of MPOR1} 4590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -120 0 0 {name=MPOR15 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -90 0 1 {name=l456 lab=porb_15}
C {lab_pin.sym} 4480 -120 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 4520 -150 0 1 {name=l458 lab=porb_14}
C {lab_pin.sym} 4520 -120 0 1 {name=l459 lab=vhv}
T {stack of MPOR1} 4590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 20 0 0 {name=MPOR16 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 50 0 1 {name=l460 lab=porb_16}
C {lab_pin.sym} 4480 20 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 4520 -10 0 1 {name=l462 lab=porb_15}
C {lab_pin.sym} 4520 20 0 1 {name=l463 lab=vhv}
T {stack of MPOR1} 4590 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 160 0 0 {name=MPOR17 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 190 0 1 {name=l464 lab=porb_17}
C {lab_pin.sym} 4480 160 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 4520 130 0 1 {name=l466 lab=porb_16}
C {lab_pin.sym} 4520 160 0 1 {name=l467 lab=vhv}
T {stack of MPOR1} 4590 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 300 0 0 {name=MPOR18 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 330 0 1 {name=l468 lab=porb_18}
C {lab_pin.sym} 4480 300 0 0 {name=l469 lab=vss}
C {lab_pin.sym} 4520 270 0 1 {name=l470 lab=porb_17}
C {lab_pin.sym} 4520 300 0 1 {name=l471 lab=vhv}
T {stack of MPOR1} 4590 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 440 0 0 {name=MPOR19 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 470 0 1 {name=l472 lab=porb_19}
C {lab_pin.sym} 4480 440 0 0 {name=l473 lab=vss}
C {lab_pin.sym} 4520 410 0 1 {name=l474 lab=porb_18}
C {lab_pin.sym} 4520 440 0 1 {name=l475 lab=vhv}
T {stack of MPOR1} 4590 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 580 0 0 {name=MPOR20 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 610 0 1 {name=l476 lab=porb_20}
C {lab_pin.sym} 4480 580 0 0 {name=l477 lab=vss}
C {lab_pin.sym} 4520 550 0 1 {name=l478 lab=porb_19}
C {lab_pin.sym} 4520 580 0 1 {name=l479 lab=vhv}
T {stack of MPOR1} 4590 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 720 0 0 {name=MPOR21 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 750 0 1 {name=l480 lab=porb_21}
C {lab_pin.sym} 4480 720 0 0 {name=l481 lab=vss}
C {lab_pin.sym} 4520 690 0 1 {name=l482 lab=porb_20}
C {lab_pin.sym} 4520 720 0 1 {name=l483 lab=vhv}
T {stack of MPOR1} 4590 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 860 0 0 {name=MPOR22 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 890 0 1 {name=l484 lab=porb_22}
C {lab_pin.sym} 4480 860 0 0 {name=l485 lab=vss}
C {lab_pin.sym} 4520 830 0 1 {name=l486 lab=porb_21}
C {lab_pin.sym} 4520 860 0 1 {name=l487 lab=vhv}
T {stack of MPOR1} 4590 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1000 0 0 {name=MPOR23 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1030 0 1 {name=l488 lab=porb_23}
C {lab_pin.sym} 4480 1000 0 0 {name=l489 lab=vss}
C {lab_pin.sym} 4520 970 0 1 {name=l490 lab=porb_22}
C {lab_pin.sym} 4520 1000 0 1 {name=l491 lab=vhv}
T {stack of MPOR1} 4590 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 1140 0 0 {name=MPOR24 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 1 {name=l492 lab=porb_24}
C {lab_pin.sym} 4480 1140 0 0 {name=l493 lab=vss}
C {lab_pin.sym} 4520 1110 0 1 {name=l494 lab=porb_23}
C {lab_pin.sym} 4520 1140 0 1 {name=l495 lab=vhv}
T {stack of MPOR1} 4590 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -400 0 0 {name=MPOR25 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -370 0 1 {name=l496 lab=porb_25}
C {lab_pin.sym} 4980 -400 0 0 {name=l497 lab=vss}
C {lab_pin.sym} 5020 -430 0 1 {name=l498 lab=porb_24}
C {lab_pin.sym} 5020 -400 0 1 {name=l499 lab=vhv}
T {stack of MPOR1} 5090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -260 0 0 {name=MPOR26 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -230 0 1 {name=l500 lab=porb_26}
C {lab_pin.sym} 4980 -260 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 5020 -290 0 1 {name=l502 lab=porb_25}
C {lab_pin.sym} 5020 -260 0 1 {name=l503 lab=vhv}
T {stack of MPOR1} 5090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -120 0 0 {name=MPOR27 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -90 0 1 {name=l504 lab=porb_27}
C {lab_pin.sym} 4980 -120 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 5020 -150 0 1 {name=l506 lab=porb_26}
C {lab_pin.sym} 5020 -120 0 1 {name=l507 lab=vhv}
T {stack of MPOR1} 5090 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 20 0 0 {name=MPOR28 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 50 0 1 {name=l508 lab=porb_28}
C {lab_pin.sym} 4980 20 0 0 {name=l509 lab=vss}
C {lab_pin.sym} 5020 -10 0 1 {name=l510 lab=porb_27}
C {lab_pin.sym} 5020 20 0 1 {name=l511 lab=vhv}
T {stack of MPOR1} 5090 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 160 0 0 {name=MPOR29 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 190 0 1 {name=l512 lab=porb_29}
C {lab_pin.sym} 4980 160 0 0 {name=l513 lab=vss}
C {lab_pin.sym} 5020 130 0 1 {name=l514 lab=porb_28}
C {lab_pin.sym} 5020 160 0 1 {name=l515 lab=vhv}
T {stack of MPOR1} 5090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 300 0 0 {name=MPOR30 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 330 0 1 {name=l516 lab=porb_30}
C {lab_pin.sym} 4980 300 0 0 {name=l517 lab=vss}
C {lab_pin.sym} 5020 270 0 1 {name=l518 lab=porb_29}
C {lab_pin.sym} 5020 300 0 1 {name=l519 lab=vhv}
T {stack of MPOR1} 5090 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 440 0 0 {name=MPOR31 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 470 0 1 {name=l520 lab=porb_31}
C {lab_pin.sym} 4980 440 0 0 {name=l521 lab=vss}
C {lab_pin.sym} 5020 410 0 1 {name=l522 lab=porb_30}
C {lab_pin.sym} 5020 440 0 1 {name=l523 lab=vhv}
T {stack of MPOR1} 5090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 580 0 0 {name=MPOR32 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 610 0 1 {name=l524 lab=porb_32}
C {lab_pin.sym} 4980 580 0 0 {name=l525 lab=vss}
C {lab_pin.sym} 5020 550 0 1 {name=l526 lab=porb_31}
C {lab_pin.sym} 5020 580 0 1 {name=l527 lab=vhv}
T {stack of MPOR1} 5090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 720 0 0 {name=MPOR33 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 750 0 1 {name=l528 lab=porb_33}
C {lab_pin.sym} 4980 720 0 0 {name=l529 lab=vss}
C {lab_pin.sym} 5020 690 0 1 {name=l530 lab=porb_32}
C {lab_pin.sym} 5020 720 0 1 {name=l531 lab=vhv}
T {stack of MPOR1} 5090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 860 0 0 {name=MPOR34 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 890 0 1 {name=l532 lab=porb_34}
C {lab_pin.sym} 4980 860 0 0 {name=l533 lab=vss}
C {lab_pin.sym} 5020 830 0 1 {name=l534 lab=porb_33}
C {lab_pin.sym} 5020 860 0 1 {name=l535 lab=vhv}
T {stack of MPOR1} 5090 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 1000 0 0 {name=MPOR35 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1030 0 1 {name=l536 lab=porb_35}
C {lab_pin.sym} 4980 1000 0 0 {name=l537 lab=vss}
C {lab_pin.sym} 5020 970 0 1 {name=l538 lab=porb_34}
C {lab_pin.sym} 5020 1000 0 1 {name=l539 lab=vhv}
T {stack of MPOR1} 5090 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 1140 0 0 {name=MPOR36 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1170 0 1 {name=l540 lab=porb_36}
C {lab_pin.sym} 4980 1140 0 0 {name=l541 lab=vss}
C {lab_pin.sym} 5020 1110 0 1 {name=l542 lab=porb_35}
C {lab_pin.sym} 5020 1140 0 1 {name=l543 lab=vhv}
T {stack of MPOR1} 5090 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -400 0 0 {name=MPOR37 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -370 0 1 {name=l544 lab=porb_37}
C {lab_pin.sym} 5480 -400 0 0 {name=l545 lab=vss}
C {lab_pin.sym} 5520 -430 0 1 {name=l546 lab=porb_36}
C {lab_pin.sym} 5520 -400 0 1 {name=l547 lab=vhv}
T {stack of MPOR1} 5590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -260 0 0 {name=MPOR38 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -230 0 1 {name=l548 lab=porb_38}
C {lab_pin.sym} 5480 -260 0 0 {name=l549 lab=vss}
C {lab_pin.sym} 5520 -290 0 1 {name=l550 lab=porb_37}
C {lab_pin.sym} 5520 -260 0 1 {name=l551 lab=vhv}
T {stack of MPOR1} 5590 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -120 0 0 {name=MPOR39 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -90 0 1 {name=l552 lab=porb_39}
C {lab_pin.sym} 5480 -120 0 0 {name=l553 lab=vss}
C {lab_pin.sym} 5520 -150 0 1 {name=l554 lab=porb_38}
C {lab_pin.sym} 5520 -120 0 1 {name=l555 lab=vhv}
T {stack of MPOR1} 5590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 20 0 0 {name=MPOR40 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 50 0 1 {name=l556 lab=porb_40}
C {lab_pin.sym} 5480 20 0 0 {name=l557 lab=vss}
C {lab_pin.sym} 5520 -10 0 1 {name=l558 lab=porb_39}
C {lab_pin.sym} 5520 20 0 1 {name=l559 lab=vhv}
T {stack of MPOR1} 5590 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 160 0 0 {name=MPOR41 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 190 0 1 {name=l560 lab=porb_41}
C {lab_pin.sym} 5480 160 0 0 {name=l561 lab=vss}
C {lab_pin.sym} 5520 130 0 1 {name=l562 lab=porb_40}
C {lab_pin.sym} 5520 160 0 1 {name=l563 lab=vhv}
T {stack of MPOR1} 5590 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 300 0 0 {name=MPOR42 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 330 0 1 {name=l564 lab=porb_42}
C {lab_pin.sym} 5480 300 0 0 {name=l565 lab=vss}
C {lab_pin.sym} 5520 270 0 1 {name=l566 lab=porb_41}
C {lab_pin.sym} 5520 300 0 1 {name=l567 lab=vhv}
T {stack of MPOR1} 5590 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 440 0 0 {name=MPOR43 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 470 0 1 {name=l568 lab=porb_43}
C {lab_pin.sym} 5480 440 0 0 {name=l569 lab=vss}
C {lab_pin.sym} 5520 410 0 1 {name=l570 lab=porb_42}
C {lab_pin.sym} 5520 440 0 1 {name=l571 lab=vhv}
T {stack of MPOR1} 5590 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 580 0 0 {name=MPOR44 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 610 0 1 {name=l572 lab=porb_44}
C {lab_pin.sym} 5480 580 0 0 {name=l573 lab=vss}
C {lab_pin.sym} 5520 550 0 1 {name=l574 lab=porb_43}
C {lab_pin.sym} 5520 580 0 1 {name=l575 lab=vhv}
T {stack of MPOR1} 5590 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 720 0 0 {name=MPOR45 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 750 0 1 {name=l576 lab=porb_45}
C {lab_pin.sym} 5480 720 0 0 {name=l577 lab=vss}
C {lab_pin.sym} 5520 690 0 1 {name=l578 lab=porb_44}
C {lab_pin.sym} 5520 720 0 1 {name=l579 lab=vhv}
T {stack of MPOR1} 5590 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 860 0 0 {name=MPOR46 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 890 0 1 {name=l580 lab=porb_46}
C {lab_pin.sym} 5480 860 0 0 {name=l581 lab=vss}
C {lab_pin.sym} 5520 830 0 1 {name=l582 lab=porb_45}
C {lab_pin.sym} 5520 860 0 1 {name=l583 lab=vhv}
T {stack of MPOR1} 5590 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 1000 0 0 {name=MPOR47 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 1030 0 1 {name=l584 lab=porb_47}
C {lab_pin.sym} 5480 1000 0 0 {name=l585 lab=vss}
C {lab_pin.sym} 5520 970 0 1 {name=l586 lab=porb_46}
C {lab_pin.sym} 5520 1000 0 1 {name=l587 lab=vhv}
T {stack of MPOR1} 5590 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 1140 0 0 {name=MPOR48 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 1170 0 1 {name=l588 lab=porb_48}
C {lab_pin.sym} 5480 1140 0 0 {name=l589 lab=vss}
C {lab_pin.sym} 5520 1110 0 1 {name=l590 lab=porb_47}
C {lab_pin.sym} 5520 1140 0 1 {name=l591 lab=vhv}
T {stack of MPOR1} 5590 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -400 0 0 {name=MPOR49 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -370 0 1 {name=l592 lab=porb_49}
C {lab_pin.sym} 5980 -400 0 0 {name=l593 lab=vss}
C {lab_pin.sym} 6020 -430 0 1 {name=l594 lab=porb_48}
C {lab_pin.sym} 6020 -400 0 1 {name=l595 lab=vhv}
T {stack of MPOR1} 6090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -260 0 0 {name=MPOR50 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -230 0 1 {name=l596 lab=porb_50}
C {lab_pin.sym} 5980 -260 0 0 {name=l597 lab=vss}
C {lab_pin.sym} 6020 -290 0 1 {name=l598 lab=porb_49}
C {lab_pin.sym} 6020 -260 0 1 {name=l599 lab=vhv}
T {stack of MPOR1} 6090 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -120 0 0 {name=MPOR51 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -90 0 1 {name=l600 lab=porb_51}
C {lab_pin.sym} 5980 -120 0 0 {name=l601 lab=vss}
C {lab_pin.sym} 6020 -150 0 1 {name=l602 lab=porb_50}
C {lab_pin.sym} 6020 -120 0 1 {name=l603 lab=vhv}
T {stack of MPOR1} 6090 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 20 0 0 {name=MPOR52 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 50 0 1 {name=l604 lab=porb_52}
C {lab_pin.sym} 5980 20 0 0 {name=l605 lab=vss}
C {lab_pin.sym} 6020 -10 0 1 {name=l606 lab=porb_51}
C {lab_pin.sym} 6020 20 0 1 {name=l607 lab=vhv}
T {stack of MPOR1} 6090 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 160 0 0 {name=MPOR53 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 190 0 1 {name=l608 lab=porb_53}
C {lab_pin.sym} 5980 160 0 0 {name=l609 lab=vss}
C {lab_pin.sym} 6020 130 0 1 {name=l610 lab=porb_52}
C {lab_pin.sym} 6020 160 0 1 {name=l611 lab=vhv}
T {stack of MPOR1} 6090 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 300 0 0 {name=MPOR54 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 330 0 1 {name=l612 lab=porb_54}
C {lab_pin.sym} 5980 300 0 0 {name=l613 lab=vss}
C {lab_pin.sym} 6020 270 0 1 {name=l614 lab=porb_53}
C {lab_pin.sym} 6020 300 0 1 {name=l615 lab=vhv}
T {stack of MPOR1} 6090 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 440 0 0 {name=MPOR55 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 470 0 1 {name=l616 lab=porb_55}
C {lab_pin.sym} 5980 440 0 0 {name=l617 lab=vss}
C {lab_pin.sym} 6020 410 0 1 {name=l618 lab=porb_54}
C {lab_pin.sym} 6020 440 0 1 {name=l619 lab=vhv}
T {stack of MPOR1} 6090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 580 0 0 {name=MPOR56 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 610 0 1 {name=l620 lab=porb_56}
C {lab_pin.sym} 5980 580 0 0 {name=l621 lab=vss}
C {lab_pin.sym} 6020 550 0 1 {name=l622 lab=porb_55}
C {lab_pin.sym} 6020 580 0 1 {name=l623 lab=vhv}
T {stack of MPOR1} 6090 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 720 0 0 {name=MPOR57 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 750 0 1 {name=l624 lab=porb_57}
C {lab_pin.sym} 5980 720 0 0 {name=l625 lab=vss}
C {lab_pin.sym} 6020 690 0 1 {name=l626 lab=porb_56}
C {lab_pin.sym} 6020 720 0 1 {name=l627 lab=vhv}
T {stack of MPOR1} 6090 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 860 0 0 {name=MPOR58 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 890 0 1 {name=l628 lab=porb_58}
C {lab_pin.sym} 5980 860 0 0 {name=l629 lab=vss}
C {lab_pin.sym} 6020 830 0 1 {name=l630 lab=porb_57}
C {lab_pin.sym} 6020 860 0 1 {name=l631 lab=vhv}
T {stack of MPOR1} 6090 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 1000 0 0 {name=MPOR59 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1030 0 1 {name=l632 lab=porb_59}
C {lab_pin.sym} 5980 1000 0 0 {name=l633 lab=vss}
C {lab_pin.sym} 6020 970 0 1 {name=l634 lab=porb_58}
C {lab_pin.sym} 6020 1000 0 1 {name=l635 lab=vhv}
T {stack of MPOR1} 6090 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 1140 0 0 {name=MPOR60 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1170 0 1 {name=l636 lab=porb}
C {lab_pin.sym} 5980 1140 0 0 {name=l637 lab=vss}
C {lab_pin.sym} 6020 1110 0 1 {name=l638 lab=porb_59}
C {lab_pin.sym} 6020 1140 0 1 {name=l639 lab=vhv}
T {stack of MPOR1} 6090 1130 0 0 0.2 0.2 {}
T {One instance between taps, 0.2757 um longer for every join of 115 um strips (the two 70 Ohm contacts a join drops); layout draws 54 strips of about 60 kOhm} 90 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RTOP w=0.5e-6 l=1267.757e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l355 lab=vdda}
C {lab_pin.sym} 0 -370 0 1 {name=l356 lab=vhv}
T {11 strips: vhv at 0.80 of vdda unloaded, 0.73 with the run detector pull-up, under 3.0 V at 3.6 V} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=RMID w=0.5e-6 l=3227.4439e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -290 0 1 {name=l357 lab=vhv}
C {lab_pin.sym} 0 -230 0 1 {name=l358 lab=tap_por}
T {28 strips: 3.2 MOhm in all keeps the divider near 1 uA} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RPOR w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 1 {name=l359 lab=tap_por}
C {lab_pin.sym} 0 -90 0 1 {name=l360 lab=d13}
T {1 strip: tap_por at 14/54 of vdda} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 20 0 0 {name=RHYS w=0.5e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -10 0 1 {name=l361 lab=d13}
C {lab_pin.sym} 0 50 0 1 {name=l362 lab=tap_ok}
T {1 strip of ok hysteresis, shorted by M1 once ok is high} 90 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=ROK w=0.5e-6 l=1498.3084e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 1 {name=l363 lab=tap_ok}
C {lab_pin.sym} 0 190 0 1 {name=l364 lab=vss}
T {13 strips: tap_ok meets a vref of 0.6 V near 2.7 V of vdda, and the highest untrimmed vref of 0.645 V below 2.95 V} 90 170 0 0 0.2 0.2 {}
