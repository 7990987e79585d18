v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} 200 130 0 0 {name=l2 lab=nbias}
T {R1: 26 kOhm, about 24 uA into M10 at tt} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 520 70 0 0 {name=l4 lab=nbias}
C {lab_pin.sym} 520 130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l6 lab=vss}
T {M10: reference diode, same L as the tail} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M5 l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 820 70 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 820 130 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l10 lab=vss}
T {M5: 3x M10 for about 72 uA, long L for output resistance} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 1120 70 0 0 {name=l12 lab=da}
C {lab_pin.sym} 1120 130 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1120 100 0 0 {name=l14 lab=vss}
T {M1: small to load the ring lightly, yet steers the whole tail at 0.2 V} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 1420 70 0 0 {name=l16 lab=db}
C {lab_pin.sym} 1420 130 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1420 100 0 0 {name=l18 lab=vss}
T {M2: as M1} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l19 lab=da}
C {lab_pin.sym} 1720 130 0 0 {name=l20 lab=da}
C {lab_pin.sym} 1720 70 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 1720 100 0 0 {name=l22 lab=vddd}
T {M3: diode load, narrow so the da pole is fast} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l23 lab=db}
C {lab_pin.sym} 220 380 0 0 {name=l24 lab=db}
C {lab_pin.sym} 220 320 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 220 350 0 0 {name=l26 lab=vddd}
T {M4: as M3} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 350 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l27 lab=db}
C {lab_pin.sym} 520 380 0 0 {name=l28 lab=x}
C {lab_pin.sym} 520 320 0 0 {name=l29 lab=vddd}
C {lab_pin.sym} 520 350 0 0 {name=l30 lab=vddd}
T {M6: pull-up, 2x M4} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l31 lab=da}
C {lab_pin.sym} 820 380 0 0 {name=l32 lab=ny}
C {lab_pin.sym} 820 320 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 820 350 0 0 {name=l34 lab=vddd}
T {M7: 2x M3 into the pull-down mirror} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 350 0 0 {name=l35 lab=ny}
C {lab_pin.sym} 1120 320 0 0 {name=l36 lab=ny}
C {lab_pin.sym} 1120 380 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1120 350 0 0 {name=l38 lab=vss}
T {M8: mirror diode, small so ny adds little delay} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l39 lab=ny}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=x}
C {lab_pin.sym} 1420 380 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1420 350 0 0 {name=l42 lab=vss}
T {M9: pull-down, 1:1 with M8 so x slews alike both ways} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l43 lab=x}
C {lab_pin.sym} 1720 320 0 0 {name=l44 lab=out}
C {lab_pin.sym} 1720 380 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1720 350 0 0 {name=l46 lab=vss}
T {M11: duty within 1.5% for loads of 15 to 40 fF} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M12 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l47 lab=x}
C {lab_pin.sym} 220 630 0 0 {name=l48 lab=out}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 220 600 0 0 {name=l50 lab=vddd}
T {M12: 3x M11, so the high trip point takes back the delay through ny} 140 650 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -200 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vddd}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
