v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE} -240 -40 0 0 0.25 0.25 {}
T {UP STEERING} 860 245 0 0 0.25 0.25 {}
T {DOWN STEERING} 860 735 0 0 0.25 0.25 {}
T {REFERENCE AND UP SOURCE} -100 900 0 0 0.25 0.25 {}
T {DOWN SINK, SELF-BIASED CASCODE} 300 1430 0 0 0.25 0.25 {}
T {DUMP FOLLOWER, PMOS HALF} 2040 -280 0 0 0.25 0.25 {}
T {DUMP FOLLOWER, NMOS HALF} 2040 1220 0 0 0.25 0.25 {}
T {The follower holds dump at vctrl, so the source and sink see no drain step when they switch.} -240 1560 0 0 0.25 0.25 {}
T {A dump error of 1 mV moves the static phase offset by about 0.7 ps.} -240 1600 0 0 0.25 0.25 {}
T {ibcp diode, 4u long for output resistance} 110 995 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1000 0 1 {name=MP0 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up source 1:1, 2% low at 0.3 V across it (window top)} 970 -5 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the NMOS reference, 1:1} 510 995 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP2 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {follower tail 24 uA, a full pump current with margin} 2330 -75 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -100 0 0 {name=MPT l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rppd 0.5u x 19.4u, 10.0 kOhm: cascode gates 0.16 V above the sinks} 320 1115 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1120 0 0 {name=R0 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {cascode, weak inversion for low Vdsat} 320 1235 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1240 0 0 {name=MN0C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference sink, 2u long for matching and noise} 320 1355 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1360 0 1 {name=MN0 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down cascode: a bare kit NMOS drifts 10% over the window} 970 1235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1240 0 0 {name=MN1C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down sink, 0.9% narrow: its mirror error and the up source's cancel at mid-window} 970 1355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=MN1 l=2u w=7.93u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower tail 24 uA} 2510 1095 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1100 0 0 {name=MNT l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable ahead of both paths, wide for a 15 mV drop} 970 135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=MPE l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dumps the up source while disabled} 1300 230 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 220 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up switch, minimum length for speed and charge} 1040 430 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 420 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the up switch} 1300 370 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 360 0 0 {name=MPUD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable ahead of both paths} 970 855 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MNE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dumps the down sink while disabled} 1300 790 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 780 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {down switch, minimum length} 1040 590 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 580 0 0 {name=MNU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the down switch} 1300 650 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 640 0 0 {name=MNUD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static level, minimum} -130 175 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 180 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static level, minimum} -130 55 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 60 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low-half pair, lower device of a self-cascode, own n-well} 2020 20 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 40 0 0 {name=MP3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {upper device at 16x the W/L: both lower drains see one Vds, so DIBL adds no offset} 2020 140 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 160 0 0 {name=MP3T l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP3} 2720 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 40 0 1 {name=MP4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP3T} 2720 155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 160 0 1 {name=MP4T l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror load} 2020 380 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 400 0 1 {name=MN3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode from the sink bias: both mirror sides at one Vds} 2020 260 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 280 0 0 {name=MN3C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror output} 2720 395 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 400 0 0 {name=MN4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN3C; keeps this half from pulling dump down when its tail starves at the top} 2720 275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 280 0 1 {name=MN4C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high-half pair, lower device of a self-cascode} 2020 940 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 960 0 0 {name=MN5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {upper device, 16x the W/L, as MP3T} 2020 820 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 840 0 0 {name=MN5T l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5} 2720 955 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 960 0 1 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5T} 2720 835 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 840 0 1 {name=MN6T l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load, wide for a low Vsg: nload stays above the pair at the window top} 2020 580 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 600 0 1 {name=MP5 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode from the ibcp diode: both mirror sides at one Vds} 2020 700 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 720 0 0 {name=MP5C l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output} 2720 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 600 0 0 {name=MP6 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MP5C; keeps this half from pulling dump up when its tail starves at the bottom} 2720 715 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 720 0 1 {name=MP6C l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -50 0 1 {name=l1 lab=vddc}
C {lab_pin.sym} 760 0 0 0 {name=l2 lab=ibcp}
C {lab_wire.sym} 1000 60 0 1 {name=l3 lab=psrc}
C {lab_wire.sym} 920 300 0 1 {name=l4 lab=psw}
C {lab_wire.sym} 920 700 0 1 {name=l5 lab=nsw}
C {lab_wire.sym} 1000 940 0 1 {name=l6 lab=nsrc}
C {lab_wire.sym} 820 1300 0 0 {name=l7 lab=cassnk}
C {lab_pin.sym} 840 1410 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 900 140 0 1 {name=l9 lab=vddc}
C {lab_pin.sym} 1420 220 0 1 {name=l10 lab=vddc}
C {lab_pin.sym} 1420 360 0 1 {name=l11 lab=vddc}
C {lab_pin.sym} 1160 420 0 1 {name=l12 lab=vddc}
C {lab_pin.sym} 900 860 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1420 780 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1420 640 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1160 580 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 900 1240 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 440 950 0 1 {name=l18 lab=vddc}
C {lab_pin.sym} 180 950 0 0 {name=l19 lab=vddc}
C {lab_wire.sym} 540 1060 0 1 {name=l20 lab=vcas}
C {lab_wire.sym} 520 1180 0 1 {name=l21 lab=vbn}
C {lab_wire.sym} 420 1300 0 0 {name=l22 lab=casref}
C {lab_pin.sym} 500 1240 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 400 1410 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -40 10 0 1 {name=l25 lab=vddc}
C {lab_pin.sym} -40 230 0 1 {name=l26 lab=vss}
C {lab_wire.sym} 100 460 3 0 {name=l27 lab=cp_enb}
C {lab_pin.sym} 2420 -150 0 1 {name=l28 lab=vddc}
C {lab_pin.sym} 2340 -100 0 0 {name=l29 lab=ibcp}
C {lab_wire.sym} 2340 -10 0 1 {name=l30 lab=ptail}
C {lab_wire.sym} 2200 100 0 0 {name=l31 lab=xp3}
C {lab_wire.sym} 2600 100 0 1 {name=l32 lab=xp4}
C {lab_wire.sym} 2200 340 0 0 {name=l33 lab=xm3}
C {lab_wire.sym} 2600 340 0 1 {name=l34 lab=xm4}
C {lab_pin.sym} 2280 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2520 280 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 2180 450 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2620 450 0 1 {name=l38 lab=vss}
C {lab_wire.sym} 2300 220 0 1 {name=l39 lab=pload}
C {lab_pin.sym} 2140 280 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 2660 280 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 2180 550 0 0 {name=l42 lab=vddc}
C {lab_pin.sym} 2620 550 0 1 {name=l43 lab=vddc}
C {lab_wire.sym} 2200 660 0 0 {name=l44 lab=xm5}
C {lab_wire.sym} 2600 660 0 1 {name=l45 lab=xm6}
C {lab_wire.sym} 2200 900 0 0 {name=l46 lab=xn5}
C {lab_wire.sym} 2600 900 0 1 {name=l47 lab=xn6}
C {lab_wire.sym} 2340 1050 0 1 {name=l48 lab=ntail}
C {lab_pin.sym} 2420 1150 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2340 1100 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 2280 840 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2280 960 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2520 840 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2520 960 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 2280 720 0 1 {name=l55 lab=vddc}
C {lab_pin.sym} 2520 720 0 0 {name=l56 lab=vddc}
C {lab_wire.sym} 2240 780 0 1 {name=l57 lab=nload}
C {lab_pin.sym} 2140 720 0 0 {name=l58 lab=ibcp}
C {lab_pin.sym} 2660 720 0 1 {name=l59 lab=ibcp}
C {lab_wire.sym} 1200 500 0 1 {name=l60 lab=vctrl}
C {lab_wire.sym} 1700 -200 0 1 {name=l61 lab=dump}
C {lab_wire.sym} 1700 1480 0 1 {name=l62 lab=dump}
C {ipin.sym} 200 360 0 0 {name=p1 lab=up}
C {ipin.sym} 200 420 0 0 {name=p2 lab=upb}
C {ipin.sym} 200 580 0 0 {name=p3 lab=dn}
C {ipin.sym} 200 640 0 0 {name=p4 lab=dnb}
C {ipin.sym} -240 120 0 0 {name=p5 lab=cp_en}
C {iopin.sym} 0 1060 0 1 {name=p6 lab=ibcp}
C {iopin.sym} 3320 500 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -240 -300 0 0 {name=p8 lab=vddc}
C {iopin.sym} -240 -270 0 0 {name=p9 lab=vss}
N 820 0 840 0 {}
N 840 0 840 -50 {}
N 840 -50 820 -50 {}
N 820 -30 820 -50 {}
N 780 0 760 0 {}
N 820 30 820 60 {}
N 820 60 820 110 {}
N 820 60 1340 60 {}
N 1340 60 1340 190 {}
N 820 170 820 300 {}
N 820 300 1080 300 {}
N 1080 300 1340 300 {}
N 1340 300 1340 330 {}
N 1080 300 1080 390 {}
N 1080 450 1080 500 {}
N 1080 500 1080 550 {}
N 1080 610 1080 700 {}
N 1080 700 820 700 {}
N 820 700 820 830 {}
N 1340 670 1340 700 {}
N 1340 700 1080 700 {}
N 820 890 820 940 {}
N 820 940 1340 940 {}
N 1340 940 1340 810 {}
N 820 940 820 1210 {}
N 820 1270 820 1300 {}
N 820 1300 820 1330 {}
N 820 1360 840 1360 {}
N 840 1360 840 1410 {}
N 840 1410 820 1410 {}
N 820 1390 820 1410 {}
N 1340 250 1340 270 {}
N 1340 270 1520 270 {}
N 1520 270 1520 410 {}
N 1520 410 1340 410 {}
N 1340 410 1340 390 {}
N 1340 610 1340 590 {}
N 1340 590 1520 590 {}
N 1520 590 1520 730 {}
N 1520 730 1340 730 {}
N 1340 730 1340 750 {}
N 820 140 900 140 {}
N 1340 220 1420 220 {}
N 1340 360 1420 360 {}
N 1080 420 1160 420 {}
N 820 860 900 860 {}
N 1340 780 1420 780 {}
N 1340 640 1420 640 {}
N 1080 580 1160 580 {}
N 820 1240 900 1240 {}
N 420 1000 440 1000 {}
N 440 1000 440 950 {}
N 440 950 420 950 {}
N 420 970 420 950 {}
N 200 1000 180 1000 {}
N 180 1000 180 950 {}
N 180 950 200 950 {}
N 200 970 200 950 {}
N 240 1000 300 1000 {}
N 300 1000 380 1000 {}
N 200 1030 200 1060 {}
N 200 1060 300 1060 {}
N 300 1060 300 1000 {}
N 200 1060 0 1060 {}
N 420 1030 420 1060 {}
N 420 1060 420 1090 {}
N 420 1060 340 1060 {}
N 340 1060 340 1240 {}
N 340 1240 380 1240 {}
N 420 1060 660 1060 {}
N 660 1060 660 1240 {}
N 660 1240 780 1240 {}
N 420 1150 420 1180 {}
N 420 1180 420 1210 {}
N 420 1180 580 1180 {}
N 580 1180 580 1360 {}
N 460 1360 580 1360 {}
N 580 1360 780 1360 {}
N 420 1270 420 1300 {}
N 420 1300 420 1330 {}
N 420 1240 500 1240 {}
N 420 1360 400 1360 {}
N 400 1360 400 1410 {}
N 400 1410 420 1410 {}
N 420 1390 420 1410 {}
N -60 60 -40 60 {}
N -40 60 -40 10 {}
N -40 10 -60 10 {}
N -60 30 -60 10 {}
N -60 180 -40 180 {}
N -40 180 -40 230 {}
N -40 230 -60 230 {}
N -60 210 -60 230 {}
N -240 120 -120 120 {}
N -100 60 -100 120 {}
N -100 120 -100 180 {}
N -120 120 -100 120 {}
N -120 120 -120 280 {}
N -120 280 60 280 {}
N 1300 220 60 220 {}
N 60 220 60 280 {}
N 60 280 60 860 {}
N 60 860 780 860 {}
N -60 90 -60 120 {}
N -60 120 -60 150 {}
N -60 120 100 120 {}
N 100 120 100 140 {}
N 100 140 780 140 {}
N 100 140 100 780 {}
N 100 780 1300 780 {}
N 200 360 1300 360 {}
N 200 420 1040 420 {}
N 200 580 1040 580 {}
N 200 640 1300 640 {}
N 2400 -100 2420 -100 {}
N 2420 -100 2420 -150 {}
N 2420 -150 2400 -150 {}
N 2400 -130 2400 -150 {}
N 2360 -100 2340 -100 {}
N 2400 -70 2400 -10 {}
N 2400 -10 2200 -10 {}
N 2200 -10 2200 10 {}
N 2400 -10 2600 -10 {}
N 2600 -10 2600 10 {}
N 2200 70 2200 130 {}
N 2600 70 2600 130 {}
N 2200 190 2200 220 {}
N 2200 220 2200 250 {}
N 2600 190 2600 220 {}
N 2600 220 2600 250 {}
N 2200 310 2200 370 {}
N 2600 310 2600 370 {}
N 2200 40 2300 40 {}
N 2200 160 2300 160 {}
N 2300 160 2300 40 {}
N 2300 40 2300 -10 {}
N 2600 40 2500 40 {}
N 2600 160 2500 160 {}
N 2500 160 2500 40 {}
N 2500 40 2500 -10 {}
N 2200 280 2280 280 {}
N 2600 280 2520 280 {}
N 2200 400 2180 400 {}
N 2180 400 2180 450 {}
N 2180 450 2200 450 {}
N 2200 430 2200 450 {}
N 2600 400 2620 400 {}
N 2620 400 2620 450 {}
N 2620 450 2600 450 {}
N 2600 430 2600 450 {}
N 2200 220 2340 220 {}
N 2340 220 2340 400 {}
N 2240 400 2340 400 {}
N 2340 400 2560 400 {}
N 2160 280 2140 280 {}
N 2640 280 2660 280 {}
N 2200 600 2180 600 {}
N 2180 600 2180 550 {}
N 2180 550 2200 550 {}
N 2200 570 2200 550 {}
N 2600 600 2620 600 {}
N 2620 600 2620 550 {}
N 2620 550 2600 550 {}
N 2600 570 2600 550 {}
N 2200 630 2200 690 {}
N 2600 630 2600 690 {}
N 2200 750 2200 780 {}
N 2200 780 2200 810 {}
N 2600 750 2600 780 {}
N 2600 780 2600 810 {}
N 2200 870 2200 930 {}
N 2600 870 2600 930 {}
N 2200 990 2200 1050 {}
N 2200 1050 2400 1050 {}
N 2400 1050 2400 1070 {}
N 2600 990 2600 1050 {}
N 2600 1050 2400 1050 {}
N 2400 1100 2420 1100 {}
N 2420 1100 2420 1150 {}
N 2420 1150 2400 1150 {}
N 2400 1130 2400 1150 {}
N 2360 1100 2340 1100 {}
N 2200 840 2280 840 {}
N 2200 960 2280 960 {}
N 2600 840 2520 840 {}
N 2600 960 2520 960 {}
N 2200 720 2280 720 {}
N 2600 720 2520 720 {}
N 2200 780 2340 780 {}
N 2340 780 2340 600 {}
N 2240 600 2340 600 {}
N 2340 600 2560 600 {}
N 2160 720 2140 720 {}
N 2640 720 2660 720 {}
N 1080 500 2040 500 {}
N 2040 500 3320 500 {}
N 2160 40 2040 40 {}
N 2040 40 2040 160 {}
N 2040 160 2040 500 {}
N 2040 500 2040 840 {}
N 2040 840 2040 960 {}
N 2040 960 2160 960 {}
N 2040 160 2160 160 {}
N 2040 840 2160 840 {}
N 2640 40 2680 40 {}
N 2680 40 2680 160 {}
N 2680 160 2680 220 {}
N 2680 220 2600 220 {}
N 2680 160 2640 160 {}
N 2680 40 2680 -200 {}
N 2640 960 2680 960 {}
N 2680 960 2680 840 {}
N 2680 840 2680 780 {}
N 2680 780 2600 780 {}
N 2680 840 2640 840 {}
N 1520 270 1520 -200 {}
N 1520 -200 2680 -200 {}
N 2680 -200 3120 -200 {}
N 3120 -200 3120 780 {}
N 3120 780 3120 1480 {}
N 3120 780 2680 780 {}
N 1520 730 1520 1480 {}
N 1520 1480 3120 1480 {}
