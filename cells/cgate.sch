v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=en}
C {lab_pin.sym} 220 130 0 0 {name=l2 lab=x1}
C {lab_pin.sym} 220 70 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vddd}
T {M1: small, drives one gate and keeps the load on en low} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 520 70 0 0 {name=l6 lab=x1}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {M2: samples while clk is high, small clock load} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l9 lab=en}
C {lab_pin.sym} 820 70 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {M3: as M2} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1120 130 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 1120 70 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=vddd}
T {M4: evaluates as clk falls, 2x for the PMOS stack} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1420 130 0 0 {name=l18 lab=y1}
C {lab_pin.sym} 1420 70 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 1420 100 0 0 {name=l20 lab=vddd}
T {M5: as M4} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1720 70 0 0 {name=l22 lab=y1}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=vss}
T {M6: clears y while clk is high} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 220 380 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 220 320 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 220 350 0 0 {name=l28 lab=vddd}
T {M7: 2x the pull-down for the PMOS stack} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 350 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 520 380 0 0 {name=l30 lab=q1}
C {lab_pin.sym} 520 320 0 0 {name=l31 lab=c1}
C {lab_pin.sym} 520 350 0 0 {name=l32 lab=vddd}
T {M8: passes while clk is low, holds while high} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l33 lab=y1}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=q1}
C {lab_pin.sym} 820 380 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l36 lab=vss}
T {M9: pull-down, drives one small stage} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 350 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 1120 380 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 1120 320 0 0 {name=l39 lab=vddd}
C {lab_pin.sym} 1120 350 0 0 {name=l40 lab=vddd}
T {M10: small, drives one gate and keeps the load on q1 low} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1420 320 0 0 {name=l42 lab=x2}
C {lab_pin.sym} 1420 380 0 0 {name=l43 lab=a2}
C {lab_pin.sym} 1420 350 0 0 {name=l44 lab=vss}
T {M11: samples while clk is high, small clock load} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l45 lab=q1}
C {lab_pin.sym} 1720 320 0 0 {name=l46 lab=a2}
C {lab_pin.sym} 1720 380 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1720 350 0 0 {name=l48 lab=vss}
T {M12: as M11} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=clk}
C {lab_pin.sym} 220 630 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=vddd}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vddd}
T {M13: evaluates as clk falls, 2x for the PMOS stack} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 520 630 0 0 {name=l54 lab=y2}
C {lab_pin.sym} 520 570 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=vddd}
T {M14: as M13} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 820 570 0 0 {name=l58 lab=y2}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vss}
T {M15: clears y while clk is high} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l61 lab=y2}
C {lab_pin.sym} 1120 630 0 0 {name=l62 lab=c2}
C {lab_pin.sym} 1120 570 0 0 {name=l63 lab=vddd}
C {lab_pin.sym} 1120 600 0 0 {name=l64 lab=vddd}
T {M16: 2x the pull-down for the PMOS stack} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 1420 630 0 0 {name=l66 lab=q2}
C {lab_pin.sym} 1420 570 0 0 {name=l67 lab=c2}
C {lab_pin.sym} 1420 600 0 0 {name=l68 lab=vddd}
T {M17: passes while clk is low, holds while high} 1340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l69 lab=y2}
C {lab_pin.sym} 1720 570 0 0 {name=l70 lab=q2}
C {lab_pin.sym} 1720 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l72 lab=vss}
T {M18: pull-down, drives one small stage} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l73 lab=q2}
C {lab_pin.sym} 220 880 0 0 {name=l74 lab=d3}
C {lab_pin.sym} 220 820 0 0 {name=l75 lab=vddd}
C {lab_pin.sym} 220 850 0 0 {name=l76 lab=vddd}
T {M19: 2x M21 for the PMOS stack} 140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 850 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l77 lab=clk}
C {lab_pin.sym} 520 880 0 0 {name=l78 lab=x3}
C {lab_pin.sym} 520 820 0 0 {name=l79 lab=d3}
C {lab_pin.sym} 520 850 0 0 {name=l80 lab=vddd}
T {M20: makes the latch transparent while clk is low} 440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l81 lab=q2}
C {lab_pin.sym} 820 820 0 0 {name=l82 lab=x3}
C {lab_pin.sym} 820 880 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 850 0 0 {name=l84 lab=vss}
T {M21: latch input pull-down} 740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 850 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1120 880 0 0 {name=l86 lab=e3}
C {lab_pin.sym} 1120 820 0 0 {name=l87 lab=vddd}
C {lab_pin.sym} 1120 850 0 0 {name=l88 lab=vddd}
T {M22: cuts the second stage while clk is high} 1040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 850 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 850 0 0 {name=l89 lab=x3}
C {lab_pin.sym} 1420 880 0 0 {name=l90 lab=enl}
C {lab_pin.sym} 1420 820 0 0 {name=l91 lab=e3}
C {lab_pin.sym} 1420 850 0 0 {name=l92 lab=vddd}
T {M23: as M22} 1340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 850 0 0 {name=l93 lab=x3}
C {lab_pin.sym} 1720 820 0 0 {name=l94 lab=enl}
C {lab_pin.sym} 1720 880 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1720 850 0 0 {name=l96 lab=vss}
T {M24: latch output pull-down} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=M25 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l97 lab=clk}
C {lab_pin.sym} 220 1130 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 220 1070 0 0 {name=l99 lab=vddd}
C {lab_pin.sym} 220 1100 0 0 {name=l100 lab=vddd}
T {M25: sets the fall of out, sized with M27 and M28 for equal clk-to-out delays} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1100 0 0 {name=l101 lab=enl}
C {lab_pin.sym} 520 1130 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 520 1070 0 0 {name=l103 lab=vddd}
C {lab_pin.sym} 520 1100 0 0 {name=l104 lab=vddd}
T {M26: only holds nb high when stopped, small so that nb couples little into the dynamic enl} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M27 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 820 1070 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 820 1130 0 0 {name=l107 lab=f}
C {lab_pin.sym} 820 1100 0 0 {name=l108 lab=vss}
T {M27: clk next to nb so that f stays low while running} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=M28 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1100 0 0 {name=l109 lab=enl}
C {lab_pin.sym} 1120 1070 0 0 {name=l110 lab=f}
C {lab_pin.sym} 1120 1130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l112 lab=vss}
T {M28: as M27} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M29 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1100 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 1420 1070 0 0 {name=l114 lab=out}
C {lab_pin.sym} 1420 1130 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l116 lab=vss}
T {M29: drives 50 fF} 1340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1100 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1100 0 0 {name=l117 lab=nb}
C {lab_pin.sym} 1720 1130 0 0 {name=l118 lab=out}
C {lab_pin.sym} 1720 1070 0 0 {name=l119 lab=vddd}
C {lab_pin.sym} 1720 1100 0 0 {name=l120 lab=vddd}
T {M30: rise matched to the fall of M29} 1640 1150 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=en}
C {opin.sym} -200 -340 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=vddd}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
