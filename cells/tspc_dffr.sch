v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1 has half a clock period: near minimum} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=s1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {clock switch next to x, as M1} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vddd}
T {minimum} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=d}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {precharge of y} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=s2}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vddd}
T {cuts the precharge in reset, in series with M4} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l17 lab=rst}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=y}
C {lab_pin.sym} 20 210 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vddd}
T {evaluate pair, idle in the PFD (x stays low)} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l21 lab=x}
C {lab_pin.sym} 420 210 0 0 {name=l22 lab=y}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=s3}
C {lab_pin.sym} 420 240 0 0 {name=l24 lab=vss}
T {evaluate foot} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 820 210 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l28 lab=vss}
T {pulls y low in reset, first step of the reset loop} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l29 lab=rst}
C {lab_pin.sym} 1220 210 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1220 270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 240 0 0 {name=l32 lab=vss}
T {raises z in reset into the 3 um buffer} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l33 lab=y}
C {lab_pin.sym} 20 510 0 0 {name=l34 lab=z}
C {lab_pin.sym} 20 450 0 0 {name=l35 lab=vddd}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=vddd}
T {clock-to-z pair, 2x for the series stack} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 420 450 0 0 {name=l38 lab=z}
C {lab_pin.sym} 420 510 0 0 {name=l39 lab=s4}
C {lab_pin.sym} 420 480 0 0 {name=l40 lab=vss}
T {as M10} 860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l41 lab=y}
C {lab_pin.sym} 820 450 0 0 {name=l42 lab=s4}
C {lab_pin.sym} 820 510 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l44 lab=vss}
T {drives the split, the pass gate and pfdrst: full swing in 50 ps, so width does not depend on history} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 480 0 0 {name=l45 lab=z}
C {lab_pin.sym} 1220 510 0 0 {name=l46 lab=qearly}
C {lab_pin.sym} 1220 450 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 1220 480 0 0 {name=l48 lab=vddd}
T {half of M12 for a mid-rail trip} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l49 lab=z}
C {lab_pin.sym} 20 690 0 0 {name=l50 lab=qearly}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vss}
T {OUTPUT SPLIT} -200 640 0 0 0.25 0.25 {}
T {q path: one inverter delay, as the pass gate in the qb path} 460 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l53 lab=qearly}
C {lab_pin.sym} 420 750 0 0 {name=l54 lab=na}
C {lab_pin.sym} 420 690 0 0 {name=l55 lab=vddd}
C {lab_pin.sym} 420 720 0 0 {name=l56 lab=vddd}
T {half of M14} 860 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l57 lab=qearly}
C {lab_pin.sym} 820 690 0 0 {name=l58 lab=na}
C {lab_pin.sym} 820 750 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l60 lab=vss}
T {qb path: always-on pass gate} 1260 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 720 0 0 {name=l61 lab=vddd}
C {lab_pin.sym} 1220 690 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 1220 750 0 0 {name=l63 lab=qearly}
C {lab_pin.sym} 1220 720 0 0 {name=l64 lab=vss}
T {pass gate, PMOS half, as M16} 60 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 990 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=qearly}
C {lab_pin.sym} 20 960 0 0 {name=l68 lab=vddd}
T {cross-coupled pair: na and nb cross together, as M14} 460 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 960 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 420 990 0 0 {name=l70 lab=na}
C {lab_pin.sym} 420 930 0 0 {name=l71 lab=vddd}
C {lab_pin.sym} 420 960 0 0 {name=l72 lab=vddd}
T {as M15} 860 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 960 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 820 930 0 0 {name=l74 lab=na}
C {lab_pin.sym} 820 990 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 960 0 0 {name=l76 lab=vss}
T {as M18} 1260 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 960 0 0 {name=l77 lab=na}
C {lab_pin.sym} 1220 990 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1220 930 0 0 {name=l79 lab=vddd}
C {lab_pin.sym} 1220 960 0 0 {name=l80 lab=vddd}
T {as M19} 60 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=na}
C {lab_pin.sym} 20 1170 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
T {OUTPUT DRIVERS} -200 1120 0 0 0.25 0.25 {}
T {q into 10 fF and a pump switch gate} 460 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M22 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l85 lab=na}
C {lab_pin.sym} 420 1230 0 0 {name=l86 lab=q}
C {lab_pin.sym} 420 1170 0 0 {name=l87 lab=vddd}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vddd}
T {half of M22} 860 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l89 lab=na}
C {lab_pin.sym} 820 1170 0 0 {name=l90 lab=q}
C {lab_pin.sym} 820 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vss}
T {qb driver, the same as M22} 1260 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l93 lab=nb}
C {lab_pin.sym} 1220 1230 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1220 1170 0 0 {name=l95 lab=vddd}
C {lab_pin.sym} 1220 1200 0 0 {name=l96 lab=vddd}
T {as M23} 60 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l97 lab=nb}
C {lab_pin.sym} 20 1410 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 1470 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l100 lab=vss}
T {The pump reads q on one edge and qb on the other, so both are driven alike and made to cross together.} -200 1560 0 0 0.25 0.25 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=rst}
C {opin.sym} -300 -310 0 0 {name=p4 lab=q}
C {opin.sym} -300 -280 0 0 {name=p5 lab=qb}
C {opin.sym} -300 -250 0 0 {name=p6 lab=qearly}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vddd}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vss}
