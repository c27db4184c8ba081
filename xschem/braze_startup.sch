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
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=M29 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l221 lab=porb_1}
C {lab_pin.sym} 1980 -400 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 2020 -430 0 1 {name=l223 lab=vhv}
C {lab_pin.sym} 2020 -400 0 1 {name=l224 lab=vhv}
T {weak pull-up, tens of nA} 2090 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -260 0 0 {name=M30 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -230 0 1 {name=l225 lab=porb_2}
C {lab_pin.sym} 1980 -260 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 2020 -290 0 1 {name=l227 lab=porb_1}
C {lab_pin.sym} 2020 -260 0 1 {name=l228 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -120 0 0 {name=M31 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -90 0 1 {name=l229 lab=porb_3}
C {lab_pin.sym} 1980 -120 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l231 lab=porb_2}
C {lab_pin.sym} 2020 -120 0 1 {name=l232 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 20 0 0 {name=M32 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 50 0 1 {name=l233 lab=porb_4}
C {lab_pin.sym} 1980 20 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 2020 -10 0 1 {name=l235 lab=porb_3}
C {lab_pin.sym} 2020 20 0 1 {name=l236 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 160 0 0 {name=M33 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 190 0 1 {name=l237 lab=porb_5}
C {lab_pin.sym} 1980 160 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 2020 130 0 1 {name=l239 lab=porb_4}
C {lab_pin.sym} 2020 160 0 1 {name=l240 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M34 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 330 0 1 {name=l241 lab=porb_6}
C {lab_pin.sym} 1980 300 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 2020 270 0 1 {name=l243 lab=porb_5}
C {lab_pin.sym} 2020 300 0 1 {name=l244 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 440 0 0 {name=M35 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 430 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 470 0 1 {name=l245 lab=porb_7}
C {lab_pin.sym} 1980 440 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 2020 410 0 1 {name=l247 lab=porb_6}
C {lab_pin.sym} 2020 440 0 1 {name=l248 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 580 0 0 {name=M36 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 610 0 1 {name=l249 lab=porb_8}
C {lab_pin.sym} 1980 580 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 2020 550 0 1 {name=l251 lab=porb_7}
C {lab_pin.sym} 2020 580 0 1 {name=l252 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 720 0 0 {name=M37 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 750 0 1 {name=l253 lab=porb_9}
C {lab_pin.sym} 1980 720 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 2020 690 0 1 {name=l255 lab=porb_8}
C {lab_pin.sym} 2020 720 0 1 {name=l256 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 860 0 0 {name=M38 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 890 0 1 {name=l257 lab=porb_10}
C {lab_pin.sym} 1980 860 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 2020 830 0 1 {name=l259 lab=porb_9}
C {lab_pin.sym} 2020 860 0 1 {name=l260 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=M39 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 990 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1030 0 1 {name=l261 lab=porb_11}
C {lab_pin.sym} 1980 1000 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2020 970 0 1 {name=l263 lab=porb_10}
C {lab_pin.sym} 2020 1000 0 1 {name=l264 lab=vhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1140 0 0 {name=M40 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stack of M29} 2090 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l265 lab=porb}
C {lab_pin.sym} 1980 1140 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 2020 1110 0 1 {name=l267 lab=porb_11}
C {lab_pin.sym} 2020 1140 0 1 {name=l268 lab=vhv}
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
