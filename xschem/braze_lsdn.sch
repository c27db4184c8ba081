v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vddd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=en}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
T {gated input, nand on vddd} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=out_n}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddd}
T {off once in passes vddd, so a high input draws nothing} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size, in series with M4} 90 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pulls out_n high while en is low} 390 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {en at the foot cuts the path whatever level in has} 240 150 0 0 0.2 0.2 {}
T {output inverter} 560 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum size, drives one flop input} 690 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=out_n}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=out}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half the width of M5} 690 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=out_n}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
