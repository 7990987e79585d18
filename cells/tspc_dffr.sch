v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT SPLIT} 2240 -120 0 0 0.25 0.25 {}
T {OUTPUT DRIVERS} 3380 -120 0 0 0.25 0.25 {}
T {The pump reads q on one edge and qb on the other, so both are driven alike and made to cross together.} 2400 1120 0 0 0.25 0.25 {}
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
N 20 30 20 60 {lab=s1}
N 20 60 20 90 {lab=s1}
N 20 150 20 180 {lab=x}
N 20 180 20 210 {lab=x}
N 620 -60 620 -30 {lab=vddd}
N 620 -60 680 -60 {lab=vddd}
N 620 0 680 0 {lab=vddd}
N 680 -60 680 0 {lab=vddd}
N 620 120 680 120 {lab=vddd}
N 680 0 680 120 {lab=vddd}
N 620 240 680 240 {lab=vss}
N 680 240 680 340 {lab=vss}
N 620 370 620 400 {lab=vss}
N 620 400 680 400 {lab=vss}
N 620 340 680 340 {lab=vss}
N 680 340 680 400 {lab=vss}
N 1060 270 1060 300 {lab=vss}
N 1060 300 1120 300 {lab=vss}
N 1060 240 1120 240 {lab=vss}
N 1120 240 1120 300 {lab=vss}
N 620 30 620 60 {lab=s2}
N 620 60 620 90 {lab=s2}
N 620 150 620 180 {lab=y}
N 620 180 620 210 {lab=y}
N 620 270 620 290 {lab=s3}
N 620 290 620 310 {lab=s3}
N 620 180 1060 180 {lab=y}
N 1060 180 1060 210 {lab=y}
N 1520 60 1520 90 {lab=vddd}
N 1520 60 1580 60 {lab=vddd}
N 1520 120 1580 120 {lab=vddd}
N 1580 60 1580 120 {lab=vddd}
N 1520 240 1580 240 {lab=vss}
N 1580 240 1580 340 {lab=vss}
N 1520 370 1520 400 {lab=vss}
N 1520 400 1580 400 {lab=vss}
N 1520 340 1580 340 {lab=vss}
N 1580 340 1580 400 {lab=vss}
N 1520 150 1520 180 {lab=z}
N 1520 180 1520 210 {lab=z}
N 1520 270 1520 290 {lab=s4}
N 1520 290 1520 310 {lab=s4}
N 1940 60 1940 90 {lab=vddd}
N 1940 60 2000 60 {lab=vddd}
N 1940 120 2000 120 {lab=vddd}
N 2000 60 2000 120 {lab=vddd}
N 1940 270 1940 300 {lab=vss}
N 1940 300 2000 300 {lab=vss}
N 1940 240 2000 240 {lab=vss}
N 2000 240 2000 300 {lab=vss}
N 1940 150 1940 180 {lab=qearly}
N 1940 180 1940 210 {lab=qearly}
N 20 180 400 180 {lab=x}
N 400 180 560 180 {lab=x}
N 560 180 560 240 {lab=x}
N 560 240 580 240 {lab=x}
N 1060 180 1300 180 {lab=y}
N 1300 180 1440 180 {lab=y}
N 1440 120 1440 180 {lab=y}
N 1440 180 1440 340 {lab=y}
N 1440 120 1480 120 {lab=y}
N 1440 340 1480 340 {lab=y}
N 1520 180 1760 180 {lab=z}
N 1760 180 1860 180 {lab=z}
N 1860 120 1860 180 {lab=z}
N 1860 180 1860 240 {lab=z}
N 1860 120 1900 120 {lab=z}
N 1860 240 1900 240 {lab=z}
N -200 0 -120 0 {lab=d}
N -120 0 -20 0 {lab=d}
N -120 0 -120 240 {lab=d}
N -120 240 -20 240 {lab=d}
N -300 -240 -260 -240 {lab=clk}
N -260 -240 540 -240 {lab=clk}
N 540 -240 540 0 {lab=clk}
N 540 0 580 0 {lab=clk}
N -260 -240 -260 120 {lab=clk}
N -260 120 -260 480 {lab=clk}
N -260 480 540 480 {lab=clk}
N 540 480 1460 480 {lab=clk}
N 1460 240 1460 480 {lab=clk}
N 1460 240 1480 240 {lab=clk}
N -260 120 -20 120 {lab=clk}
N 540 340 540 480 {lab=clk}
N 540 340 580 340 {lab=clk}
N -200 -160 500 -160 {lab=rst}
N 500 -160 500 120 {lab=rst}
N 500 120 580 120 {lab=rst}
N 500 -160 980 -160 {lab=rst}
N 980 -160 980 240 {lab=rst}
N 980 240 1020 240 {lab=rst}
N 2420 60 2420 90 {lab=vddd}
N 2420 60 2480 60 {lab=vddd}
N 2420 120 2480 120 {lab=vddd}
N 2480 60 2480 120 {lab=vddd}
N 2420 270 2420 300 {lab=vss}
N 2420 300 2480 300 {lab=vss}
N 2420 240 2480 240 {lab=vss}
N 2480 240 2480 300 {lab=vss}
N 2420 150 2420 180 {lab=na}
N 2420 180 2420 210 {lab=na}
N 1940 180 2160 180 {lab=qearly}
N 2160 180 2240 180 {lab=qearly}
N 2240 180 2340 180 {lab=qearly}
N 2340 120 2340 180 {lab=qearly}
N 2340 180 2340 240 {lab=qearly}
N 2340 120 2380 120 {lab=qearly}
N 2340 240 2380 240 {lab=qearly}
N 2420 840 2520 840 {lab=vddd}
N 2420 960 2520 960 {lab=vss}
N 2240 180 2240 780 {lab=qearly}
N 2240 780 2240 1040 {lab=qearly}
N 2240 1040 2420 1040 {lab=qearly}
N 2420 990 2420 1040 {lab=qearly}
N 2240 780 2420 780 {lab=qearly}
N 2420 780 2420 810 {lab=qearly}
N 2420 870 2420 900 {lab=nb}
N 2420 900 2420 930 {lab=nb}
N 2820 420 2820 450 {lab=vddd}
N 2820 420 2880 420 {lab=vddd}
N 2820 480 2880 480 {lab=vddd}
N 2880 420 2880 480 {lab=vddd}
N 2820 630 2820 660 {lab=vss}
N 2820 660 2880 660 {lab=vss}
N 2820 600 2880 600 {lab=vss}
N 2880 600 2880 660 {lab=vss}
N 2820 510 2820 540 {lab=na}
N 2820 540 2820 570 {lab=na}
N 2740 480 2740 600 {lab=nb}
N 2740 480 2780 480 {lab=nb}
N 2740 600 2780 600 {lab=nb}
N 3220 420 3220 450 {lab=vddd}
N 3220 420 3280 420 {lab=vddd}
N 3220 480 3280 480 {lab=vddd}
N 3280 420 3280 480 {lab=vddd}
N 3220 630 3220 660 {lab=vss}
N 3220 660 3280 660 {lab=vss}
N 3220 600 3280 600 {lab=vss}
N 3280 600 3280 660 {lab=vss}
N 3220 510 3220 540 {lab=nb}
N 3220 540 3220 570 {lab=nb}
N 3140 480 3140 600 {lab=na}
N 3140 480 3180 480 {lab=na}
N 3140 600 3180 600 {lab=na}
N 2420 900 2680 900 {lab=nb}
N 2680 900 2740 900 {lab=nb}
N 2740 900 3300 900 {lab=nb}
N 3300 900 3440 900 {lab=nb}
N 2740 600 2740 900 {lab=nb}
N 2820 540 2900 540 {lab=na}
N 2900 180 2900 540 {lab=na}
N 3140 180 3140 480 {lab=na}
N 3220 540 3300 540 {lab=nb}
N 3300 540 3300 900 {lab=nb}
N 2420 180 2680 180 {lab=na}
N 2680 180 2900 180 {lab=na}
N 2900 180 3140 180 {lab=na}
N 3140 180 3440 180 {lab=na}
N 3520 60 3520 90 {lab=vddd}
N 3520 60 3580 60 {lab=vddd}
N 3520 120 3580 120 {lab=vddd}
N 3580 60 3580 120 {lab=vddd}
N 3520 270 3520 300 {lab=vss}
N 3520 300 3580 300 {lab=vss}
N 3520 240 3580 240 {lab=vss}
N 3580 240 3580 300 {lab=vss}
N 3520 150 3520 180 {lab=q}
N 3520 180 3520 210 {lab=q}
N 3440 120 3440 180 {lab=na}
N 3440 180 3440 240 {lab=na}
N 3440 120 3480 120 {lab=na}
N 3440 240 3480 240 {lab=na}
N 3520 180 3800 180 {lab=q}
N 3520 780 3520 810 {lab=vddd}
N 3520 780 3580 780 {lab=vddd}
N 3520 840 3580 840 {lab=vddd}
N 3580 780 3580 840 {lab=vddd}
N 3520 990 3520 1020 {lab=vss}
N 3520 1020 3580 1020 {lab=vss}
N 3520 960 3580 960 {lab=vss}
N 3580 960 3580 1020 {lab=vss}
N 3520 870 3520 900 {lab=qb}
N 3520 900 3520 930 {lab=qb}
N 3440 840 3440 900 {lab=nb}
N 3440 900 3440 960 {lab=nb}
N 3440 840 3480 840 {lab=nb}
N 3440 960 3480 960 {lab=nb}
N 3520 900 3800 900 {lab=qb}
N 2420 1040 3800 1040 {lab=qearly}
T {stage 1 has half a clock period: near minimum} 110 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock switch next to x, as M1} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 110 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {precharge of y} 710 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the precharge in reset, in series with M4} 710 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {evaluate pair, idle in the PFD (x stays low)} 710 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {evaluate foot} 710 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 340 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls y low in reset, first step of the reset loop} 1150 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {raises z in reset into the 3 um buffer} 1610 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock-to-z pair, 2x for the series stack} 1610 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M10} 1610 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the split, the pass gate and pfdrst: full swing in 50 ps, so width does not depend on history} 1960 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 120 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M12 for a mid-rail trip} 2030 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 240 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {q path: one inverter delay, as the pass gate in the qb path} 2510 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 120 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M14} 2510 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qb path: always-on pass gate} 2580 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 960 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate, PMOS half, as M16} 2580 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 840 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross-coupled pair: na and nb cross together, as M14} 2910 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 480 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M15} 2910 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M18} 3310 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 480 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M19} 3310 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {q into 10 fF and a pump switch gate} 3610 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 120 0 0 {name=M22 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half of M22} 3610 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 240 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {qb driver, the same as M22} 3610 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 840 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M23} 3610 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 960 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -60 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 80 300 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 680 -60 0 1 {name=l4 lab=vddd}
C {lab_pin.sym} 680 400 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 620 290 0 1 {name=l8 lab=s3}
C {lab_pin.sym} 1580 60 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 1580 400 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1520 290 0 1 {name=l11 lab=s4}
C {lab_pin.sym} 2000 60 0 1 {name=l12 lab=vddd}
C {lab_pin.sym} 2000 300 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 400 180 0 0 {name=l14 lab=x}
C {lab_wire.sym} 1300 180 0 0 {name=l15 lab=y}
C {lab_wire.sym} 1760 180 0 0 {name=l16 lab=z}
C {lab_pin.sym} 2480 60 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 2480 300 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 2160 180 0 0 {name=l19 lab=qearly}
C {lab_pin.sym} 2380 840 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2380 960 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 2520 840 0 1 {name=l22 lab=vddd}
C {lab_pin.sym} 2520 960 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2820 420 0 0 {name=l24 lab=vddd}
C {lab_pin.sym} 2820 660 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 3220 420 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 3220 660 0 0 {name=l27 lab=vss}
C {lab_wire.sym} 2680 180 0 0 {name=l28 lab=na}
C {lab_wire.sym} 2680 900 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 3580 60 0 1 {name=l30 lab=vddd}
C {lab_pin.sym} 3580 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3580 780 0 1 {name=l32 lab=vddd}
C {lab_pin.sym} 3580 1020 0 1 {name=l33 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=rst}
C {opin.sym} 3800 180 0 0 {name=p4 lab=q}
C {opin.sym} 3800 900 0 0 {name=p5 lab=qb}
C {opin.sym} 3800 1040 0 0 {name=p6 lab=qearly}
C {iopin.sym} -440 -400 0 0 {name=p7 lab=vddd}
C {iopin.sym} -440 -360 0 0 {name=p8 lab=vss}
