v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {state flop, stage 1: xq = not(q or modout and p), three high so wider} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=q}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=t1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {modout leg of the stack} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=modout}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=t2}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=t1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vddd}
T {p leg of the stack} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=p}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=t2}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=t1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vddd}
T {clock switch next to xq: the stack's stored charge stays off xq} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=xq}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=t2}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vddd}
T {single pull-down} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l17 lab=q}
C {lab_pin.sym} 20 210 0 0 {name=l18 lab=xq}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l20 lab=vss}
T {series pair, p next to xq: with p low t3 is cut off from xq, so its charge cannot lift a floating low xq when modout rises. 0.5u like the evaluate pair, so the two-high stack pulls xq down about as fast as M5} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l21 lab=p}
C {lab_pin.sym} 420 210 0 0 {name=l22 lab=xq}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=t3}
C {lab_pin.sym} 420 240 0 0 {name=l24 lab=vss}
T {modout at the foot, as M6} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l25 lab=modout}
C {lab_pin.sym} 820 210 0 0 {name=l26 lab=t3}
C {lab_pin.sym} 820 270 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l28 lab=vss}
T {precharge of yq} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1220 270 0 0 {name=l30 lab=yq}
C {lab_pin.sym} 1220 210 0 0 {name=l31 lab=vddd}
C {lab_pin.sym} 1220 240 0 0 {name=l32 lab=vddd}
T {evaluate pair} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l33 lab=xq}
C {lab_pin.sym} 20 450 0 0 {name=l34 lab=yq}
C {lab_pin.sym} 20 510 0 0 {name=l35 lab=t4}
C {lab_pin.sym} 20 480 0 0 {name=l36 lab=vss}
T {evaluate foot} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 420 450 0 0 {name=l38 lab=t4}
C {lab_pin.sym} 420 510 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 480 0 0 {name=l40 lab=vss}
T {q pull-up, q loads stage 1 of both flops and fout} 860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l41 lab=yq}
C {lab_pin.sym} 820 510 0 0 {name=l42 lab=q}
C {lab_pin.sym} 820 450 0 0 {name=l43 lab=vddd}
C {lab_pin.sym} 820 480 0 0 {name=l44 lab=vddd}
T {q pull-down pair} 1260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 480 0 0 {name=l45 lab=clk}
C {lab_pin.sym} 1220 450 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1220 510 0 0 {name=l47 lab=t5}
C {lab_pin.sym} 1220 480 0 0 {name=l48 lab=vss}
T {as M12} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l49 lab=yq}
C {lab_pin.sym} 20 690 0 0 {name=l50 lab=t5}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l52 lab=vss}
T {stage 1 of the mod flop: xm = not(q and modin)} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 720 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l53 lab=q}
C {lab_pin.sym} 420 750 0 0 {name=l54 lab=t6}
C {lab_pin.sym} 420 690 0 0 {name=l55 lab=vddd}
C {lab_pin.sym} 420 720 0 0 {name=l56 lab=vddd}
T {as M14} 860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 720 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l57 lab=modin}
C {lab_pin.sym} 820 750 0 0 {name=l58 lab=t6}
C {lab_pin.sym} 820 690 0 0 {name=l59 lab=vddd}
C {lab_pin.sym} 820 720 0 0 {name=l60 lab=vddd}
T {clock switch next to xm} 1260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 720 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 1220 750 0 0 {name=l62 lab=xm}
C {lab_pin.sym} 1220 690 0 0 {name=l63 lab=t6}
C {lab_pin.sym} 1220 720 0 0 {name=l64 lab=vddd}
T {NAND pull-down pair} 60 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l65 lab=q}
C {lab_pin.sym} 20 930 0 0 {name=l66 lab=xm}
C {lab_pin.sym} 20 990 0 0 {name=l67 lab=t7}
C {lab_pin.sym} 20 960 0 0 {name=l68 lab=vss}
T {as M17} 460 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 960 0 0 {name=l69 lab=modin}
C {lab_pin.sym} 420 930 0 0 {name=l70 lab=t7}
C {lab_pin.sym} 420 990 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 960 0 0 {name=l72 lab=vss}
T {precharge of ym} 860 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 960 0 0 {name=l73 lab=clk}
C {lab_pin.sym} 820 990 0 0 {name=l74 lab=ym}
C {lab_pin.sym} 820 930 0 0 {name=l75 lab=vddd}
C {lab_pin.sym} 820 960 0 0 {name=l76 lab=vddd}
T {evaluate pair} 1260 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 960 0 0 {name=l77 lab=xm}
C {lab_pin.sym} 1220 930 0 0 {name=l78 lab=ym}
C {lab_pin.sym} 1220 990 0 0 {name=l79 lab=t8}
C {lab_pin.sym} 1220 960 0 0 {name=l80 lab=vss}
T {evaluate foot} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 20 1170 0 0 {name=l82 lab=t8}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
T {mb pull-up} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l85 lab=ym}
C {lab_pin.sym} 420 1230 0 0 {name=l86 lab=mb}
C {lab_pin.sym} 420 1170 0 0 {name=l87 lab=vddd}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vddd}
T {mb pull-down pair} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 820 1170 0 0 {name=l90 lab=mb}
C {lab_pin.sym} 820 1230 0 0 {name=l91 lab=t9}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vss}
T {as M23} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l93 lab=ym}
C {lab_pin.sym} 1220 1170 0 0 {name=l94 lab=t9}
C {lab_pin.sym} 1220 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l96 lab=vss}
T {modout into this cell's stage 1 and the faster cell's} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l97 lab=mb}
C {lab_pin.sym} 20 1470 0 0 {name=l98 lab=modout}
C {lab_pin.sym} 20 1410 0 0 {name=l99 lab=vddd}
C {lab_pin.sym} 20 1440 0 0 {name=l100 lab=vddd}
T {modout inverter} 460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1440 0 0 {name=l101 lab=mb}
C {lab_pin.sym} 420 1410 0 0 {name=l102 lab=modout}
C {lab_pin.sym} 420 1470 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1440 0 0 {name=l104 lab=vss}
T {fout into the next cell's eight clock gates, or into the PFD's fb pin and 15 fF of wire. 2u/1u like the reference's driver, so that fb rises as fast as the reference. At 0.8u/0.4u fb rose in 140 ps and the PFD fired 21 ps late.} 860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1440 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1440 0 0 {name=l105 lab=q}
C {lab_pin.sym} 820 1470 0 0 {name=l106 lab=fout}
C {lab_pin.sym} 820 1410 0 0 {name=l107 lab=vddd}
C {lab_pin.sym} 820 1440 0 0 {name=l108 lab=vddd}
T {half of M27} 1260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1440 0 0 {name=l109 lab=q}
C {lab_pin.sym} 1220 1410 0 0 {name=l110 lab=fout}
C {lab_pin.sym} 1220 1470 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1440 0 0 {name=l112 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=modin}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=p}
C {opin.sym} -300 -310 0 0 {name=p4 lab=fout}
C {opin.sym} -300 -280 0 0 {name=p5 lab=modout}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vddd}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
