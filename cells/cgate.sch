v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -260 200 -260 {}
N 200 -260 200 -230 {}
N 520 -260 520 -230 {}
N 840 -260 840 -230 {}
N 1040 -260 1040 -230 {}
N 1240 -260 1240 -230 {}
N 200 -200 260 -200 {}
N 520 -200 580 -200 {}
N 840 -200 900 -200 {}
N 1040 -200 1100 -200 {}
N 1240 -200 1300 -200 {}
N 140 -60 200 -60 {}
N 460 -60 520 -60 {}
N 1040 -20 1100 -20 {}
N 0 180 200 180 {}
N 200 180 250 180 {}
N 250 180 520 180 {}
N 520 180 570 180 {}
N 570 180 1040 180 {}
N 1040 180 1090 180 {}
N 1090 180 1240 180 {}
N 1240 180 1290 180 {}
N 200 110 200 180 {}
N 200 80 250 80 {}
N 250 80 250 180 {}
N 520 110 520 180 {}
N 520 80 570 80 {}
N 570 80 570 180 {}
N 1040 110 1040 180 {}
N 1040 80 1090 80 {}
N 1090 80 1090 180 {}
N 1240 110 1240 180 {}
N 1240 80 1290 80 {}
N 1290 80 1290 180 {}
N 0 -340 340 -340 {}
N 340 -340 660 -340 {}
N 660 -340 1000 -340 {}
N 340 -340 340 -60 {}
N 240 -60 340 -60 {}
N 660 -340 660 -60 {}
N 560 -60 660 -60 {}
N 0 -130 80 -130 {}
N 80 -200 160 -200 {}
N 80 -200 80 -130 {}
N 80 -130 80 80 {}
N 80 80 160 80 {}
N 200 -170 200 -90 {}
N 200 -30 200 10 {}
N 200 10 200 50 {}
N 200 10 400 10 {}
N 400 -200 480 -200 {}
N 400 -200 400 10 {}
N 400 10 400 80 {}
N 400 80 480 80 {}
N 520 -170 520 -90 {}
N 520 -30 520 10 {}
N 520 10 520 50 {}
N 520 10 720 10 {}
N 720 -200 800 -200 {}
N 720 -200 720 10 {}
N 720 10 720 80 {}
N 720 80 1000 80 {}
N 840 -170 840 -120 {}
N 840 -120 1040 -120 {}
N 1040 -170 1040 -120 {}
N 1040 -120 1040 -50 {}
N 1040 10 1040 50 {}
N 1040 -120 1200 -120 {}
N 1200 -200 1200 -120 {}
N 1200 -120 1200 80 {}
N 1240 -170 1240 -60 {}
N 1240 -60 1240 50 {}
N 1240 -60 1340 -60 {}
N 1000 -340 1000 -20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -60 0 1 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=M4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -60 0 1 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -200 0 0 {name=M7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -20 0 0 {name=M9 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 80 0 0 {name=M10 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 80 0 0 {name=M11 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -200 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -260 2 0 {name=l1 lab=vddd}
C {lab_pin.sym} 840 -260 2 0 {name=l2 lab=vddd}
C {lab_pin.sym} 1040 -260 2 0 {name=l3 lab=vddd}
C {lab_pin.sym} 1240 -260 2 0 {name=l4 lab=vddd}
C {lab_pin.sym} 260 -200 2 0 {name=l5 lab=vddd}
C {lab_pin.sym} 580 -200 2 0 {name=l6 lab=vddd}
C {lab_pin.sym} 900 -200 2 0 {name=l7 lab=vddd}
C {lab_pin.sym} 1100 -200 2 0 {name=l8 lab=vddd}
C {lab_pin.sym} 1300 -200 2 0 {name=l9 lab=vddd}
C {lab_pin.sym} 140 -60 0 0 {name=l10 lab=vddd}
C {lab_pin.sym} 460 -60 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} 1100 -20 2 0 {name=l12 lab=vss}
C {lab_wire.sym} 200 -120 0 0 {name=l13 lab=d}
C {lab_wire.sym} 300 10 0 0 {name=l14 lab=x}
C {lab_wire.sym} 520 -120 0 0 {name=l15 lab=e}
C {lab_wire.sym} 620 10 0 0 {name=l16 lab=enl}
C {lab_wire.sym} 1040 30 0 0 {name=l17 lab=f}
C {lab_wire.sym} 1120 -120 0 0 {name=l18 lab=nb}
C {ipin.sym} 0 -340 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -130 0 0 {name=p2 lab=en}
C {opin.sym} 1340 -60 0 0 {name=p3 lab=out}
C {iopin.sym} 0 -260 2 0 {name=p4 lab=vddd}
C {iopin.sym} 0 180 2 0 {name=p5 lab=vss}
T {M1: 1.6x M3 for the PMOS stack} 180 -400 0 0 0.2 0.2 {}
T {M2: makes the latch transparent while clk is low} 180 -380 0 0 0.2 0.2 {}
T {M4: 2x M6 for the PMOS stack, so that enl rises before clk does at 1.6 GHz} 500 -400 0 0 0.2 0.2 {}
T {M5: next to enl, so that a dip of x while clk is high can't lift enl} 500 -380 0 0 0.2 0.2 {}
T {M8: only holds nb high when stopped, small so that nb couples little into the dynamic enl} 820 -460 0 0 0.2 0.2 {}
T {M7: sets the fall of out, sized with M9 and M10 for equal clk-to-out delays} 1020 -440 0 0 0.2 0.2 {}
T {M9: clk next to nb so that f stays low while running} 1020 200 0 0 0.2 0.2 {}
T {M12: rise matched to the fall of M11} 1220 -420 0 0 0.2 0.2 {}
T {M3: latch input pull-down, kept small for the load on ens} 180 200 0 0 0.2 0.2 {}
T {M6: latch output pull-down} 500 220 0 0 0.2 0.2 {}
T {M10: as M9} 1020 220 0 0 0.2 0.2 {}
T {M11: drives 50 fF} 1220 220 0 0 0.2 0.2 {}
