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
N 20 120 120 120 {lab=vddd}
N 20 240 120 240 {lab=vddd}
N 20 360 80 360 {lab=vss}
N 80 360 80 460 {lab=vss}
N 20 490 20 520 {lab=vss}
N 20 520 80 520 {lab=vss}
N 20 460 80 460 {lab=vss}
N 80 460 80 520 {lab=vss}
N 580 120 680 120 {lab=vddd}
N 680 390 680 420 {lab=vss}
N 620 420 680 420 {lab=vss}
N 620 360 680 360 {lab=vss}
N 620 360 620 420 {lab=vss}
N 20 30 20 60 {lab=t1}
N 20 60 20 90 {lab=t1}
N 20 60 500 60 {lab=t1}
N 500 60 680 60 {lab=t1}
N 680 60 680 90 {lab=t1}
N 20 150 20 180 {lab=t2}
N 20 180 20 210 {lab=t2}
N 20 180 500 180 {lab=t2}
N 500 180 680 180 {lab=t2}
N 680 150 680 180 {lab=t2}
N 20 270 20 300 {lab=xq}
N 20 300 20 330 {lab=xq}
N 20 300 680 300 {lab=xq}
N 680 300 680 330 {lab=xq}
N 20 390 20 410 {lab=t3}
N 20 410 20 430 {lab=t3}
N 1320 180 1320 210 {lab=vddd}
N 1320 180 1380 180 {lab=vddd}
N 1320 240 1380 240 {lab=vddd}
N 1380 180 1380 240 {lab=vddd}
N 1320 360 1380 360 {lab=vss}
N 1380 360 1380 460 {lab=vss}
N 1320 490 1320 520 {lab=vss}
N 1320 520 1380 520 {lab=vss}
N 1320 460 1380 460 {lab=vss}
N 1380 460 1380 520 {lab=vss}
N 1320 270 1320 300 {lab=yq}
N 1320 300 1320 330 {lab=yq}
N 1320 390 1320 410 {lab=t4}
N 1320 410 1320 430 {lab=t4}
N 1720 180 1720 210 {lab=vddd}
N 1720 180 1780 180 {lab=vddd}
N 1720 240 1780 240 {lab=vddd}
N 1780 180 1780 240 {lab=vddd}
N 1720 360 1780 360 {lab=vss}
N 1780 360 1780 460 {lab=vss}
N 1720 490 1720 520 {lab=vss}
N 1720 520 1780 520 {lab=vss}
N 1720 460 1780 460 {lab=vss}
N 1780 460 1780 520 {lab=vss}
N 1720 270 1720 300 {lab=q}
N 1720 300 1720 330 {lab=q}
N 1720 390 1720 410 {lab=t5}
N 1720 410 1720 430 {lab=t5}
N 680 300 940 300 {lab=xq}
N 940 300 1240 300 {lab=xq}
N 1240 300 1240 360 {lab=xq}
N 1240 360 1280 360 {lab=xq}
N 1320 300 1500 300 {lab=yq}
N 1500 300 1640 300 {lab=yq}
N 1640 240 1640 300 {lab=yq}
N 1640 300 1640 460 {lab=yq}
N 1640 240 1680 240 {lab=yq}
N 1640 460 1680 460 {lab=yq}
N 2320 180 2320 210 {lab=vddd}
N 2320 180 2380 180 {lab=vddd}
N 2320 240 2380 240 {lab=vddd}
N 2380 180 2380 240 {lab=vddd}
N 2320 390 2320 420 {lab=vss}
N 2320 420 2380 420 {lab=vss}
N 2320 360 2380 360 {lab=vss}
N 2380 360 2380 420 {lab=vss}
N 2320 270 2320 300 {lab=fout}
N 2320 300 2320 330 {lab=fout}
N 1720 300 2080 300 {lab=q}
N 2080 300 2160 300 {lab=q}
N 2160 300 2240 300 {lab=q}
N 2240 240 2240 300 {lab=q}
N 2240 300 2240 360 {lab=q}
N 2240 240 2280 240 {lab=q}
N 2240 360 2280 360 {lab=q}
N 2320 300 2440 300 {lab=fout}
N 20 960 20 990 {lab=vddd}
N 20 960 80 960 {lab=vddd}
N 20 1020 80 1020 {lab=vddd}
N 80 960 80 1020 {lab=vddd}
N 20 1140 120 1140 {lab=vddd}
N 20 1260 80 1260 {lab=vss}
N 80 1260 80 1360 {lab=vss}
N 20 1390 20 1420 {lab=vss}
N 20 1420 80 1420 {lab=vss}
N 20 1360 80 1360 {lab=vss}
N 80 1360 80 1420 {lab=vss}
N 680 960 680 990 {lab=vddd}
N 620 960 680 960 {lab=vddd}
N 620 1020 680 1020 {lab=vddd}
N 620 960 620 1020 {lab=vddd}
N 20 1050 20 1080 {lab=t6}
N 20 1080 20 1110 {lab=t6}
N 20 1080 500 1080 {lab=t6}
N 500 1080 680 1080 {lab=t6}
N 680 1050 680 1080 {lab=t6}
N 20 1170 20 1200 {lab=xm}
N 20 1200 20 1230 {lab=xm}
N 20 1290 20 1310 {lab=t7}
N 20 1310 20 1330 {lab=t7}
N 1320 1080 1320 1110 {lab=vddd}
N 1320 1080 1380 1080 {lab=vddd}
N 1320 1140 1380 1140 {lab=vddd}
N 1380 1080 1380 1140 {lab=vddd}
N 1320 1260 1380 1260 {lab=vss}
N 1380 1260 1380 1360 {lab=vss}
N 1320 1390 1320 1420 {lab=vss}
N 1320 1420 1380 1420 {lab=vss}
N 1320 1360 1380 1360 {lab=vss}
N 1380 1360 1380 1420 {lab=vss}
N 1320 1170 1320 1200 {lab=ym}
N 1320 1200 1320 1230 {lab=ym}
N 1320 1290 1320 1310 {lab=t8}
N 1320 1310 1320 1330 {lab=t8}
N 1720 1080 1720 1110 {lab=vddd}
N 1720 1080 1780 1080 {lab=vddd}
N 1720 1140 1780 1140 {lab=vddd}
N 1780 1080 1780 1140 {lab=vddd}
N 1720 1260 1780 1260 {lab=vss}
N 1780 1260 1780 1360 {lab=vss}
N 1720 1390 1720 1420 {lab=vss}
N 1720 1420 1780 1420 {lab=vss}
N 1720 1360 1780 1360 {lab=vss}
N 1780 1360 1780 1420 {lab=vss}
N 1720 1170 1720 1200 {lab=mb}
N 1720 1200 1720 1230 {lab=mb}
N 1720 1290 1720 1310 {lab=t9}
N 1720 1310 1720 1330 {lab=t9}
N 20 1200 940 1200 {lab=xm}
N 940 1200 1240 1200 {lab=xm}
N 1240 1200 1240 1260 {lab=xm}
N 1240 1260 1280 1260 {lab=xm}
N 1320 1200 1500 1200 {lab=ym}
N 1500 1200 1640 1200 {lab=ym}
N 1640 1140 1640 1200 {lab=ym}
N 1640 1200 1640 1360 {lab=ym}
N 1640 1140 1680 1140 {lab=ym}
N 1640 1360 1680 1360 {lab=ym}
N 2320 1080 2320 1110 {lab=vddd}
N 2320 1080 2380 1080 {lab=vddd}
N 2320 1140 2380 1140 {lab=vddd}
N 2380 1080 2380 1140 {lab=vddd}
N 2320 1290 2320 1320 {lab=vss}
N 2320 1320 2380 1320 {lab=vss}
N 2320 1260 2380 1260 {lab=vss}
N 2380 1260 2380 1320 {lab=vss}
N 2320 1170 2320 1200 {lab=modout}
N 2320 1200 2320 1230 {lab=modout}
N 1720 1200 2080 1200 {lab=mb}
N 2080 1200 2240 1200 {lab=mb}
N 2240 1140 2240 1200 {lab=mb}
N 2240 1200 2240 1260 {lab=mb}
N 2240 1140 2280 1140 {lab=mb}
N 2240 1260 2280 1260 {lab=mb}
N 2320 1200 2540 1200 {lab=modout}
N 2540 1200 2700 1200 {lab=modout}
N 2160 -200 2160 300 {lab=q}
N -80 -200 800 -200 {lab=q}
N 800 -200 2160 -200 {lab=q}
N -80 -200 -80 0 {lab=q}
N -80 0 -20 0 {lab=q}
N 2160 300 2160 660 {lab=q}
N -80 660 2160 660 {lab=q}
N -80 660 -80 1020 {lab=q}
N -80 1020 -20 1020 {lab=q}
N 800 -200 800 360 {lab=q}
N 720 360 800 360 {lab=q}
N -80 1020 -80 1260 {lab=q}
N -80 1260 -20 1260 {lab=q}
N 2540 -280 2540 1200 {lab=modout}
N -440 -280 760 -280 {lab=modout}
N 760 -280 2540 -280 {lab=modout}
N -440 -280 -440 460 {lab=modout}
N -440 460 -20 460 {lab=modout}
N 760 -280 760 120 {lab=modout}
N 720 120 760 120 {lab=modout}
N -360 120 -140 120 {lab=p}
N -140 120 -20 120 {lab=p}
N -140 120 -140 360 {lab=p}
N -140 360 -20 360 {lab=p}
N -360 240 -300 240 {lab=clk}
N -300 240 -20 240 {lab=clk}
N -300 240 -300 600 {lab=clk}
N -300 600 -300 1140 {lab=clk}
N -300 1140 -300 1500 {lab=clk}
N -300 1500 1220 1500 {lab=clk}
N 1220 1500 1260 1500 {lab=clk}
N 1260 1500 1660 1500 {lab=clk}
N 1660 1260 1660 1500 {lab=clk}
N 1660 1260 1680 1260 {lab=clk}
N -300 600 1220 600 {lab=clk}
N 1220 600 1260 600 {lab=clk}
N 1260 600 1660 600 {lab=clk}
N 1660 360 1660 600 {lab=clk}
N 1660 360 1680 360 {lab=clk}
N 1260 460 1260 600 {lab=clk}
N 1260 460 1280 460 {lab=clk}
N 1220 240 1220 600 {lab=clk}
N 1220 240 1280 240 {lab=clk}
N -300 1140 -20 1140 {lab=clk}
N 1260 1360 1260 1500 {lab=clk}
N 1260 1360 1280 1360 {lab=clk}
N 1220 1140 1220 1500 {lab=clk}
N 1220 1140 1280 1140 {lab=clk}
N -360 1360 -200 1360 {lab=modin}
N -200 1360 -20 1360 {lab=modin}
N -200 800 -200 1360 {lab=modin}
N -200 800 760 800 {lab=modin}
N 760 800 760 1020 {lab=modin}
N 720 1020 760 1020 {lab=modin}
T {state flop, stage 1: xq = not(q or modout and p), three high so wider} 180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {modout leg of the stack} 840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 120 0 1 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p leg of the stack} 180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch next to xq: the stack's stored charge stays off xq} 180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {single pull-down} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 360 0 1 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, p next to xq: with p low t3 is cut off from xq, so its charge cannot lift a floating low xq when modout rises. 0.5u like the evaluate pair, so the two-high stack pulls xq down about as fast as M5} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {modout at the foot, as M6} 180 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge of yq} 1410 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluate pair} 1410 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate foot} 1410 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {q pull-up, q loads stage 1 of both flops and fout} 1810 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 240 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {q pull-down pair} 1810 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M12} 1810 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 460 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1 of the mod flop: xm = not(q and modin)} 180 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M14} 840 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1020 0 1 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch next to xm} 180 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND pull-down pair} 110 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M17} 110 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge of ym} 1410 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1140 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluate pair} 1410 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1260 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate foot} 1410 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1360 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mb pull-up} 1810 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1140 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mb pull-down pair} 1810 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1260 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M23} 1810 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1360 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {modout into this cell's stage 1 and the faster cell's} 2580 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1140 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {modout inverter} 2410 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1260 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fout into the next cell's eight clock gates, or into the PFD's fb pin and 15 fF of wire. 2u/1u like the reference's driver, so that fb rises as fast as the reference. At 0.8u/0.4u fb rose in 140 ps and the PFD fired 21 ps late.} 2580 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 240 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M27} 2410 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 360 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 120 120 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 120 240 0 1 {name=l3 lab=vddd}
C {lab_pin.sym} 80 520 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 580 120 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 620 420 0 0 {name=l6 lab=vss}
C {lab_wire.sym} 500 60 0 0 {name=l7 lab=t1}
C {lab_wire.sym} 500 180 0 0 {name=l8 lab=t2}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=t3}
C {lab_pin.sym} 1380 180 0 1 {name=l10 lab=vddd}
C {lab_pin.sym} 1380 520 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1320 410 0 1 {name=l12 lab=t4}
C {lab_pin.sym} 1780 180 0 1 {name=l13 lab=vddd}
C {lab_pin.sym} 1780 520 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1720 410 0 1 {name=l15 lab=t5}
C {lab_wire.sym} 940 300 0 0 {name=l16 lab=xq}
C {lab_wire.sym} 1500 300 0 0 {name=l17 lab=yq}
C {lab_pin.sym} 2380 180 0 1 {name=l18 lab=vddd}
C {lab_pin.sym} 2380 420 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 2080 300 0 0 {name=l20 lab=q}
C {lab_pin.sym} 80 960 0 1 {name=l21 lab=vddd}
C {lab_pin.sym} 120 1140 0 1 {name=l22 lab=vddd}
C {lab_pin.sym} 80 1420 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l24 lab=vddd}
C {lab_wire.sym} 500 1080 0 0 {name=l25 lab=t6}
C {lab_pin.sym} 20 1310 0 1 {name=l26 lab=t7}
C {lab_pin.sym} 1380 1080 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} 1380 1420 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1320 1310 0 1 {name=l29 lab=t8}
C {lab_pin.sym} 1780 1080 0 1 {name=l30 lab=vddd}
C {lab_pin.sym} 1780 1420 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1720 1310 0 1 {name=l32 lab=t9}
C {lab_wire.sym} 940 1200 0 0 {name=l33 lab=xm}
C {lab_wire.sym} 1500 1200 0 0 {name=l34 lab=ym}
C {lab_pin.sym} 2380 1080 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 2380 1320 0 1 {name=l36 lab=vss}
C {lab_wire.sym} 2080 1200 0 0 {name=l37 lab=mb}
C {ipin.sym} -360 240 0 0 {name=p1 lab=clk}
C {ipin.sym} -360 1360 0 0 {name=p2 lab=modin}
C {ipin.sym} -360 120 0 0 {name=p3 lab=p}
C {opin.sym} 2440 300 0 0 {name=p4 lab=fout}
C {opin.sym} 2700 1200 0 0 {name=p5 lab=modout}
C {iopin.sym} -440 -440 0 0 {name=p6 lab=vddd}
C {iopin.sym} -440 -400 0 0 {name=p7 lab=vss}
