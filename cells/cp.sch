v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND UP SOURCE} -200 -80 0 0 0.25 0.25 {}
T {DOWN SINK, SELF-BIASED CASCODE} -200 140 0 0 0.25 0.25 {}
T {UP STEERING} -200 360 0 0 0.25 0.25 {}
T {DOWN STEERING} -200 580 0 0 0.25 0.25 {}
T {ENABLE} -200 800 0 0 0.25 0.25 {}
T {ibcp diode, 4u long for output resistance} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibcp}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ibcp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddc}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddc}
T {up source 1:1, 2% low at 0.3 V across it (window top)} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MP1 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=ibcp}
C {lab_pin.sym} 380 30 0 0 {name=l6 lab=psrc}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=vddc}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vddc}
T {feeds the NMOS reference, 1:1} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MP2 l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=ibcp}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=vddc}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vddc}
T {follower tail 24 uA, a full pump current with margin} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPT l=4u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=ibcp}
C {lab_pin.sym} 1100 30 0 0 {name=l14 lab=ptail}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vddc}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vddc}
T {rppd 0.5u x 19.4u, 10.0 kOhm: cascode gates 0.16 V above the sinks} 60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R0 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} 0 250 0 0 {name=l18 lab=vbn}
T {cascode, weak inversion for low Vdsat} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=MN0C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 220 0 0 {name=l19 lab=vcas}
C {lab_pin.sym} 380 190 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 380 250 0 0 {name=l21 lab=casref}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=vss}
T {reference sink, 2u long for matching and noise} 780 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=MN0 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 740 190 0 0 {name=l24 lab=casref}
C {lab_pin.sym} 740 250 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l26 lab=vss}
T {down cascode: a bare kit NMOS drifts 10% over the window} 1140 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=MN1C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 220 0 0 {name=l27 lab=vcas}
C {lab_pin.sym} 1100 190 0 0 {name=l28 lab=nsrc}
C {lab_pin.sym} 1100 250 0 0 {name=l29 lab=cassnk}
C {lab_pin.sym} 1100 220 0 0 {name=l30 lab=vss}
T {down sink, 0.9% narrow: its mirror error and the up source's cancel at mid-window} 1500 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=MN1 l=2u w=7.93u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 1460 190 0 0 {name=l32 lab=cassnk}
C {lab_pin.sym} 1460 250 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1460 220 0 0 {name=l34 lab=vss}
T {follower tail 24 uA} 1860 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MNT l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 220 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 1820 190 0 0 {name=l36 lab=ntail}
C {lab_pin.sym} 1820 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l38 lab=vss}
T {enable ahead of both paths, wide for a 15 mV drop} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPE l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l39 lab=cp_enb}
C {lab_pin.sym} 20 470 0 0 {name=l40 lab=psw}
C {lab_pin.sym} 20 410 0 0 {name=l41 lab=psrc}
C {lab_pin.sym} 20 440 0 0 {name=l42 lab=vddc}
T {dumps the up source while disabled} 420 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 440 0 0 {name=l43 lab=cp_en}
C {lab_pin.sym} 380 470 0 0 {name=l44 lab=dump}
C {lab_pin.sym} 380 410 0 0 {name=l45 lab=psrc}
C {lab_pin.sym} 380 440 0 0 {name=l46 lab=vddc}
T {up switch, minimum length for speed and charge} 780 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=MPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 440 0 0 {name=l47 lab=upb}
C {lab_pin.sym} 740 470 0 0 {name=l48 lab=vctrl}
C {lab_pin.sym} 740 410 0 0 {name=l49 lab=psw}
C {lab_pin.sym} 740 440 0 0 {name=l50 lab=vddc}
T {matches the up switch} 1140 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=MPUD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 440 0 0 {name=l51 lab=up}
C {lab_pin.sym} 1100 470 0 0 {name=l52 lab=dump}
C {lab_pin.sym} 1100 410 0 0 {name=l53 lab=psw}
C {lab_pin.sym} 1100 440 0 0 {name=l54 lab=vddc}
T {enable ahead of both paths} 60 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l55 lab=cp_en}
C {lab_pin.sym} 20 630 0 0 {name=l56 lab=nsw}
C {lab_pin.sym} 20 690 0 0 {name=l57 lab=nsrc}
C {lab_pin.sym} 20 660 0 0 {name=l58 lab=vss}
T {dumps the down sink while disabled} 420 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 660 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 660 0 0 {name=l59 lab=cp_enb}
C {lab_pin.sym} 380 630 0 0 {name=l60 lab=dump}
C {lab_pin.sym} 380 690 0 0 {name=l61 lab=nsrc}
C {lab_pin.sym} 380 660 0 0 {name=l62 lab=vss}
T {down switch, minimum length} 780 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 660 0 0 {name=MNU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 660 0 0 {name=l63 lab=dn}
C {lab_pin.sym} 740 630 0 0 {name=l64 lab=vctrl}
C {lab_pin.sym} 740 690 0 0 {name=l65 lab=nsw}
C {lab_pin.sym} 740 660 0 0 {name=l66 lab=vss}
T {matches the down switch} 1140 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 660 0 0 {name=MNUD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 660 0 0 {name=l67 lab=dnb}
C {lab_pin.sym} 1100 630 0 0 {name=l68 lab=dump}
C {lab_pin.sym} 1100 690 0 0 {name=l69 lab=nsw}
C {lab_pin.sym} 1100 660 0 0 {name=l70 lab=vss}
T {static level, minimum} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l71 lab=cp_en}
C {lab_pin.sym} 20 850 0 0 {name=l72 lab=cp_enb}
C {lab_pin.sym} 20 910 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l74 lab=vss}
T {static level, minimum} 420 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 880 0 0 {name=l75 lab=cp_en}
C {lab_pin.sym} 380 910 0 0 {name=l76 lab=cp_enb}
C {lab_pin.sym} 380 850 0 0 {name=l77 lab=vddc}
C {lab_pin.sym} 380 880 0 0 {name=l78 lab=vddc}
T {DUMP FOLLOWER, PMOS HALF} -200 1020 0 0 0.25 0.25 {}
T {low-half pair, lower device of a self-cascode, own n-well} 60 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l79 lab=vctrl}
C {lab_pin.sym} 20 1130 0 0 {name=l80 lab=xp3}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=ptail}
C {lab_pin.sym} 20 1100 0 0 {name=l82 lab=ptail}
T {upper device at 16x the W/L: both lower drains see one Vds, so DIBL adds no offset} 420 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1100 0 0 {name=MP3T l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1100 0 0 {name=l83 lab=vctrl}
C {lab_pin.sym} 380 1130 0 0 {name=l84 lab=pload}
C {lab_pin.sym} 380 1070 0 0 {name=l85 lab=xp3}
C {lab_pin.sym} 380 1100 0 0 {name=l86 lab=ptail}
T {as MP3} 780 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MP4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=l87 lab=dump}
C {lab_pin.sym} 740 1130 0 0 {name=l88 lab=xp4}
C {lab_pin.sym} 740 1070 0 0 {name=l89 lab=ptail}
C {lab_pin.sym} 740 1100 0 0 {name=l90 lab=ptail}
T {as MP3T} 1140 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1100 0 0 {name=MP4T l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1100 0 0 {name=l91 lab=dump}
C {lab_pin.sym} 1100 1130 0 0 {name=l92 lab=dump}
C {lab_pin.sym} 1100 1070 0 0 {name=l93 lab=xp4}
C {lab_pin.sym} 1100 1100 0 0 {name=l94 lab=ptail}
T {mirror load} 60 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=MN3 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1240 0 0 {name=l95 lab=pload}
C {lab_pin.sym} 20 1210 0 0 {name=l96 lab=xm3}
C {lab_pin.sym} 20 1270 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1240 0 0 {name=l98 lab=vss}
T {cascode from the sink bias: both mirror sides at one Vds} 420 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1240 0 0 {name=MN3C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1240 0 0 {name=l99 lab=vcas}
C {lab_pin.sym} 380 1210 0 0 {name=l100 lab=pload}
C {lab_pin.sym} 380 1270 0 0 {name=l101 lab=xm3}
C {lab_pin.sym} 380 1240 0 0 {name=l102 lab=vss}
T {mirror output} 780 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1240 0 0 {name=MN4 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1240 0 0 {name=l103 lab=pload}
C {lab_pin.sym} 740 1210 0 0 {name=l104 lab=xm4}
C {lab_pin.sym} 740 1270 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 740 1240 0 0 {name=l106 lab=vss}
T {as MN3C; keeps this half from pulling dump down when its tail starves at the top} 1140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1240 0 0 {name=MN4C l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1240 0 0 {name=l107 lab=vcas}
C {lab_pin.sym} 1100 1210 0 0 {name=l108 lab=dump}
C {lab_pin.sym} 1100 1270 0 0 {name=l109 lab=xm4}
C {lab_pin.sym} 1100 1240 0 0 {name=l110 lab=vss}
T {DUMP FOLLOWER, NMOS HALF} -200 1380 0 0 0.25 0.25 {}
T {high-half pair, lower device of a self-cascode} 60 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MN5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1460 0 0 {name=l111 lab=vctrl}
C {lab_pin.sym} 20 1430 0 0 {name=l112 lab=xn5}
C {lab_pin.sym} 20 1490 0 0 {name=l113 lab=ntail}
C {lab_pin.sym} 20 1460 0 0 {name=l114 lab=vss}
T {upper device, 16x the W/L, as MP3T} 420 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1460 0 0 {name=MN5T l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1460 0 0 {name=l115 lab=vctrl}
C {lab_pin.sym} 380 1430 0 0 {name=l116 lab=nload}
C {lab_pin.sym} 380 1490 0 0 {name=l117 lab=xn5}
C {lab_pin.sym} 380 1460 0 0 {name=l118 lab=vss}
T {as MN5} 780 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1460 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1460 0 0 {name=l119 lab=dump}
C {lab_pin.sym} 740 1430 0 0 {name=l120 lab=xn6}
C {lab_pin.sym} 740 1490 0 0 {name=l121 lab=ntail}
C {lab_pin.sym} 740 1460 0 0 {name=l122 lab=vss}
T {as MN5T} 1140 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1460 0 0 {name=MN6T l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1460 0 0 {name=l123 lab=dump}
C {lab_pin.sym} 1100 1430 0 0 {name=l124 lab=dump}
C {lab_pin.sym} 1100 1490 0 0 {name=l125 lab=xn6}
C {lab_pin.sym} 1100 1460 0 0 {name=l126 lab=vss}
T {mirror load, wide for a low Vsg: nload stays above the pair at the window top} 60 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP5 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l127 lab=nload}
C {lab_pin.sym} 20 1630 0 0 {name=l128 lab=xm5}
C {lab_pin.sym} 20 1570 0 0 {name=l129 lab=vddc}
C {lab_pin.sym} 20 1600 0 0 {name=l130 lab=vddc}
T {cascode from the ibcp diode: both mirror sides at one Vds} 420 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=MP5C l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1600 0 0 {name=l131 lab=ibcp}
C {lab_pin.sym} 380 1630 0 0 {name=l132 lab=nload}
C {lab_pin.sym} 380 1570 0 0 {name=l133 lab=xm5}
C {lab_pin.sym} 380 1600 0 0 {name=l134 lab=vddc}
T {mirror output} 780 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MP6 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1600 0 0 {name=l135 lab=nload}
C {lab_pin.sym} 740 1630 0 0 {name=l136 lab=xm6}
C {lab_pin.sym} 740 1570 0 0 {name=l137 lab=vddc}
C {lab_pin.sym} 740 1600 0 0 {name=l138 lab=vddc}
T {as MP5C; keeps this half from pulling dump up when its tail starves at the bottom} 1140 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=MP6C l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1600 0 0 {name=l139 lab=ibcp}
C {lab_pin.sym} 1100 1630 0 0 {name=l140 lab=dump}
C {lab_pin.sym} 1100 1570 0 0 {name=l141 lab=xm6}
C {lab_pin.sym} 1100 1600 0 0 {name=l142 lab=vddc}
T {The follower holds dump at vctrl, so the source and sink see no drain step when they switch.} -200 1760 0 0 0.25 0.25 {}
T {A dump error of 1 mV moves the static phase offset by about 0.7 ps.} -200 1790 0 0 0.25 0.25 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=up}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=upb}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=dnb}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=cp_en}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=ibcp}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=vddc}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vss}
