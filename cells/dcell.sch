v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 1180 50 1180 0 {}
N 1180 80 1120 80 {}
N 1120 80 1120 0 {}
N 1000 50 1000 0 {}
N 1000 80 940 80 {}
N 940 80 940 0 {}
N 820 50 820 0 {}
N 820 80 760 80 {}
N 760 80 760 0 {}
N 640 50 640 0 {}
N 640 80 580 80 {}
N 580 80 580 0 {}
N 460 50 460 0 {}
N 460 80 400 80 {}
N 400 80 400 0 {}
N 280 50 280 0 {}
N 280 80 220 80 {}
N 220 80 220 0 {}
N 1420 50 1420 0 {}
N 1420 80 1480 80 {}
N 1480 80 1480 0 {}
N 1600 50 1600 0 {}
N 1600 80 1660 80 {}
N 1660 80 1660 0 {}
N 1780 50 1780 0 {}
N 1780 80 1840 80 {}
N 1840 80 1840 0 {}
N 1960 50 1960 0 {}
N 1960 80 2020 80 {}
N 2020 80 2020 0 {}
N 2140 50 2140 0 {}
N 2140 80 2200 80 {}
N 2200 80 2200 0 {}
N 2320 50 2320 0 {}
N 2320 80 2380 80 {}
N 2380 80 2380 0 {}
N 220 0 280 0 {}
N 280 0 400 0 {}
N 400 0 460 0 {}
N 460 0 580 0 {}
N 580 0 640 0 {}
N 640 0 760 0 {}
N 760 0 820 0 {}
N 820 0 940 0 {}
N 940 0 1000 0 {}
N 1000 0 1120 0 {}
N 1120 0 1180 0 {}
N 1420 0 1480 0 {}
N 1480 0 1600 0 {}
N 1600 0 1660 0 {}
N 1660 0 1780 0 {}
N 1780 0 1840 0 {}
N 1840 0 1960 0 {}
N 1960 0 2020 0 {}
N 2020 0 2140 0 {}
N 2140 0 2200 0 {}
N 2200 0 2320 0 {}
N 2320 0 2380 0 {}
N 1220 80 1300 80 {}
N 1300 80 1380 80 {}
N 1300 80 1300 -30 {}
N 1600 110 1600 160 {}
N 1780 110 1780 160 {}
N 1960 110 1960 160 {}
N 2140 110 2140 160 {}
N 2320 110 2320 160 {}
N 1420 160 1600 160 {}
N 1600 160 1780 160 {}
N 1780 160 1960 160 {}
N 1960 160 2140 160 {}
N 2140 160 2320 160 {}
N 2320 160 2480 160 {}
N 1420 110 1420 160 {}
N 1420 160 1420 280 {}
N 1310 390 1310 280 {}
N 1310 280 1420 280 {}
N 1420 280 1530 280 {}
N 1530 390 1530 320 {}
N 1530 320 1530 280 {}
N 1180 110 1180 220 {}
N 1000 110 1000 220 {}
N 820 110 820 220 {}
N 640 110 640 220 {}
N 460 110 460 220 {}
N 280 110 280 220 {}
N 1130 390 1130 220 {}
N 1690 390 1690 350 {}
N 1690 350 1690 220 {}
N 280 220 460 220 {}
N 460 220 640 220 {}
N 640 220 820 220 {}
N 820 220 1000 220 {}
N 1000 220 1130 220 {}
N 1130 220 1180 220 {}
N 1180 220 1690 220 {}
N 1690 220 2480 220 {}
N 1570 420 1590 420 {}
N 1590 420 1590 350 {}
N 1590 350 1690 350 {}
N 1650 420 1630 420 {}
N 1630 420 1630 320 {}
N 1630 320 1530 320 {}
N 910 420 1090 420 {}
N 910 490 1250 490 {}
N 1250 490 1250 420 {}
N 1250 420 1270 420 {}
N 1130 420 1190 420 {}
N 1310 420 1370 420 {}
N 1690 420 1750 420 {}
N 1530 420 1470 420 {}
N 1130 450 1130 560 {}
N 1310 450 1310 560 {}
N 1530 450 1530 560 {}
N 1690 450 1690 560 {}
N 820 630 820 560 {}
N 820 690 820 720 {}
N 820 720 820 750 {}
N 600 660 780 660 {}
N 820 660 880 660 {}
N 820 780 880 780 {}
N 820 810 820 830 {}
N 780 780 780 860 {}
N 1020 630 1020 560 {}
N 1020 690 1020 720 {}
N 1020 720 1020 750 {}
N 1020 660 1080 660 {}
N 1020 780 1080 780 {}
N 1020 810 1020 830 {}
N 980 780 980 860 {}
N 1220 630 1220 560 {}
N 1220 690 1220 720 {}
N 1220 720 1220 750 {}
N 1220 660 1280 660 {}
N 1220 780 1280 780 {}
N 1220 810 1220 830 {}
N 1180 780 1180 860 {}
N 1420 630 1420 560 {}
N 1420 690 1420 720 {}
N 1420 720 1420 750 {}
N 1420 660 1480 660 {}
N 1420 780 1480 780 {}
N 1420 810 1420 830 {}
N 1380 780 1380 860 {}
N 1620 630 1620 560 {}
N 1620 690 1620 720 {}
N 1620 720 1620 750 {}
N 1620 660 1680 660 {}
N 1620 780 1680 780 {}
N 1620 810 1620 830 {}
N 1580 780 1580 860 {}
N 1820 630 1820 560 {}
N 1820 690 1820 720 {}
N 1820 720 1820 750 {}
N 1820 660 1880 660 {}
N 1820 780 1880 780 {}
N 1820 810 1820 830 {}
N 1780 780 1780 860 {}
N 820 560 1020 560 {}
N 1020 560 1130 560 {}
N 1130 560 1220 560 {}
N 1220 560 1310 560 {}
N 1310 560 1420 560 {}
N 1420 560 1530 560 {}
N 1530 560 1620 560 {}
N 1620 560 1690 560 {}
N 1690 560 1820 560 {}
N 600 860 780 860 {}
N 780 860 980 860 {}
N 980 860 1180 860 {}
N 1180 860 1380 860 {}
N 1380 860 1580 860 {}
N 1580 860 1780 860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 420 0 0 {name=Min1 l=0.26u w=54u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Min1: input pair, 3 x the
latch so the ring never
latches. Its gate load is
the same in every band, so
its width sets band 0 at ff
against band 31 at ss} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 420 0 0 {name=Min2 l=0.26u w=54u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Min2: as Min1} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1670 420 0 0 {name=Mlat1 l=0.26u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mlat1: latch, a
third of the pair} 1700 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 420 0 1 {name=Mlat2 l=0.26u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mlat2: as Mlat1} 1440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 80 0 1 {name=Mldf1 l=0.75u w=39u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mldf1: triode load, fixed
13 fingers of 3 um, one a
unit, 0.75 um long for low
flicker; W/L follows the
unit current so that vbp
holds in every band. At 1
um the ring ran 28% slower
than at 0.7 um} 1110 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 80 0 0 {name=Mldf2 l=0.75u w=39u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mldf2: as Mldf1} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 80 0 1 {name=Mld01 l=0.75u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld01: triode load, band
bit 0, 1 finger; switched
with the tail so vbp holds
in every band} 930 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 80 0 0 {name=Mld02 l=0.75u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld02: as Mld01} 1520 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 80 0 1 {name=Mld11 l=0.75u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld11: triode load, band
bit 1, 2 fingers; switched
with the tail so vbp holds
in every band} 750 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 80 0 0 {name=Mld12 l=0.75u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld12: as Mld11} 1700 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 80 0 1 {name=Mld21 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld21: triode load, band
bit 2, 4 fingers; switched
with the tail so vbp holds
in every band} 570 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 80 0 0 {name=Mld22 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld22: as Mld21} 1880 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 1 {name=Mld31 l=0.75u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld31: triode load, band
bit 3, 8 fingers; switched
with the tail so vbp holds
in every band} 390 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 80 0 0 {name=Mld32 l=0.75u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld32: as Mld31} 2060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 1 {name=Mld41 l=0.75u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld41: triode load, band
bit 4, 16 fingers; switched
with the tail so vbp holds
in every band} 210 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 80 0 0 {name=Mld42 l=0.75u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld42: as Mld41} 2240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=Mtcf l=0.5u w=104u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtcf: tail cascode, fixed 13
units of 2 fingers of 4 um; its
gate line is grounded to switch
the group off. 0.5 um is long
enough, because the source below
degenerates its noise} 740 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=Mtsf l=1u w=52u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtsf: tail source, fixed 13
units of 2 fingers of 2 um at
about 40 uA a unit. W/L of 4 a
unit keeps gm/I low, so vbn
moves the ring less; 1 um long
for low flicker. At 2 um the
tails' gates on vbn brought the
vctrl response's pole down to
4.8 MHz} 740 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=Mtc0 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtc0: tail cascode, band bit 0,
2 fingers; its gate line is
grounded to switch the group off} 940 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 780 0 0 {name=Mts0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mts0: tail source, band bit 0, 2
fingers of 2 um} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=Mtc1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtc1: tail cascode, band bit 1,
4 fingers; its gate line is
grounded to switch the group off} 1140 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=Mts1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mts1: tail source, band bit 1, 4
fingers of 2 um} 1140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=Mtc2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtc2: tail cascode, band bit 2,
8 fingers; its gate line is
grounded to switch the group off} 1340 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=Mts2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mts2: tail source, band bit 2, 8
fingers of 2 um} 1340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=Mtc3 l=0.5u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtc3: tail cascode, band bit 3,
16 fingers; its gate line is
grounded to switch the group off} 1540 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=Mts3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mts3: tail source, band bit 3,
16 fingers of 2 um} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=Mtc4 l=0.5u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mtc4: tail cascode, band bit 4,
32 fingers; its gate line is
grounded to switch the group off} 1740 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=Mts4 l=1u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Mts4: tail source, band bit 4,
32 fingers of 2 um} 1740 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 80 0 1 {name=l1 lab=vbp0}
C {lab_pin.sym} 860 80 0 1 {name=l2 lab=vbp1}
C {lab_pin.sym} 680 80 0 1 {name=l3 lab=vbp2}
C {lab_pin.sym} 500 80 0 1 {name=l4 lab=vbp3}
C {lab_pin.sym} 320 80 0 1 {name=l5 lab=vbp4}
C {lab_pin.sym} 1560 80 0 0 {name=l6 lab=vbp0}
C {lab_pin.sym} 1740 80 0 0 {name=l7 lab=vbp1}
C {lab_pin.sym} 1920 80 0 0 {name=l8 lab=vbp2}
C {lab_pin.sym} 2100 80 0 0 {name=l9 lab=vbp3}
C {lab_pin.sym} 2280 80 0 0 {name=l10 lab=vbp4}
C {lab_pin.sym} 2380 0 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 1190 420 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1370 420 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1750 420 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1470 420 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 720 0 1 {name=l16 lab=ntf}
C {lab_pin.sym} 880 660 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 880 780 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 830 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 720 0 1 {name=l20 lab=nt0}
C {lab_pin.sym} 980 660 0 0 {name=l21 lab=vbc0}
C {lab_pin.sym} 1080 660 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1080 780 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 830 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l25 lab=nt1}
C {lab_pin.sym} 1180 660 0 0 {name=l26 lab=vbc1}
C {lab_pin.sym} 1280 660 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1220 830 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l30 lab=nt2}
C {lab_pin.sym} 1380 660 0 0 {name=l31 lab=vbc2}
C {lab_pin.sym} 1480 660 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1480 780 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1420 830 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1620 720 0 1 {name=l35 lab=nt3}
C {lab_pin.sym} 1580 660 0 0 {name=l36 lab=vbc3}
C {lab_pin.sym} 1680 660 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1680 780 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 720 0 1 {name=l40 lab=nt4}
C {lab_pin.sym} 1780 660 0 0 {name=l41 lab=vbc4}
C {lab_pin.sym} 1880 660 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1880 780 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 830 0 1 {name=l44 lab=vss}
C {lab_wire.sym} 920 560 0 0 {name=l45 lab=tail}
C {ipin.sym} 910 420 0 0 {name=p1 lab=inp}
C {ipin.sym} 910 490 0 0 {name=p2 lab=inn}
C {opin.sym} 2480 160 0 0 {name=p3 lab=outp}
C {opin.sym} 2480 220 0 0 {name=p4 lab=outn}
C {ipin.sym} 600 860 0 0 {name=p5 lab=vbn}
C {ipin.sym} 600 660 0 0 {name=p6 lab=vbc}
C {ipin.sym} 600 700 0 0 {name=p7 lab=vbc0}
C {ipin.sym} 600 730 0 0 {name=p8 lab=vbc1}
C {ipin.sym} 600 760 0 0 {name=p9 lab=vbc2}
C {ipin.sym} 600 790 0 0 {name=p10 lab=vbc3}
C {ipin.sym} 600 820 0 0 {name=p11 lab=vbc4}
C {ipin.sym} 1300 -30 0 0 {name=p12 lab=vbp}
C {ipin.sym} 160 60 0 0 {name=p13 lab=vbp0}
C {ipin.sym} 160 90 0 0 {name=p14 lab=vbp1}
C {ipin.sym} 160 120 0 0 {name=p15 lab=vbp2}
C {ipin.sym} 160 150 0 0 {name=p16 lab=vbp3}
C {ipin.sym} 160 180 0 0 {name=p17 lab=vbp4}
C {iopin.sym} 220 0 0 1 {name=p18 lab=vdda}
C {iopin.sym} 600 900 0 1 {name=p19 lab=vss}
