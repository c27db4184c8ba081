v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vddd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vhi}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=in}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=lo}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=hi}
C {opin.sym} -300 -180 0 0 {name=p5 lab=out}
C {opin.sym} -300 -150 0 0 {name=p6 lab=outb}
T {input inverter} -40 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddd}
T {wider than the nmos for a balanced edge} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=inb}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {cross-coupled pair} 260 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M3 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=vhi}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=outb_n}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=out_n}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vhi}
T {weak and long so that 1.08 V on the nmos wins} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=out_n}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=in}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {wide, gate drive is only vddd} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak and long, as M3} 690 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=vhi}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=out_n}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=outb_n}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vhi}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, as M4} 690 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=outb_n}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=inb}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {output drivers} 860 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=M7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=vhi}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=out_n}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=out}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vhi}
T {drives about 20 fF} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half the width of M7} 990 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 70 0 1 {name=l29 lab=out}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {outb driver, as M7} 1290 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -130 0 1 {name=l33 lab=vhi}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=outb_n}
C {lab_pin.sym} 1220 -70 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vhi}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {outb driver, as M8} 1290 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=outb_n}
C {lab_pin.sym} 1220 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
T {forced state without vddd} 1500 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {lo forces out low, beats M5} 1590 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 70 0 1 {name=l41 lab=outb_n}
C {lab_pin.sym} 1480 100 0 0 {name=l42 lab=lo}
C {lab_pin.sym} 1520 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hi forces out high, beats M3} 1890 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 70 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 1780 100 0 0 {name=l46 lab=hi}
C {lab_pin.sym} 1820 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l48 lab=vss}
