v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -300 -50 -300 {}
N -50 -300 0 -300 {}
N 0 -300 500 -300 {}
N 500 -300 550 -300 {}
N 550 -300 690 -300 {}
N 690 -300 740 -300 {}
N 740 -300 1160 -300 {}
N 1160 -300 1210 -300 {}
N 1210 -300 1380 -300 {}
N 1380 -300 1430 -300 {}
N -120 380 -50 380 {}
N -50 380 0 380 {}
N 0 380 1160 380 {}
N 1160 380 1210 380 {}
N 1210 380 1380 380 {}
N 1380 380 1430 380 {}
N 0 -300 0 -250 {}
N -50 -220 0 -220 {}
N -50 -300 -50 -220 {}
N 500 -300 500 -250 {}
N 500 -220 550 -220 {}
N 550 -300 550 -220 {}
N 740 -300 740 -250 {}
N 690 -220 740 -220 {}
N 690 -300 690 -220 {}
N 1160 -300 1160 -250 {}
N 1160 -220 1210 -220 {}
N 1210 -300 1210 -220 {}
N 1380 -300 1380 -90 {}
N 1380 -60 1430 -60 {}
N 1430 -300 1430 -60 {}
N 0 330 0 380 {}
N -50 300 0 300 {}
N -50 300 -50 380 {}
N 1160 330 1160 380 {}
N 1160 300 1210 300 {}
N 1210 300 1210 380 {}
N 1380 110 1380 380 {}
N 1380 80 1430 80 {}
N 1430 80 1430 380 {}
N 40 -220 460 -220 {}
N 460 -220 460 -160 {}
N 460 -160 500 -160 {}
N 500 -190 500 -160 {}
N 500 -160 500 -90 {}
N 780 -220 1120 -220 {}
N 780 -220 780 -160 {}
N 740 -160 780 -160 {}
N 740 -190 740 -160 {}
N 740 -160 740 -90 {}
N 400 -60 460 -60 {}
N 780 -60 840 -60 {}
N 500 -60 550 -60 {}
N 690 -60 740 -60 {}
N 500 -30 500 0 {}
N 500 0 620 0 {}
N 620 0 740 0 {}
N 740 -30 740 0 {}
N 620 0 620 130 {}
N 400 10 400 30 {}
N 400 90 400 100 {}
N 400 100 400 130 {}
N 440 100 440 160 {}
N 400 100 440 100 {}
N 620 160 670 160 {}
N 670 160 670 220 {}
N 620 190 620 220 {}
N 620 220 670 220 {}
N 350 160 400 160 {}
N 350 160 350 220 {}
N 400 190 400 220 {}
N 350 220 400 220 {}
N 0 -190 0 240 {}
N 0 240 0 270 {}
N 40 240 40 300 {}
N 0 240 40 240 {}
N 40 300 1120 300 {}
N 1160 -190 1160 10 {}
N 1160 10 1160 270 {}
N 1340 -60 1340 10 {}
N 1340 10 1340 80 {}
N 1160 10 1340 10 {}
N 1380 -30 1380 10 {}
N 1380 10 1380 50 {}
N 1380 10 1460 10 {}
N 440 160 580 160 {}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=R1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 160 0 1 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=M5 l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -60 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 1 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -220 0 1 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -220 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -220 0 1 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 300 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 80 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -60 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 500 -120 0 0 {name=l1 lab=da}
C {lab_wire.sym} 740 -120 0 0 {name=l2 lab=db}
C {lab_pin.sym} 550 -60 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 690 -60 0 0 {name=l4 lab=vss}
C {lab_wire.sym} 620 60 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 400 10 0 0 {name=l6 lab=vddd}
C {lab_wire.sym} 510 160 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 670 220 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 350 220 0 0 {name=l9 lab=vss}
C {lab_wire.sym} 0 0 0 0 {name=l10 lab=ny}
C {lab_wire.sym} 1160 -120 0 0 {name=l11 lab=x}
C {ipin.sym} 400 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} 840 -60 2 0 {name=p2 lab=inn}
C {opin.sym} 1460 10 0 0 {name=p3 lab=out}
C {iopin.sym} -120 -300 2 0 {name=p4 lab=vddd}
C {iopin.sym} -120 380 2 0 {name=p5 lab=vss}
T {M7: 2x M3 into the pull-down mirror} 0 -350 0 0 0.2 0.2 {}
T {M3: diode load, narrow so the da pole is fast} 480 -350 0 0 0.2 0.2 {}
T {M4: as M3} 760 -350 0 0 0.2 0.2 {}
T {M6: pull-up, 2x M4} 1140 -350 0 0 0.2 0.2 {}
T {M12: 3x M11, so the high trip point takes back the delay through ny} 1480 -70 0 0 0.2 0.2 {}
T {M11: duty within 1.5% for loads of 15 to 40 fF} 1480 74 0 0 0.2 0.2 {}
T {M1: small to load the ring lightly, yet steers the whole tail at 0.2 V} 440 -40 0 1 0.2 0.2 {}
T {M2: as M1} 800 -40 0 0 0.2 0.2 {}
T {M5: 3x M10 for about 72 uA, long L for output resistance} 700 150 0 0 0.2 0.2 {}
T {M10: reference diode, same L as the tail} 290 150 0 1 0.2 0.2 {}
T {R1: 26 kOhm, about 24 uA into M10 at tt} 380 44 0 1 0.2 0.2 {}
T {M8: mirror diode, small so ny adds little delay} 0 400 0 0 0.2 0.2 {}
T {M9: pull-down, 1:1 with M8 so x slews alike both ways} 1140 400 0 0 0.2 0.2 {}
