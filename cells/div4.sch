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
N 20 120 80 120 {lab=vddd}
N 80 0 80 120 {lab=vddd}
N 20 270 20 300 {lab=vss}
N 20 300 80 300 {lab=vss}
N 20 240 80 240 {lab=vss}
N 80 240 80 300 {lab=vss}
N 20 30 20 60 {lab=a1}
N 20 60 20 90 {lab=a1}
N 20 150 20 180 {lab=x1}
N 20 180 20 210 {lab=x1}
N 420 60 420 90 {lab=vddd}
N 420 60 480 60 {lab=vddd}
N 420 120 480 120 {lab=vddd}
N 480 60 480 120 {lab=vddd}
N 420 240 480 240 {lab=vss}
N 480 240 480 340 {lab=vss}
N 420 370 420 400 {lab=vss}
N 420 400 480 400 {lab=vss}
N 420 340 480 340 {lab=vss}
N 480 340 480 400 {lab=vss}
N 420 150 420 180 {lab=y1}
N 420 180 420 210 {lab=y1}
N 420 270 420 290 {lab=b1}
N 420 290 420 310 {lab=b1}
N 820 60 820 90 {lab=vddd}
N 820 60 880 60 {lab=vddd}
N 820 120 880 120 {lab=vddd}
N 880 60 880 120 {lab=vddd}
N 820 240 880 240 {lab=vss}
N 880 240 880 340 {lab=vss}
N 820 370 820 400 {lab=vss}
N 820 400 880 400 {lab=vss}
N 820 340 880 340 {lab=vss}
N 880 340 880 400 {lab=vss}
N 820 150 820 180 {lab=z1}
N 820 180 820 210 {lab=z1}
N 820 270 820 290 {lab=e1}
N 820 290 820 310 {lab=e1}
N 1220 60 1220 90 {lab=vddd}
N 1220 60 1280 60 {lab=vddd}
N 1220 120 1280 120 {lab=vddd}
N 1280 60 1280 120 {lab=vddd}
N 1220 270 1220 300 {lab=vss}
N 1220 300 1280 300 {lab=vss}
N 1220 240 1280 240 {lab=vss}
N 1280 240 1280 300 {lab=vss}
N 1220 150 1220 180 {lab=clk_r2}
N 1220 180 1220 210 {lab=clk_r2}
N 20 180 240 180 {lab=x1}
N 240 180 360 180 {lab=x1}
N 360 180 360 240 {lab=x1}
N 360 240 380 240 {lab=x1}
N 420 180 640 180 {lab=y1}
N 640 180 740 180 {lab=y1}
N 740 120 740 180 {lab=y1}
N 740 180 740 340 {lab=y1}
N 740 120 780 120 {lab=y1}
N 740 340 780 340 {lab=y1}
N 820 180 1040 180 {lab=z1}
N 1040 180 1100 180 {lab=z1}
N 1100 180 1140 180 {lab=z1}
N 1140 120 1140 180 {lab=z1}
N 1140 180 1140 240 {lab=z1}
N 1140 120 1180 120 {lab=z1}
N 1140 240 1180 240 {lab=z1}
N 1100 -160 1100 180 {lab=z1}
N -80 -160 1100 -160 {lab=z1}
N -80 -160 -80 0 {lab=z1}
N -80 0 -20 0 {lab=z1}
N -80 0 -80 240 {lab=z1}
N -80 240 -20 240 {lab=z1}
N -300 120 -200 120 {lab=clk}
N -200 120 -20 120 {lab=clk}
N -200 120 -200 460 {lab=clk}
N -200 460 300 460 {lab=clk}
N 300 460 340 460 {lab=clk}
N 340 460 760 460 {lab=clk}
N 760 240 760 460 {lab=clk}
N 760 240 780 240 {lab=clk}
N 340 340 340 460 {lab=clk}
N 340 340 380 340 {lab=clk}
N 300 120 300 460 {lab=clk}
N 300 120 380 120 {lab=clk}
N 1220 180 1420 180 {lab=clk_r2}
N 1420 180 1600 180 {lab=clk_r2}
N 1820 -60 1820 -30 {lab=vddd}
N 1820 -60 1880 -60 {lab=vddd}
N 1820 0 1880 0 {lab=vddd}
N 1880 -60 1880 0 {lab=vddd}
N 1820 120 1880 120 {lab=vddd}
N 1880 0 1880 120 {lab=vddd}
N 1820 270 1820 300 {lab=vss}
N 1820 300 1880 300 {lab=vss}
N 1820 240 1880 240 {lab=vss}
N 1880 240 1880 300 {lab=vss}
N 1820 30 1820 60 {lab=a2}
N 1820 60 1820 90 {lab=a2}
N 1820 150 1820 180 {lab=x2}
N 1820 180 1820 210 {lab=x2}
N 2220 60 2220 90 {lab=vddd}
N 2220 60 2280 60 {lab=vddd}
N 2220 120 2280 120 {lab=vddd}
N 2280 60 2280 120 {lab=vddd}
N 2220 240 2280 240 {lab=vss}
N 2280 240 2280 340 {lab=vss}
N 2220 370 2220 400 {lab=vss}
N 2220 400 2280 400 {lab=vss}
N 2220 340 2280 340 {lab=vss}
N 2280 340 2280 400 {lab=vss}
N 2220 150 2220 180 {lab=y2}
N 2220 180 2220 210 {lab=y2}
N 2220 270 2220 290 {lab=b2}
N 2220 290 2220 310 {lab=b2}
N 2620 60 2620 90 {lab=vddd}
N 2620 60 2680 60 {lab=vddd}
N 2620 120 2680 120 {lab=vddd}
N 2680 60 2680 120 {lab=vddd}
N 2620 240 2680 240 {lab=vss}
N 2680 240 2680 340 {lab=vss}
N 2620 370 2620 400 {lab=vss}
N 2620 400 2680 400 {lab=vss}
N 2620 340 2680 340 {lab=vss}
N 2680 340 2680 400 {lab=vss}
N 2620 150 2620 180 {lab=z2}
N 2620 180 2620 210 {lab=z2}
N 2620 270 2620 290 {lab=e2}
N 2620 290 2620 310 {lab=e2}
N 3020 60 3020 90 {lab=vddd}
N 3020 60 3080 60 {lab=vddd}
N 3020 120 3080 120 {lab=vddd}
N 3080 60 3080 120 {lab=vddd}
N 3020 270 3020 300 {lab=vss}
N 3020 300 3080 300 {lab=vss}
N 3020 240 3080 240 {lab=vss}
N 3080 240 3080 300 {lab=vss}
N 3020 150 3020 180 {lab=clk_r4}
N 3020 180 3020 210 {lab=clk_r4}
N 1820 180 2040 180 {lab=x2}
N 2040 180 2160 180 {lab=x2}
N 2160 180 2160 240 {lab=x2}
N 2160 240 2180 240 {lab=x2}
N 2220 180 2440 180 {lab=y2}
N 2440 180 2540 180 {lab=y2}
N 2540 120 2540 180 {lab=y2}
N 2540 180 2540 340 {lab=y2}
N 2540 120 2580 120 {lab=y2}
N 2540 340 2580 340 {lab=y2}
N 2620 180 2840 180 {lab=z2}
N 2840 180 2900 180 {lab=z2}
N 2900 180 2940 180 {lab=z2}
N 2940 120 2940 180 {lab=z2}
N 2940 180 2940 240 {lab=z2}
N 2940 120 2980 120 {lab=z2}
N 2940 240 2980 240 {lab=z2}
N 2900 -160 2900 180 {lab=z2}
N 1720 -160 2900 -160 {lab=z2}
N 1720 -160 1720 0 {lab=z2}
N 1720 0 1780 0 {lab=z2}
N 1720 0 1720 240 {lab=z2}
N 1720 240 1780 240 {lab=z2}
N 1600 120 1780 120 {lab=clk_r2}
N 1600 120 1600 180 {lab=clk_r2}
N 1600 180 1600 460 {lab=clk_r2}
N 1600 460 2100 460 {lab=clk_r2}
N 2100 460 2140 460 {lab=clk_r2}
N 2140 460 2560 460 {lab=clk_r2}
N 2560 240 2560 460 {lab=clk_r2}
N 2560 240 2580 240 {lab=clk_r2}
N 2140 340 2140 460 {lab=clk_r2}
N 2140 340 2180 340 {lab=clk_r2}
N 2100 120 2100 460 {lab=clk_r2}
N 2100 120 2180 120 {lab=clk_r2}
N 3020 180 3200 180 {lab=clk_r4}
T {stage 1, x = not z: the toggle} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch next to x} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage-1 pull-down} 110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge of y} 510 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluate pair} 510 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate foot} 510 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {z pull-up} 910 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {z pull-down pair} 910 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M8} 910 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clk_r2 into the second stage's four clock gates} 1310 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M10} 1310 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stage 1, x = not z: the toggle} 1910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch next to x} 1910 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stage-1 pull-down} 1910 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge of y} 2310 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 120 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluate pair} 2310 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate foot} 2310 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 340 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {z pull-up} 2710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 120 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {z pull-down pair} 2710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 240 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M19} 2710 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 340 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clk_r4 into the logic's clock tree, 10 fF} 3110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 120 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M21} 3110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 240 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 80 300 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 480 60 0 1 {name=l4 lab=vddd}
C {lab_pin.sym} 480 400 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 290 0 1 {name=l6 lab=b1}
C {lab_pin.sym} 880 60 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 880 400 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 820 290 0 1 {name=l9 lab=e1}
C {lab_pin.sym} 1280 60 0 1 {name=l10 lab=vddd}
C {lab_pin.sym} 1280 300 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 240 180 0 0 {name=l12 lab=x1}
C {lab_wire.sym} 640 180 0 0 {name=l13 lab=y1}
C {lab_wire.sym} 1040 180 0 0 {name=l14 lab=z1}
C {lab_wire.sym} 1420 180 0 0 {name=l15 lab=clk_r2}
C {lab_pin.sym} 1880 -60 0 1 {name=l16 lab=vddd}
C {lab_pin.sym} 1880 300 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l18 lab=a2}
C {lab_pin.sym} 2280 60 0 1 {name=l19 lab=vddd}
C {lab_pin.sym} 2280 400 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2220 290 0 1 {name=l21 lab=b2}
C {lab_pin.sym} 2680 60 0 1 {name=l22 lab=vddd}
C {lab_pin.sym} 2680 400 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2620 290 0 1 {name=l24 lab=e2}
C {lab_pin.sym} 3080 60 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 3080 300 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 2040 180 0 0 {name=l27 lab=x2}
C {lab_wire.sym} 2440 180 0 0 {name=l28 lab=y2}
C {lab_wire.sym} 2840 180 0 0 {name=l29 lab=z2}
C {ipin.sym} -300 120 0 0 {name=p1 lab=clk}
C {opin.sym} 3200 180 0 0 {name=p2 lab=clk_r4}
C {iopin.sym} -440 -320 0 0 {name=p3 lab=vddd}
C {iopin.sym} -440 -280 0 0 {name=p4 lab=vss}
