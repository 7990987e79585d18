v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -300 200 -300 {}
N 200 -300 250 -300 {}
N 250 -300 480 -300 {}
N 480 -300 530 -300 {}
N 530 -300 760 -300 {}
N 760 -300 810 -300 {}
N 810 -300 1080 -300 {}
N 1080 -300 1130 -300 {}
N 1130 -300 1400 -300 {}
N 1400 -300 1450 -300 {}
N 1450 -300 1680 -300 {}
N 1680 -300 1730 -300 {}
N 1730 -300 2000 -300 {}
N 2000 -300 2050 -300 {}
N 2050 -300 2320 -300 {}
N 2320 -300 2370 -300 {}
N 0 220 720 220 {}
N 720 220 1200 220 {}
N 1200 220 1640 220 {}
N 1640 220 2120 220 {}
N 200 -300 200 -230 {}
N 200 -200 250 -200 {}
N 250 -300 250 -200 {}
N 0 140 200 140 {}
N 200 110 200 140 {}
N 200 80 260 80 {}
N 0 -60 160 -60 {}
N 160 -200 160 -60 {}
N 160 -60 160 80 {}
N 200 -170 200 10 {}
N 200 10 200 50 {}
N 200 10 360 10 {}
N 480 -300 480 -230 {}
N 480 -200 530 -200 {}
N 530 -300 530 -200 {}
N 480 110 480 140 {}
N 480 80 540 80 {}
N 420 -60 480 -60 {}
N 360 -200 440 -200 {}
N 360 -200 360 10 {}
N 360 10 360 80 {}
N 360 80 440 80 {}
N 480 -170 480 -120 {}
N 480 -120 480 -90 {}
N 480 -30 480 50 {}
N 520 -60 720 -60 {}
N 1400 -300 1400 -230 {}
N 1400 -200 1450 -200 {}
N 1450 -300 1450 -200 {}
N 1400 110 1400 140 {}
N 1400 80 1460 80 {}
N 1340 -60 1400 -60 {}
N 1280 -200 1360 -200 {}
N 1280 -200 1280 10 {}
N 1280 10 1280 80 {}
N 1280 80 1360 80 {}
N 1400 -170 1400 -120 {}
N 1400 -120 1400 -90 {}
N 1400 -30 1400 50 {}
N 1440 -60 1640 -60 {}
N 760 -300 760 -230 {}
N 760 -200 810 -200 {}
N 810 -300 810 -200 {}
N 760 110 760 140 {}
N 760 80 820 80 {}
N 760 -60 820 -60 {}
N 760 -170 760 -90 {}
N 760 -30 760 10 {}
N 760 10 760 50 {}
N 1680 -300 1680 -230 {}
N 1680 -200 1730 -200 {}
N 1730 -300 1730 -200 {}
N 1680 110 1680 140 {}
N 1680 80 1740 80 {}
N 1680 -60 1740 -60 {}
N 1680 -170 1680 -90 {}
N 1680 -30 1680 10 {}
N 1680 10 1680 50 {}
N 1080 -300 1080 -230 {}
N 1080 -200 1130 -200 {}
N 1130 -300 1130 -200 {}
N 1080 110 1080 140 {}
N 1080 80 1140 80 {}
N 1020 -60 1080 -60 {}
N 960 -200 1040 -200 {}
N 960 -200 960 10 {}
N 960 10 960 80 {}
N 960 80 1040 80 {}
N 1080 -170 1080 -90 {}
N 1080 -30 1080 10 {}
N 1080 10 1080 50 {}
N 1120 -60 1200 -60 {}
N 1200 -60 1200 220 {}
N 2000 -300 2000 -230 {}
N 2000 -200 2050 -200 {}
N 2050 -300 2050 -200 {}
N 2000 110 2000 140 {}
N 2000 80 2060 80 {}
N 1940 -60 2000 -60 {}
N 1880 -200 1960 -200 {}
N 1880 -200 1880 10 {}
N 1880 10 1880 80 {}
N 1880 80 1960 80 {}
N 2000 -170 2000 -90 {}
N 2000 -30 2000 10 {}
N 2000 10 2000 50 {}
N 2040 -60 2120 -60 {}
N 2120 -60 2120 220 {}
N 480 -120 680 -120 {}
N 680 -200 680 -120 {}
N 680 -200 720 -200 {}
N 1400 -120 1600 -120 {}
N 1600 -200 1600 -120 {}
N 1600 -200 1640 -200 {}
N 760 10 960 10 {}
N 1680 10 1880 10 {}
N 1080 10 1280 10 {}
N 2320 -300 2320 -230 {}
N 2320 -200 2370 -200 {}
N 2370 -300 2370 -200 {}
N 2320 110 2320 140 {}
N 2320 80 2380 80 {}
N 2000 10 2280 10 {}
N 2280 -200 2280 10 {}
N 2280 10 2280 80 {}
N 2320 -170 2320 10 {}
N 2320 10 2320 50 {}
N 2320 10 2420 10 {}
N 720 -60 720 220 {}
N 1640 -60 1640 220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 1 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 80 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -60 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 80 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 1 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 80 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -60 0 1 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 80 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -200 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -60 0 0 {name=M16 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 80 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -200 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -60 0 1 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 80 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M21 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 80 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 80 2 0 {name=l1 lab=vss}
C {lab_wire.sym} 300 10 0 0 {name=l2 lab=enb}
C {lab_pin.sym} 480 140 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 540 80 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -60 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 480 30 0 0 {name=l6 lab=a1}
C {lab_pin.sym} 1400 140 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 1460 80 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 1340 -60 0 0 {name=l9 lab=vss}
C {lab_wire.sym} 1400 30 0 0 {name=l10 lab=a2}
C {lab_pin.sym} 760 140 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 80 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 820 -60 2 0 {name=l13 lab=vddd}
C {lab_wire.sym} 760 -130 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 1680 140 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 1740 80 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 1740 -60 2 0 {name=l17 lab=vddd}
C {lab_wire.sym} 1680 -130 0 0 {name=l18 lab=b2}
C {lab_pin.sym} 1080 140 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 1140 80 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 1020 -60 0 0 {name=l21 lab=vddd}
C {lab_wire.sym} 1080 -130 0 0 {name=l22 lab=c1}
C {lab_pin.sym} 2000 140 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 2060 80 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 1940 -60 0 0 {name=l25 lab=vddd}
C {lab_wire.sym} 2000 -130 0 0 {name=l26 lab=c2}
C {lab_wire.sym} 580 -120 0 0 {name=l27 lab=x1}
C {lab_wire.sym} 1500 -120 0 0 {name=l28 lab=x2}
C {lab_wire.sym} 860 10 0 0 {name=l29 lab=y1}
C {lab_wire.sym} 1780 10 0 0 {name=l30 lab=y2}
C {lab_wire.sym} 1280 10 0 0 {name=l31 lab=q1}
C {lab_pin.sym} 2320 140 2 0 {name=l32 lab=vss}
C {lab_pin.sym} 2380 80 2 0 {name=l33 lab=vss}
C {lab_wire.sym} 2200 10 0 0 {name=l34 lab=q2}
C {ipin.sym} 0 220 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 -60 0 0 {name=p2 lab=en}
C {opin.sym} 2420 10 0 0 {name=p3 lab=ens}
C {iopin.sym} 0 -300 2 0 {name=p4 lab=vddd}
C {iopin.sym} 0 140 2 0 {name=p5 lab=vss}
T {M1: inverts en, so that q2 is high while stopped and its race glitch at clk fall comes only while running} 180 -390 0 0 0.2 0.2 {}
T {M3: small, keeps the load on enb low} 460 -370 0 0 0.2 0.2 {}
T {M6: 2x M8 for the PMOS stack} 740 -370 0 0 0.2 0.2 {}
T {M7: evaluates as clk falls, next to y1 so that the rise of y1 does not lift x1} 740 -350 0 0 0.2 0.2 {}
T {M9: 2x the pull-down for the PMOS stack} 1060 -390 0 0 0.2 0.2 {}
T {M10: passes while clk is low, holds while high} 1060 -370 0 0 0.2 0.2 {}
T {M12: small, keeps the load on q1 low} 1380 -390 0 0 0.2 0.2 {}
T {M15: wide, because the rise of y2 starts the clk-to-ens delay} 1660 -390 0 0 0.2 0.2 {}
T {M16: as M7} 1660 -370 0 0 0.2 0.2 {}
T {M18: 1.5x M20 for the PMOS stack, fast fall of ens} 1980 -370 0 0 0.2 0.2 {}
T {M19: as M18} 1980 -350 0 0 0.2 0.2 {}
T {M21: drives both latches and 10 fF of wire in about 50 ps at tt} 2300 -390 0 0 0.2 0.2 {}
T {M2: as M1} 180 240 0 0 0.2 0.2 {}
T {M4: samples while clk is high, small clock load} 460 240 0 0 0.2 0.2 {}
T {M5: as M4} 460 260 0 0 0.2 0.2 {}
T {M8: clears y1 while clk is high} 740 260 0 0 0.2 0.2 {}
T {M11: pull-down, drives one small stage} 1060 240 0 0 0.2 0.2 {}
T {M13: samples while clk is high, small clock load} 1380 240 0 0 0.2 0.2 {}
T {M14: as M13} 1380 260 0 0 0.2 0.2 {}
T {M17: clears y2 while clk is high} 1660 260 0 0 0.2 0.2 {}
T {M20: pulls q2 down as y2 rises, which also keeps its race glitch short} 1980 240 0 0 0.2 0.2 {}
T {M22: half of M21 for equal edges} 2300 260 0 0 0.2 0.2 {}
