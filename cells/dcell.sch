v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Min1 l=0.26u w=54u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 220 70 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {Min1: input pair, 3 x the latch so the ring never latches. Its gate load is the same in every band, so its width sets band 0 at ff against band 31 at ss} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Min2 l=0.26u w=54u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 520 70 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {Min2: as Min1} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=Mlat1 l=0.26u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 820 70 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=vss}
T {Mlat1: latch, a third of the pair} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=Mlat2 l=0.26u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1120 70 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1120 130 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1120 100 0 0 {name=l16 lab=vss}
T {Mlat2: as Mlat1} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=Mldf1 l=0.75u w=39u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1420 70 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 1420 130 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 1420 100 0 0 {name=l20 lab=vdda}
T {Mldf1: triode load, fixed 13 fingers of 3 um, one a unit, 0.75 um long for low flicker; W/L follows the unit current so that vbp holds in every band. At 1 um the ring ran 28% slower than at 0.7 um} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=Mldf2 l=0.75u w=39u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1720 70 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 1720 130 0 0 {name=l23 lab=outp}
C {lab_pin.sym} 1720 100 0 0 {name=l24 lab=vdda}
T {Mldf2: as Mldf1} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=Mld01 l=0.75u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l25 lab=vbp0}
C {lab_pin.sym} 220 320 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 220 380 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 220 350 0 0 {name=l28 lab=vdda}
T {Mld01: triode load, band bit 0, 1 finger; switched with the tail so vbp holds in every band} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 350 0 0 {name=Mld02 l=0.75u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l29 lab=vbp0}
C {lab_pin.sym} 520 320 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 520 380 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 520 350 0 0 {name=l32 lab=vdda}
T {Mld02: as Mld01} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=Mld11 l=0.75u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l33 lab=vbp1}
C {lab_pin.sym} 820 320 0 0 {name=l34 lab=vdda}
C {lab_pin.sym} 820 380 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 820 350 0 0 {name=l36 lab=vdda}
T {Mld11: triode load, band bit 1, 2 fingers; switched with the tail so vbp holds in every band} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=Mld12 l=0.75u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 350 0 0 {name=l37 lab=vbp1}
C {lab_pin.sym} 1120 320 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 1120 380 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1120 350 0 0 {name=l40 lab=vdda}
T {Mld12: as Mld11} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=Mld21 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l41 lab=vbp2}
C {lab_pin.sym} 1420 320 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 1420 380 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1420 350 0 0 {name=l44 lab=vdda}
T {Mld21: triode load, band bit 2, 4 fingers; switched with the tail so vbp holds in every band} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 350 0 0 {name=Mld22 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 350 0 0 {name=l45 lab=vbp2}
C {lab_pin.sym} 1720 320 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 1720 380 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1720 350 0 0 {name=l48 lab=vdda}
T {Mld22: as Mld21} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mld31 l=0.75u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=vbp3}
C {lab_pin.sym} 220 570 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vdda}
T {Mld31: triode load, band bit 3, 8 fingers; switched with the tail so vbp holds in every band} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=Mld32 l=0.75u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=vbp3}
C {lab_pin.sym} 520 570 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=vdda}
T {Mld32: as Mld31} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mld41 l=0.75u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=vbp4}
C {lab_pin.sym} 820 570 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vdda}
T {Mld41: triode load, band bit 4, 16 fingers; switched with the tail so vbp holds in every band} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=Mld42 l=0.75u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l61 lab=vbp4}
C {lab_pin.sym} 1120 570 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1120 630 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1120 600 0 0 {name=l64 lab=vdda}
T {Mld42: as Mld41} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mtcf l=0.5u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l65 lab=vbc}
C {lab_pin.sym} 1420 570 0 0 {name=l66 lab=tail}
C {lab_pin.sym} 1420 630 0 0 {name=l67 lab=ntf}
C {lab_pin.sym} 1420 600 0 0 {name=l68 lab=vss}
T {Mtcf: tail cascode, fixed 13 units of 2 fingers of 4 um; its gate line is grounded to switch the group off. 0.5 um is long enough, because the source below degenerates its noise} 1340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=Mtsf l=1u w=52u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 1720 570 0 0 {name=l70 lab=ntf}
C {lab_pin.sym} 1720 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l72 lab=vss}
T {Mtsf: tail source, fixed 13 units of 2 fingers of 2 um at about 40 uA a unit. W/L of 4 a unit keeps gm/I low, so vbn moves the ring less; 1 um long for low flicker. At 2 um the tails' gates on vbn brought the vctrl response's pole down to 4.8 MHz} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=Mtc0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l73 lab=vbc0}
C {lab_pin.sym} 220 820 0 0 {name=l74 lab=tail}
C {lab_pin.sym} 220 880 0 0 {name=l75 lab=nt0}
C {lab_pin.sym} 220 850 0 0 {name=l76 lab=vss}
T {Mtc0: tail cascode, band bit 0, 2 fingers; its gate line is grounded to switch the group off} 140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=Mts0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 520 820 0 0 {name=l78 lab=nt0}
C {lab_pin.sym} 520 880 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 850 0 0 {name=l80 lab=vss}
T {Mts0: tail source, band bit 0, 2 fingers of 2 um} 440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=Mtc1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l81 lab=vbc1}
C {lab_pin.sym} 820 820 0 0 {name=l82 lab=tail}
C {lab_pin.sym} 820 880 0 0 {name=l83 lab=nt1}
C {lab_pin.sym} 820 850 0 0 {name=l84 lab=vss}
T {Mtc1: tail cascode, band bit 1, 4 fingers; its gate line is grounded to switch the group off} 740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 850 0 0 {name=Mts1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 1120 820 0 0 {name=l86 lab=nt1}
C {lab_pin.sym} 1120 880 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1120 850 0 0 {name=l88 lab=vss}
T {Mts1: tail source, band bit 1, 4 fingers of 2 um} 1040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=Mtc2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 850 0 0 {name=l89 lab=vbc2}
C {lab_pin.sym} 1420 820 0 0 {name=l90 lab=tail}
C {lab_pin.sym} 1420 880 0 0 {name=l91 lab=nt2}
C {lab_pin.sym} 1420 850 0 0 {name=l92 lab=vss}
T {Mtc2: tail cascode, band bit 2, 8 fingers; its gate line is grounded to switch the group off} 1340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=Mts2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 850 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1720 820 0 0 {name=l94 lab=nt2}
C {lab_pin.sym} 1720 880 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1720 850 0 0 {name=l96 lab=vss}
T {Mts2: tail source, band bit 2, 8 fingers of 2 um} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=Mtc3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l97 lab=vbc3}
C {lab_pin.sym} 220 1070 0 0 {name=l98 lab=tail}
C {lab_pin.sym} 220 1130 0 0 {name=l99 lab=nt3}
C {lab_pin.sym} 220 1100 0 0 {name=l100 lab=vss}
T {Mtc3: tail cascode, band bit 3, 16 fingers; its gate line is grounded to switch the group off} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=Mts3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1100 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 520 1070 0 0 {name=l102 lab=nt3}
C {lab_pin.sym} 520 1130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 1100 0 0 {name=l104 lab=vss}
T {Mts3: tail source, band bit 3, 16 fingers of 2 um} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=Mtc4 l=0.5u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=l105 lab=vbc4}
C {lab_pin.sym} 820 1070 0 0 {name=l106 lab=tail}
C {lab_pin.sym} 820 1130 0 0 {name=l107 lab=nt4}
C {lab_pin.sym} 820 1100 0 0 {name=l108 lab=vss}
T {Mtc4: tail cascode, band bit 4, 32 fingers; its gate line is grounded to switch the group off} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=Mts4 l=1u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1100 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1120 1070 0 0 {name=l110 lab=nt4}
C {lab_pin.sym} 1120 1130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1120 1100 0 0 {name=l112 lab=vss}
T {Mts4: tail source, band bit 4, 32 fingers of 2 um} 1040 1150 0 0 0.2 0.2 {}
C {ipin.sym} 200 1400 0 0 {name=p1 lab=inp}
C {ipin.sym} 350 1400 0 0 {name=p2 lab=inn}
C {opin.sym} 500 1400 0 0 {name=p3 lab=outp}
C {opin.sym} 650 1400 0 0 {name=p4 lab=outn}
C {ipin.sym} 800 1400 0 0 {name=p5 lab=vbn}
C {ipin.sym} 950 1400 0 0 {name=p6 lab=vbc}
C {ipin.sym} 1100 1400 0 0 {name=p7 lab=vbc0}
C {ipin.sym} 1250 1400 0 0 {name=p8 lab=vbc1}
C {ipin.sym} 200 1460 0 0 {name=p9 lab=vbc2}
C {ipin.sym} 350 1460 0 0 {name=p10 lab=vbc3}
C {ipin.sym} 500 1460 0 0 {name=p11 lab=vbc4}
C {ipin.sym} 650 1460 0 0 {name=p12 lab=vbp}
C {ipin.sym} 800 1460 0 0 {name=p13 lab=vbp0}
C {ipin.sym} 950 1460 0 0 {name=p14 lab=vbp1}
C {ipin.sym} 1100 1460 0 0 {name=p15 lab=vbp2}
C {ipin.sym} 1250 1460 0 0 {name=p16 lab=vbp3}
C {ipin.sym} 200 1520 0 0 {name=p17 lab=vbp4}
C {iopin.sym} 350 1520 0 0 {name=p18 lab=vdda}
C {iopin.sym} 500 1520 0 0 {name=p19 lab=vss}
