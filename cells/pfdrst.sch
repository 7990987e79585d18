v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {lab=vddd}
N 20 -60 80 -60 {lab=vddd}
N 20 0 80 0 {lab=vddd}
N 80 -60 80 0 {lab=vddd}
N 420 -60 420 -30 {lab=vddd}
N 420 -60 480 -60 {lab=vddd}
N 420 0 480 0 {lab=vddd}
N 480 -60 480 0 {lab=vddd}
N 20 270 20 300 {lab=vss}
N 20 300 80 300 {lab=vss}
N 20 240 80 240 {lab=vss}
N 80 240 80 300 {lab=vss}
N 420 120 480 120 {lab=vddd}
N 480 0 480 120 {lab=vddd}
N 420 240 480 240 {lab=vss}
N 480 240 480 340 {lab=vss}
N 420 340 480 340 {lab=vss}
N 420 370 420 400 {lab=vss}
N 420 400 480 400 {lab=vss}
N 480 340 480 400 {lab=vss}
N 20 30 20 60 {lab=a1}
N 20 60 260 60 {lab=a1}
N 260 60 420 60 {lab=a1}
N 420 30 420 60 {lab=a1}
N 420 60 420 90 {lab=a1}
N 420 150 420 180 {lab=r0}
N 420 180 420 210 {lab=r0}
N 20 180 20 210 {lab=r0}
N 20 180 420 180 {lab=r0}
N 420 270 420 290 {lab=a2}
N 420 290 420 310 {lab=a2}
N -440 -120 -400 -120 {lab=qdn}
N -400 -120 340 -120 {lab=qdn}
N 340 -120 340 0 {lab=qdn}
N 340 0 380 0 {lab=qdn}
N -400 -120 -400 500 {lab=qdn}
N -400 500 320 500 {lab=qdn}
N 320 340 320 500 {lab=qdn}
N 320 340 380 340 {lab=qdn}
N -300 0 -260 0 {lab=qup}
N -260 0 -20 0 {lab=qup}
N -260 0 -260 440 {lab=qup}
N -260 440 300 440 {lab=qup}
N 300 240 300 440 {lab=qup}
N 300 240 380 240 {lab=qup}
N -160 120 -100 120 {lab=rstpfd}
N -100 120 380 120 {lab=rstpfd}
N -100 120 -100 240 {lab=rstpfd}
N -100 240 -20 240 {lab=rstpfd}
N 1020 60 1020 90 {lab=vddd}
N 1020 60 1080 60 {lab=vddd}
N 1020 120 1080 120 {lab=vddd}
N 1080 60 1080 120 {lab=vddd}
N 1020 270 1020 300 {lab=vss}
N 1020 300 1080 300 {lab=vss}
N 1020 240 1080 240 {lab=vss}
N 1080 240 1080 300 {lab=vss}
N 420 180 760 180 {lab=r0}
N 760 180 940 180 {lab=r0}
N 940 120 940 180 {lab=r0}
N 940 180 940 240 {lab=r0}
N 940 120 980 120 {lab=r0}
N 940 240 980 240 {lab=r0}
N 1020 150 1020 180 {lab=rst}
N 1020 180 1020 210 {lab=rst}
N 1020 180 1200 180 {lab=rst}
T {AOI21 pull-up, parallel pair} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M1} 510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rstpfd leg, in series with M1 and M2} 510 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {AOI21 pull-down, series pair: sets when the reset starts} 510 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M4} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rstpfd leg} 110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {rst into two y pull-downs and two precharge cuts} 1110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M7} 1110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 480 -60 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 80 300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 480 400 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 260 60 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 420 290 0 1 {name=l6 lab=a2}
C {lab_pin.sym} 1080 60 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 1080 300 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 760 180 0 0 {name=l9 lab=r0}
C {ipin.sym} -300 0 0 0 {name=p1 lab=qup}
C {ipin.sym} -440 -120 0 0 {name=p2 lab=qdn}
C {ipin.sym} -160 120 0 0 {name=p3 lab=rstpfd}
C {opin.sym} 1200 180 0 0 {name=p4 lab=rst}
C {iopin.sym} -440 -240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -440 -200 0 0 {name=p6 lab=vss}
