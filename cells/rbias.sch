v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mr1 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=nc}
C {lab_pin.sym} 220 70 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
T {Mr1: its Vgs, 0.37 V at 60 uA, is forced across Rref; moderate inversion keeps it within 0.35 to 0.38 V over the corners. Eight times the old width and current for an eighth of its noise power} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=Mr2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 520 70 0 0 {name=l6 lab=na}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=nc}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {Mr2: follower into Rref, weak inversion for headroom} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=Rref w=6.3u l=8.72u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 800 70 0 0 {name=l9 lab=nc}
C {lab_pin.sym} 800 130 0 0 {name=l10 lab=vss}
T {Rref: 3 kOhm, sets Iref = 120 uA; the core's current noise falls with its current} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=Mr3 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l11 lab=na}
C {lab_pin.sym} 1120 70 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} 1120 130 0 0 {name=l13 lab=na}
C {lab_pin.sym} 1120 100 0 0 {name=l14 lab=vdda}
T {Mr3: mirror diode at 120 uA, 2 um long as Mfix and Mbc1} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=Mr4 l=8u w=256u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 100 0 0 {name=l15 lab=na}
C {lab_pin.sym} 1420 70 0 0 {name=l16 lab=vdda}
C {lab_pin.sym} 1420 130 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1420 100 0 0 {name=l18 lab=vdda}
T {Mr4: returns about half of Iref to Mr1; 8 um long for flicker, which reaches Iref through Mr1 undivided} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=Msu1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1720 70 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} 1720 130 0 0 {name=l21 lab=nsu}
C {lab_pin.sym} 1720 100 0 0 {name=l22 lab=vdda}
T {Msu1: start-up pull-up, 1 to 5 uA; at 10 um it turned Msu3 on about 10 ns later in the supply ramp} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=Msu2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 350 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 220 320 0 0 {name=l24 lab=nsu}
C {lab_pin.sym} 220 380 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 350 0 0 {name=l26 lab=vss}
T {Msu2: turns the start-up off once nb rises, which takes the core's own current through Mr2. It sensed nc before, and at ss, -40 C Msu3's pull on na held nc at 0.28 V, below Msu2's threshold, so the core stuck with nb at the rail} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=Msu3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 350 0 0 {name=l27 lab=nsu}
C {lab_pin.sym} 520 320 0 0 {name=l28 lab=na}
C {lab_pin.sym} 520 380 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 520 350 0 0 {name=l30 lab=vss}
T {Msu3: pulls na low while the reference rests at zero; wide enough to pull the larger gates on na down within the supply ramp} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=Mcp l=2u w=8.56u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l31 lab=nc}
C {lab_pin.sym} 820 320 0 0 {name=l32 lab=ibcp}
C {lab_pin.sym} 820 380 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l34 lab=vss}
T {Mcp: 2.1 x Mr1 for its lower drain voltage, sinks the pump reference 16 uA} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=Mfix l=2u w=396u ng=99 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 350 0 0 {name=l35 lab=na}
C {lab_pin.sym} 1120 320 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 1120 380 0 0 {name=l37 lab=nfx}
C {lab_pin.sym} 1120 350 0 0 {name=l38 lab=vdda}
T {Mfix: about 3 x Mr3 (370 uA), the fixed part of the unit current, keeps the ring above 0.8 of mid-window at vctrl = 0; width trimmed so each band keeps its tail current} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=Msw l=2u w=64u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l39 lab=nc}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=vsw}
C {lab_pin.sym} 1420 380 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1420 350 0 0 {name=l42 lab=vss}
T {Msw: 16 x Mr1, 128 uA through Rsw, so that vsw with Mcf recovers within 300 ns of the stuck start at ss} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 350 0 0 {name=Rsw w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 320 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1700 380 0 0 {name=l44 lab=vsw}
T {Rsw: 3.1 kOhm, swing reference 0.4 V below vdda} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mbc1 l=2u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l45 lab=na}
C {lab_pin.sym} 220 570 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 220 630 0 0 {name=l47 lab=nbc1}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vdda}
T {Mbc1: Mr3's size (120 uA), low impedance so that vbc and its decap settle within the power-up} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=Rbc w=2u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 0 {name=l49 lab=vbc}
C {lab_pin.sym} 500 630 0 0 {name=l50 lab=nbc}
T {Rbc: 1.4 kOhm, gives the tail sources about 0.14 V of Vds} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mbc2 l=0.26u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l51 lab=nbc}
C {lab_pin.sym} 820 570 0 0 {name=l52 lab=nbc}
C {lab_pin.sym} 820 630 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l54 lab=vss}
T {Mbc2: eight tail fingers at 120 uA, near the unit density} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=Mv1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 1120 570 0 0 {name=l56 lab=nga}
C {lab_pin.sym} 1120 630 0 0 {name=l57 lab=nvt}
C {lab_pin.sym} 1120 600 0 0 {name=l58 lab=vss}
T {Mv1: input pair in weak inversion, works down to vctrl = 0.3 V} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mv2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l59 lab=nx}
C {lab_pin.sym} 1420 570 0 0 {name=l60 lab=nge}
C {lab_pin.sym} 1420 630 0 0 {name=l61 lab=nvt}
C {lab_pin.sym} 1420 600 0 0 {name=l62 lab=vss}
T {Mv2: as Mv1} 1340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=Mv3 l=8u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l63 lab=nc}
C {lab_pin.sym} 1720 570 0 0 {name=l64 lab=nvt}
C {lab_pin.sym} 1720 630 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l66 lab=vss}
T {Mv3: tail, 15 uA, so that the pair slews the mirror gates on nga within the power-up} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=Mv4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l67 lab=nge}
C {lab_pin.sym} 220 820 0 0 {name=l68 lab=vdda}
C {lab_pin.sym} 220 880 0 0 {name=l69 lab=nge}
C {lab_pin.sym} 220 850 0 0 {name=l70 lab=vdda}
T {Mv4: mirror load} 140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 850 0 0 {name=Mv5 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l71 lab=nge}
C {lab_pin.sym} 520 820 0 0 {name=l72 lab=vdda}
C {lab_pin.sym} 520 880 0 0 {name=l73 lab=nga}
C {lab_pin.sym} 520 850 0 0 {name=l74 lab=vdda}
T {Mv5: as Mv4} 440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 850 0 0 {name=Mv6 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l75 lab=nga}
C {lab_pin.sym} 820 820 0 0 {name=l76 lab=vdda}
C {lab_pin.sym} 820 880 0 0 {name=l77 lab=nv6}
C {lab_pin.sym} 820 850 0 0 {name=l78 lab=vdda}
T {Mv6: drives Rvi at 37 uA; 1 um long, because the gates on nga set the V-I loop's speed} 740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 850 0 0 {name=Mv7 l=1u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l79 lab=nga}
C {lab_pin.sym} 1120 820 0 0 {name=l80 lab=vdda}
C {lab_pin.sym} 1120 880 0 0 {name=l81 lab=nv7}
C {lab_pin.sym} 1120 850 0 0 {name=l82 lab=vdda}
T {Mv7: 3 x Mv6, copies 3 vctrl / Rvi into the tail diode} 1040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 850 0 0 {name=Rvi w=2.2u l=24.2u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1400 820 0 0 {name=l83 lab=nx}
C {lab_pin.sym} 1400 880 0 0 {name=l84 lab=vss}
T {Rvi: 15.8 kOhm, with Mfix gives Vfix = 2 V: k near 0.29 /V at mid-window, and 0.8 of mid-window at vctrl = 0} 1340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 850 0 0 {name=Cc model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 820 0 0 {name=l85 lab=nga}
C {lab_pin.sym} 1700 880 0 0 {name=l86 lab=vdda}
T {Cc: 3.2 pF to vdda beside the mirror gates, the V-I loop's dominant pole, so that nga follows vdda above the loop's crossover} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=Mdc l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l87 lab=vbc}
C {lab_pin.sym} 220 1070 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 220 1130 0 0 {name=l89 lab=ndd}
C {lab_pin.sym} 220 1100 0 0 {name=l90 lab=vss}
T {Mdc: 24 tail cascode fingers, like the cell's cascodes} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1100 0 0 {name=Mds l=1u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1100 0 0 {name=l91 lab=vbn}
C {lab_pin.sym} 520 1070 0 0 {name=l92 lab=ndd}
C {lab_pin.sym} 520 1130 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 520 1100 0 0 {name=l94 lab=vss}
T {Mds: 24 tail source fingers of 2 um at 490 uA, so each tail unit of two fingers carries 40 uA; its noise reaches every tail. Length and finger width match the tails, because any other changes k} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1850 0 0 {name=Mo1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1850 0 0 {name=l171 lab=nrep}
C {lab_pin.sym} 1120 1820 0 0 {name=l172 lab=no1}
C {lab_pin.sym} 1120 1880 0 0 {name=l173 lab=not}
C {lab_pin.sym} 1120 1850 0 0 {name=l174 lab=vss}
T {Mo1: input pair, 40 um2 so that its flicker stays small beside the replica cells; at 4 um long its own pole took 6 deg of margin} 1040 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1850 0 0 {name=Mo2 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1850 0 0 {name=l175 lab=vswf}
C {lab_pin.sym} 1420 1820 0 0 {name=l176 lab=no2}
C {lab_pin.sym} 1420 1880 0 0 {name=l177 lab=not}
C {lab_pin.sym} 1420 1850 0 0 {name=l178 lab=vss}
T {Mo2: as Mo1, on the filtered swing reference} 1340 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1850 0 0 {name=Mo3 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1850 0 0 {name=l179 lab=nc}
C {lab_pin.sym} 1720 1820 0 0 {name=l180 lab=not}
C {lab_pin.sym} 1720 1880 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1720 1850 0 0 {name=l182 lab=vss}
T {Mo3: tail, about 60 uA; the replica loop crosses near 35 MHz at ss, which keeps the zero in the vctrl path high} 1640 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=Mo4 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l183 lab=no1}
C {lab_pin.sym} 220 2070 0 0 {name=l184 lab=vdda}
C {lab_pin.sym} 220 2130 0 0 {name=l185 lab=no1}
C {lab_pin.sym} 220 2100 0 0 {name=l186 lab=vdda}
T {Mo4: mirror diode, wide so the pair keeps its Vds at ss; 0.75 um long for its flicker, which the mirrors pass to vbp undivided. At 1 um the mirror poles left 59 deg at ff in band 0} 140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=Mo5 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2100 0 0 {name=l187 lab=no2}
C {lab_pin.sym} 520 2070 0 0 {name=l188 lab=vdda}
C {lab_pin.sym} 520 2130 0 0 {name=l189 lab=no2}
C {lab_pin.sym} 520 2100 0 0 {name=l190 lab=vdda}
T {Mo5: as Mo4} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Mo6 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l191 lab=no1}
C {lab_pin.sym} 820 2070 0 0 {name=l192 lab=vdda}
C {lab_pin.sym} 820 2130 0 0 {name=l193 lab=vbp}
C {lab_pin.sym} 820 2100 0 0 {name=l194 lab=vdda}
T {Mo6: sources into vbp} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2100 0 0 {name=Mo7 l=0.75u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2100 0 0 {name=l195 lab=no2}
C {lab_pin.sym} 1120 2070 0 0 {name=l196 lab=vdda}
C {lab_pin.sym} 1120 2130 0 0 {name=l197 lab=no3}
C {lab_pin.sym} 1120 2100 0 0 {name=l198 lab=vdda}
T {Mo7: as Mo6} 1040 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=Mo8 l=0.75u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2100 0 0 {name=l199 lab=no3}
C {lab_pin.sym} 1420 2070 0 0 {name=l200 lab=no3}
C {lab_pin.sym} 1420 2130 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1420 2100 0 0 {name=l202 lab=vss}
T {Mo8: mirror diode, wide so Mo9 stays saturated with vbp near 0.1 V} 1340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=Mo9 l=0.75u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2100 0 0 {name=l203 lab=no3}
C {lab_pin.sym} 1720 2070 0 0 {name=l204 lab=vbp}
C {lab_pin.sym} 1720 2130 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 1720 2100 0 0 {name=l206 lab=vss}
T {Mo9: sinks from vbp} 1640 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2350 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2350 0 0 {name=l207 lab=b0}
C {lab_pin.sym} 220 2320 0 0 {name=l208 lab=nbb0}
C {lab_pin.sym} 220 2380 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 220 2350 0 0 {name=l210 lab=vss}
T {Mi0n: inverter} 140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2350 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2350 0 0 {name=l211 lab=b0}
C {lab_pin.sym} 520 2320 0 0 {name=l212 lab=vdda}
C {lab_pin.sym} 520 2380 0 0 {name=l213 lab=nbb0}
C {lab_pin.sym} 520 2350 0 0 {name=l214 lab=vdda}
T {Mi0p: inverter} 440 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2350 0 0 {name=Mp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2350 0 0 {name=l215 lab=b0}
C {lab_pin.sym} 820 2320 0 0 {name=l216 lab=vbp0}
C {lab_pin.sym} 820 2380 0 0 {name=l217 lab=vbp}
C {lab_pin.sym} 820 2350 0 0 {name=l218 lab=vss}
T {Mp0: passes vbp to the load line} 740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2350 0 0 {name=Mu0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2350 0 0 {name=l219 lab=b0}
C {lab_pin.sym} 1120 2320 0 0 {name=l220 lab=vdda}
C {lab_pin.sym} 1120 2380 0 0 {name=l221 lab=vbp0}
C {lab_pin.sym} 1120 2350 0 0 {name=l222 lab=vdda}
T {Mu0: turns the load line off} 1040 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2350 0 0 {name=Mc0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2350 0 0 {name=l223 lab=b0}
C {lab_pin.sym} 1420 2320 0 0 {name=l224 lab=vbc0}
C {lab_pin.sym} 1420 2380 0 0 {name=l225 lab=vbc}
C {lab_pin.sym} 1420 2350 0 0 {name=l226 lab=vss}
T {Mc0: passes vbc to the cascode line} 1340 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2350 0 0 {name=Md0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2350 0 0 {name=l227 lab=nbb0}
C {lab_pin.sym} 1720 2320 0 0 {name=l228 lab=vbc0}
C {lab_pin.sym} 1720 2380 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 1720 2350 0 0 {name=l230 lab=vss}
T {Md0: grounds the cascode line} 1640 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2600 0 0 {name=l231 lab=b1}
C {lab_pin.sym} 220 2570 0 0 {name=l232 lab=nbb1}
C {lab_pin.sym} 220 2630 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l234 lab=vss}
T {Mi1n: inverter} 140 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2600 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2600 0 0 {name=l235 lab=b1}
C {lab_pin.sym} 520 2570 0 0 {name=l236 lab=vdda}
C {lab_pin.sym} 520 2630 0 0 {name=l237 lab=nbb1}
C {lab_pin.sym} 520 2600 0 0 {name=l238 lab=vdda}
T {Mi1p: inverter} 440 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=Mp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2600 0 0 {name=l239 lab=b1}
C {lab_pin.sym} 820 2570 0 0 {name=l240 lab=vbp1}
C {lab_pin.sym} 820 2630 0 0 {name=l241 lab=vbp}
C {lab_pin.sym} 820 2600 0 0 {name=l242 lab=vss}
T {Mp1: passes vbp to the load line} 740 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2600 0 0 {name=Mu1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2600 0 0 {name=l243 lab=b1}
C {lab_pin.sym} 1120 2570 0 0 {name=l244 lab=vdda}
C {lab_pin.sym} 1120 2630 0 0 {name=l245 lab=vbp1}
C {lab_pin.sym} 1120 2600 0 0 {name=l246 lab=vdda}
T {Mu1: turns the load line off} 1040 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=Mc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2600 0 0 {name=l247 lab=b1}
C {lab_pin.sym} 1420 2570 0 0 {name=l248 lab=vbc1}
C {lab_pin.sym} 1420 2630 0 0 {name=l249 lab=vbc}
C {lab_pin.sym} 1420 2600 0 0 {name=l250 lab=vss}
T {Mc1: passes vbc to the cascode line} 1340 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2600 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2600 0 0 {name=l251 lab=nbb1}
C {lab_pin.sym} 1720 2570 0 0 {name=l252 lab=vbc1}
C {lab_pin.sym} 1720 2630 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 1720 2600 0 0 {name=l254 lab=vss}
T {Md1: grounds the cascode line} 1640 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2850 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2850 0 0 {name=l255 lab=b2}
C {lab_pin.sym} 220 2820 0 0 {name=l256 lab=nbb2}
C {lab_pin.sym} 220 2880 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 220 2850 0 0 {name=l258 lab=vss}
T {Mi2n: inverter} 140 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2850 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2850 0 0 {name=l259 lab=b2}
C {lab_pin.sym} 520 2820 0 0 {name=l260 lab=vdda}
C {lab_pin.sym} 520 2880 0 0 {name=l261 lab=nbb2}
C {lab_pin.sym} 520 2850 0 0 {name=l262 lab=vdda}
T {Mi2p: inverter} 440 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2850 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2850 0 0 {name=l263 lab=b2}
C {lab_pin.sym} 820 2820 0 0 {name=l264 lab=vbp2}
C {lab_pin.sym} 820 2880 0 0 {name=l265 lab=vbp}
C {lab_pin.sym} 820 2850 0 0 {name=l266 lab=vss}
T {Mp2: passes vbp to the load line} 740 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2850 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2850 0 0 {name=l267 lab=b2}
C {lab_pin.sym} 1120 2820 0 0 {name=l268 lab=vdda}
C {lab_pin.sym} 1120 2880 0 0 {name=l269 lab=vbp2}
C {lab_pin.sym} 1120 2850 0 0 {name=l270 lab=vdda}
T {Mu2: turns the load line off} 1040 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2850 0 0 {name=Mc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2850 0 0 {name=l271 lab=b2}
C {lab_pin.sym} 1420 2820 0 0 {name=l272 lab=vbc2}
C {lab_pin.sym} 1420 2880 0 0 {name=l273 lab=vbc}
C {lab_pin.sym} 1420 2850 0 0 {name=l274 lab=vss}
T {Mc2: passes vbc to the cascode line} 1340 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2850 0 0 {name=Md2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2850 0 0 {name=l275 lab=nbb2}
C {lab_pin.sym} 1720 2820 0 0 {name=l276 lab=vbc2}
C {lab_pin.sym} 1720 2880 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1720 2850 0 0 {name=l278 lab=vss}
T {Md2: grounds the cascode line} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3100 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3100 0 0 {name=l279 lab=b3}
C {lab_pin.sym} 220 3070 0 0 {name=l280 lab=nbb3}
C {lab_pin.sym} 220 3130 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 220 3100 0 0 {name=l282 lab=vss}
T {Mi3n: inverter} 140 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3100 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3100 0 0 {name=l283 lab=b3}
C {lab_pin.sym} 520 3070 0 0 {name=l284 lab=vdda}
C {lab_pin.sym} 520 3130 0 0 {name=l285 lab=nbb3}
C {lab_pin.sym} 520 3100 0 0 {name=l286 lab=vdda}
T {Mi3p: inverter} 440 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3100 0 0 {name=Mp3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3100 0 0 {name=l287 lab=b3}
C {lab_pin.sym} 820 3070 0 0 {name=l288 lab=vbp3}
C {lab_pin.sym} 820 3130 0 0 {name=l289 lab=vbp}
C {lab_pin.sym} 820 3100 0 0 {name=l290 lab=vss}
T {Mp3: passes vbp to the load line} 740 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3100 0 0 {name=Mu3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 3100 0 0 {name=l291 lab=b3}
C {lab_pin.sym} 1120 3070 0 0 {name=l292 lab=vdda}
C {lab_pin.sym} 1120 3130 0 0 {name=l293 lab=vbp3}
C {lab_pin.sym} 1120 3100 0 0 {name=l294 lab=vdda}
T {Mu3: turns the load line off} 1040 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3100 0 0 {name=Mc3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3100 0 0 {name=l295 lab=b3}
C {lab_pin.sym} 1420 3070 0 0 {name=l296 lab=vbc3}
C {lab_pin.sym} 1420 3130 0 0 {name=l297 lab=vbc}
C {lab_pin.sym} 1420 3100 0 0 {name=l298 lab=vss}
T {Mc3: passes vbc to the cascode line} 1340 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3100 0 0 {name=Md3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3100 0 0 {name=l299 lab=nbb3}
C {lab_pin.sym} 1720 3070 0 0 {name=l300 lab=vbc3}
C {lab_pin.sym} 1720 3130 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 1720 3100 0 0 {name=l302 lab=vss}
T {Md3: grounds the cascode line} 1640 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3350 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3350 0 0 {name=l303 lab=b4}
C {lab_pin.sym} 220 3320 0 0 {name=l304 lab=nbb4}
C {lab_pin.sym} 220 3380 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 220 3350 0 0 {name=l306 lab=vss}
T {Mi4n: inverter} 140 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3350 0 0 {name=Mi4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3350 0 0 {name=l307 lab=b4}
C {lab_pin.sym} 520 3320 0 0 {name=l308 lab=vdda}
C {lab_pin.sym} 520 3380 0 0 {name=l309 lab=nbb4}
C {lab_pin.sym} 520 3350 0 0 {name=l310 lab=vdda}
T {Mi4p: inverter} 440 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3350 0 0 {name=Mp4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3350 0 0 {name=l311 lab=b4}
C {lab_pin.sym} 820 3320 0 0 {name=l312 lab=vbp4}
C {lab_pin.sym} 820 3380 0 0 {name=l313 lab=vbp}
C {lab_pin.sym} 820 3350 0 0 {name=l314 lab=vss}
T {Mp4: passes vbp to the load line} 740 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3350 0 0 {name=Mu4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 3350 0 0 {name=l315 lab=b4}
C {lab_pin.sym} 1120 3320 0 0 {name=l316 lab=vdda}
C {lab_pin.sym} 1120 3380 0 0 {name=l317 lab=vbp4}
C {lab_pin.sym} 1120 3350 0 0 {name=l318 lab=vdda}
T {Mu4: turns the load line off} 1040 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3350 0 0 {name=Mc4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3350 0 0 {name=l319 lab=b4}
C {lab_pin.sym} 1420 3320 0 0 {name=l320 lab=vbc4}
C {lab_pin.sym} 1420 3380 0 0 {name=l321 lab=vbc}
C {lab_pin.sym} 1420 3350 0 0 {name=l322 lab=vss}
T {Mc4: passes vbc to the cascode line} 1340 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3350 0 0 {name=Md4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3350 0 0 {name=l323 lab=nbb4}
C {lab_pin.sym} 1720 3320 0 0 {name=l324 lab=vbc4}
C {lab_pin.sym} 1720 3380 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1720 3350 0 0 {name=l326 lab=vss}
T {Md4: grounds the cascode line} 1640 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3600 0 0 {name=Mkp l=8u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3600 0 0 {name=l327 lab=nkp}
C {lab_pin.sym} 220 3570 0 0 {name=l328 lab=vdda}
C {lab_pin.sym} 220 3630 0 0 {name=l329 lab=vdda}
C {lab_pin.sym} 220 3600 0 0 {name=l330 lab=vdda}
T {Mkp: vbp decap to vdda through Rkp, about 5 pF, dominant pole of the replica loop; 2.5 pF left 39 deg at ff in band 0} 140 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3600 0 0 {name=Mkn l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3600 0 0 {name=l331 lab=vbn}
C {lab_pin.sym} 520 3570 0 0 {name=l332 lab=vss}
C {lab_pin.sym} 520 3630 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 520 3600 0 0 {name=l334 lab=vss}
T {Mkn: vbn decap, about 4 pF; with the diode at four times its gm, vbn's pole sits at four times its old frequency, which vctrl's path needs (phase_margin at ss)} 440 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=Mkc l=10u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3600 0 0 {name=l335 lab=vbc}
C {lab_pin.sym} 820 3570 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 820 3630 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 820 3600 0 0 {name=l338 lab=vss}
T {Mkc: vbc decap, about 16 pF; vbc is about 3 kOhm, and the ring's cascode gates couple the cells' supply ripple into it} 740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3600 0 0 {name=Mks l=30u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3600 0 0 {name=l339 lab=vdda}
C {lab_pin.sym} 1120 3570 0 0 {name=l340 lab=vss}
C {lab_pin.sym} 1120 3630 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1120 3600 0 0 {name=l342 lab=vss}
T {Mks: supply decap, about 17 pF} 1040 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3600 0 0 {name=Cnb model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3570 0 0 {name=l343 lab=nb}
C {lab_pin.sym} 1400 3630 0 0 {name=l344 lab=vss}
T {Cnb: 1.5 pF, makes nb the dominant pole of the reference core, which oscillates at 20 MHz without it; a cmim, so its value does not follow the level of nb} 1340 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2350 0 0 {name=Mt0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2350 0 0 {name=l400 lab=nbb0}
C {lab_pin.sym} 2020 2320 0 0 {name=l401 lab=vbc}
C {lab_pin.sym} 2020 2380 0 0 {name=l402 lab=vbc0}
C {lab_pin.sym} 2020 2350 0 0 {name=l403 lab=vdda}
T {Mt0: PMOS half of the pass gate; the NMOS alone turns off once the starting ring pumps vbc0 above vbc} 1940 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2600 0 0 {name=Mt1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2600 0 0 {name=l404 lab=nbb1}
C {lab_pin.sym} 2020 2570 0 0 {name=l405 lab=vbc}
C {lab_pin.sym} 2020 2630 0 0 {name=l406 lab=vbc1}
C {lab_pin.sym} 2020 2600 0 0 {name=l407 lab=vdda}
T {Mt1: PMOS half of the pass gate; the NMOS alone turns off once the starting ring pumps vbc1 above vbc} 1940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2850 0 0 {name=Mt2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2850 0 0 {name=l408 lab=nbb2}
C {lab_pin.sym} 2020 2820 0 0 {name=l409 lab=vbc}
C {lab_pin.sym} 2020 2880 0 0 {name=l410 lab=vbc2}
C {lab_pin.sym} 2020 2850 0 0 {name=l411 lab=vdda}
T {Mt2: PMOS half of the pass gate; the NMOS alone turns off once the starting ring pumps vbc2 above vbc} 1940 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3100 0 0 {name=Mt3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3100 0 0 {name=l412 lab=nbb3}
C {lab_pin.sym} 2020 3070 0 0 {name=l413 lab=vbc}
C {lab_pin.sym} 2020 3130 0 0 {name=l414 lab=vbc3}
C {lab_pin.sym} 2020 3100 0 0 {name=l415 lab=vdda}
T {Mt3: PMOS half of the pass gate; the NMOS alone turns off once the starting ring pumps vbc3 above vbc} 1940 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3350 0 0 {name=Mt4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3350 0 0 {name=l416 lab=nbb4}
C {lab_pin.sym} 2020 3320 0 0 {name=l417 lab=vbc}
C {lab_pin.sym} 2020 3380 0 0 {name=l418 lab=vbc4}
C {lab_pin.sym} 2020 3350 0 0 {name=l419 lab=vdda}
T {Mt4: PMOS half of the pass gate; the NMOS alone turns off once the starting ring pumps vbc4 above vbc} 1940 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 3600 0 0 {name=Rkp w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 3570 0 0 {name=l420 lab=vbp}
C {lab_pin.sym} 1700 3630 0 0 {name=l421 lab=nkp}
T {Rkp: about 600 Ohm, with Mkp a zero near 50 MHz; at 1.2 kOhm the ff loop crosses higher and loses margin in band 0} 1640 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 3750 0 0 {name=Rf w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 3720 0 0 {name=l501 lab=vsw}
C {lab_pin.sym} 200 3780 0 0 {name=l502 lab=vswf}
T {Rf: about 650 kOhm, with Mcf a pole near 40 kHz, far below the loop bandwidth} 140 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3750 0 0 {name=Mcf l=10u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3750 0 0 {name=l503 lab=vdda}
C {lab_pin.sym} 520 3720 0 0 {name=l504 lab=vswf}
C {lab_pin.sym} 520 3780 0 0 {name=l505 lab=vswf}
C {lab_pin.sym} 520 3750 0 0 {name=l506 lab=vswf}
T {Mcf: about 6 pF from vswf to vdda in accumulation in its own well, so vswf follows vdda above the pole} 440 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3750 0 0 {name=Mby l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3750 0 0 {name=l507 lab=nbyp}
C {lab_pin.sym} 820 3720 0 0 {name=l508 lab=vswf}
C {lab_pin.sym} 820 3780 0 0 {name=l509 lab=vsw}
C {lab_pin.sym} 820 3750 0 0 {name=l510 lab=vdda}
T {Mby: start-up bypass of Rf with Mbn, so that vswf follows vsw within a few ns while nbyp is low; a PMOS alone passes too little with vsw pulled down in a stuck start} 740 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3750 0 0 {name=Mbt l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 3750 0 0 {name=l511 lab=nb}
C {lab_pin.sym} 1120 3720 0 0 {name=l512 lab=vdda}
C {lab_pin.sym} 1120 3780 0 0 {name=l513 lab=nbyp}
C {lab_pin.sym} 1120 3750 0 0 {name=l514 lab=vdda}
T {Mbt: charges Cbt once nb leaves the rail. At ss, 105 C nb sits only 0.36 V below vdda, so Mbt must outrun Mbs there: the bypass opens about 0.7 us (ff), 3 us (tt) and 15 us (ss) after the core runs} 1040 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3750 0 0 {name=Cbt model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3720 0 0 {name=l515 lab=nbyp}
C {lab_pin.sym} 1400 3780 0 0 {name=l516 lab=vss}
T {Cbt: 2.6 pF, bypass timer; keeps the bypass closed through the power-up at ff} 1340 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3750 0 0 {name=Mbs l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3750 0 0 {name=l517 lab=nc}
C {lab_pin.sym} 1720 3720 0 0 {name=l518 lab=nbyp}
C {lab_pin.sym} 1720 3780 0 0 {name=l519 lab=vss}
C {lab_pin.sym} 1720 3750 0 0 {name=l520 lab=vss}
T {Mbs: small sink, so nbyp sits low and the bypass closed at the operating point of a stuck core, where Mbt is off; 20 um long so that it stays below Mbt at the operating point at ss} 1640 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3750 0 0 {name=Mbr l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3750 0 0 {name=l521 lab=nsu}
C {lab_pin.sym} 2020 3720 0 0 {name=l522 lab=nbyp}
C {lab_pin.sym} 2020 3780 0 0 {name=l523 lab=vss}
C {lab_pin.sym} 2020 3750 0 0 {name=l524 lab=vss}
T {Mbr: holds the bypass closed while the start-up runs, against Mbt with nb still low} 1940 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3850 0 0 {name=Mbn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3850 0 0 {name=l525 lab=nbypn}
C {lab_pin.sym} 220 3820 0 0 {name=l526 lab=vsw}
C {lab_pin.sym} 220 3880 0 0 {name=l527 lab=vswf}
C {lab_pin.sym} 220 3850 0 0 {name=l528 lab=vss}
T {Mbn: NMOS half of the bypass} 140 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3850 0 0 {name=Mbip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3850 0 0 {name=l529 lab=nbyp}
C {lab_pin.sym} 520 3820 0 0 {name=l530 lab=vdda}
C {lab_pin.sym} 520 3880 0 0 {name=l531 lab=nbypn}
C {lab_pin.sym} 520 3850 0 0 {name=l532 lab=vdda}
T {Mbip: inverter} 440 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3850 0 0 {name=Mbin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3850 0 0 {name=l533 lab=nbyp}
C {lab_pin.sym} 820 3820 0 0 {name=l534 lab=nbypn}
C {lab_pin.sym} 820 3880 0 0 {name=l535 lab=vss}
C {lab_pin.sym} 820 3850 0 0 {name=l536 lab=vss}
T {Mbin: inverter} 740 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4300 0 0 {name=Mfc l=0.5u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4300 0 0 {name=l901 lab=ncp}
C {lab_pin.sym} 220 4270 0 0 {name=l902 lab=nfx}
C {lab_pin.sym} 220 4330 0 0 {name=l903 lab=vbn}
C {lab_pin.sym} 220 4300 0 0 {name=l904 lab=nfx}
T {Mfc: cascode of Mfix, so that vdda does not reach vbn through Mfix's drain. Its well is on its source: a well at vdda would couple vdda into vbn through the drain junction} 140 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 4300 0 0 {name=Mvc l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 4300 0 0 {name=l905 lab=ncp}
C {lab_pin.sym} 520 4270 0 0 {name=l906 lab=nv7}
C {lab_pin.sym} 520 4330 0 0 {name=l907 lab=vbn}
C {lab_pin.sym} 520 4300 0 0 {name=l908 lab=nv7}
T {Mvc: cascode of Mv7, its well on its source as Mfc} 440 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4300 0 0 {name=Mbcc l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 4300 0 0 {name=l909 lab=ncp}
C {lab_pin.sym} 820 4270 0 0 {name=l910 lab=nbc1}
C {lab_pin.sym} 820 4330 0 0 {name=l911 lab=vbc}
C {lab_pin.sym} 820 4300 0 0 {name=l912 lab=nbc1}
T {Mbcc: cascode of Mbc1, its well on its source as Mfc} 740 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4300 0 0 {name=Mcb1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 4300 0 0 {name=l913 lab=ncp}
C {lab_pin.sym} 1120 4270 0 0 {name=l914 lab=vdda}
C {lab_pin.sym} 1120 4330 0 0 {name=l915 lab=ncp}
C {lab_pin.sym} 1120 4300 0 0 {name=l916 lab=vdda}
T {Mcb1: cascode gate line, a diode from vdda so that it follows vdda} 1040 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4300 0 0 {name=Mcb2 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4300 0 0 {name=l917 lab=nc}
C {lab_pin.sym} 1420 4270 0 0 {name=l918 lab=ncp}
C {lab_pin.sym} 1420 4330 0 0 {name=l919 lab=vss}
C {lab_pin.sym} 1420 4300 0 0 {name=l920 lab=vss}
T {Mcb2: 7.5 uA from the core into Mcb1} 1340 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4300 0 0 {name=Mkcp l=5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 4300 0 0 {name=l921 lab=ncp}
C {lab_pin.sym} 1720 4270 0 0 {name=l922 lab=vdda}
C {lab_pin.sym} 1720 4330 0 0 {name=l923 lab=vdda}
C {lab_pin.sym} 1720 4300 0 0 {name=l924 lab=vdda}
T {Mkcp: decouples the cascode gates to vdda, about 3 pF} 1640 4350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 4300 0 0 {name=Mv6c l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 4300 0 0 {name=l971 lab=ncp}
C {lab_pin.sym} 2320 4270 0 0 {name=l972 lab=nv6}
C {lab_pin.sym} 2320 4330 0 0 {name=l973 lab=nx}
C {lab_pin.sym} 2320 4300 0 0 {name=l974 lab=nv6}
T {Mv6c: cascode of Mv6, so that Mv6 and Mv7 see the same drain voltage and the loop does not move nga against vdda; its well on its source as Mfc} 2240 4350 0 0 0.2 0.2 {}
C {ipin.sym} 200 4100 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 350 4100 0 0 {name=p2 lab=b0}
C {ipin.sym} 500 4100 0 0 {name=p3 lab=b1}
C {ipin.sym} 650 4100 0 0 {name=p4 lab=b2}
C {ipin.sym} 800 4100 0 0 {name=p5 lab=b3}
C {ipin.sym} 950 4100 0 0 {name=p6 lab=b4}
C {ipin.sym} 1100 4220 0 0 {name=p23 lab=nrep}
C {opin.sym} 1100 4100 0 0 {name=p7 lab=vbn}
C {opin.sym} 1250 4100 0 0 {name=p8 lab=vbc}
C {opin.sym} 200 4160 0 0 {name=p9 lab=vbc0}
C {opin.sym} 350 4160 0 0 {name=p10 lab=vbc1}
C {opin.sym} 500 4160 0 0 {name=p11 lab=vbc2}
C {opin.sym} 650 4160 0 0 {name=p12 lab=vbc3}
C {opin.sym} 800 4160 0 0 {name=p13 lab=vbc4}
C {opin.sym} 950 4160 0 0 {name=p14 lab=vbp}
C {opin.sym} 1100 4160 0 0 {name=p15 lab=vbp0}
C {opin.sym} 1250 4160 0 0 {name=p16 lab=vbp1}
C {opin.sym} 200 4220 0 0 {name=p17 lab=vbp2}
C {opin.sym} 350 4220 0 0 {name=p18 lab=vbp3}
C {opin.sym} 500 4220 0 0 {name=p19 lab=vbp4}
C {iopin.sym} 650 4220 0 0 {name=p20 lab=ibcp}
C {iopin.sym} 800 4220 0 0 {name=p21 lab=vdda}
C {iopin.sym} 950 4220 0 0 {name=p22 lab=vss}
