v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AOI21 pull-up, parallel pair} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=qup}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=a1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {as M1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=qdn}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vddd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vddd}
T {rstpfd leg, in series with M1 and M2} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=rstpfd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=r0}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=a1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vddd}
T {AOI21 pull-down, series pair: sets when the reset starts} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=qup}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=r0}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {as M4} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l17 lab=qdn}
C {lab_pin.sym} 20 210 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vss}
T {rstpfd leg} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l21 lab=rstpfd}
C {lab_pin.sym} 420 210 0 0 {name=l22 lab=r0}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 240 0 0 {name=l24 lab=vss}
T {rst into two y pull-downs and two precharge cuts} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l25 lab=r0}
C {lab_pin.sym} 820 270 0 0 {name=l26 lab=rst}
C {lab_pin.sym} 820 210 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 820 240 0 0 {name=l28 lab=vddd}
T {half of M7} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l29 lab=r0}
C {lab_pin.sym} 1220 210 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l32 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=qup}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=qdn}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=rstpfd}
C {opin.sym} -300 -310 0 0 {name=p4 lab=rst}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vddd}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vss}
