v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRESET DIVIDER} -560 -480 0 0 0.25 0.25 {}
T {PRESET GATE} 180 -480 0 0 0.25 0.25 {}
T {R AND C1, C2} 840 -480 0 0 0.25 0.25 {}
T {The divider draws 20 uA only while vc_preset is high. Off, vmid floats, so the open gates have no DC path to leak through.} -760 380 0 0 0.25 0.25 {}
T {rppd 0.5u x 70.62u: 36.0 kOhm (260 Ohm/sq on w + 12 nm, 140 Ohm heads)} 1530 -135 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1380 -130 0 0 {name=R1 w=0.5e-6 l=70.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {C1 half, 73.2u x 73.2u: 8.05 pF at 1.5 fF/um2 and 40 aF/um edge} 1160 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -30 0 0 {name=C1A model=cap_cmim w=73.2e-6 l=73.2e-6 m=1 spiceprefix=X}
T {C1 half, 8.05 pF (one MIM is at most 5625 um2)} 1640 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1520 -30 0 0 {name=C1B model=cap_cmim w=73.2e-6 l=73.2e-6 m=1 spiceprefix=X}
T {14u x 14u: 0.30 pF with the junctions on vctrl; the pole sits near 15 times the crossover of the quiet ring, whose lower k and slower vctrl path left 53 deg at ss with 0.55 pF} 860 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 -170 0 0 {name=C2 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {rppd 0.5u x 58.8u: 30.0 kOhm, 15 kOhm source for a 1.1 us preset} -140 -5 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RT w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {rppd 0.5u x 58.8u: 30.0 kOhm} -140 115 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -300 120 0 0 {name=RB w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {divider enable, 400 Ohm, 1.3% of a leg} -160 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -90 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {divider enable, matches MT} -160 205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 210 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset gate, 1.5 kOhm at mid-rail beside 36 kOhm} 200 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {preset gate, PMOS half} 470 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 2 0 {name=MGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static level, minimum} -780 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 120 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static level, minimum} -780 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {C1 preset gate, as MGN. It presets vz straight from the divider, so that C1 does not charge through R (1.1 us at tt instead of 3.5 us).} 740 -95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 1 {name=MGN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {C1 preset gate, PMOS half} 700 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 2 1 {name=MGP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -50 0 1 {name=l1 lab=vddc}
C {lab_pin.sym} -580 170 0 1 {name=l2 lab=vss}
C {lab_wire.sym} -500 -90 0 1 {name=l3 lab=vc_presetb}
C {lab_pin.sym} -280 -140 0 1 {name=l4 lab=vddc}
C {lab_pin.sym} -280 260 0 1 {name=l5 lab=vss}
C {lab_wire.sym} -300 -40 0 0 {name=l6 lab=vtop}
C {lab_wire.sym} -300 170 0 0 {name=l7 lab=vbot}
C {lab_wire.sym} 0 60 0 0 {name=l8 lab=vmid}
C {lab_pin.sym} 340 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=vddc}
C {lab_pin.sym} 840 0 0 1 {name=l11 lab=vddc}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 840 -120 0 0 {name=l13 lab=vss}
C {lab_wire.sym} 1280 -60 0 0 {name=l14 lab=vz}
C {lab_pin.sym} 1200 20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 20 0 0 {name=l16 lab=vss}
C {iopin.sym} 1720 -200 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -760 60 0 0 {name=p2 lab=vc_preset}
C {iopin.sym} -760 -420 0 0 {name=p3 lab=vddc}
C {iopin.sym} -760 -390 0 0 {name=p4 lab=vss}
N -600 0 -580 0 {}
N -580 0 -580 -50 {}
N -580 -50 -600 -50 {}
N -600 -30 -600 -50 {}
N -600 120 -580 120 {}
N -580 120 -580 170 {}
N -580 170 -600 170 {}
N -600 150 -600 170 {}
N -760 60 -640 60 {}
N -640 0 -640 60 {}
N -640 60 -640 120 {}
N -600 30 -600 60 {}
N -600 60 -600 90 {}
N -600 60 -520 60 {}
N -520 60 -520 -90 {}
N -520 -90 -520 -300 {}
N -520 -300 650 -300 {}
N -300 -90 -280 -90 {}
N -280 -90 -280 -140 {}
N -280 -140 -300 -140 {}
N -300 -120 -300 -140 {}
N -300 210 -280 210 {}
N -280 210 -280 260 {}
N -280 260 -300 260 {}
N -300 240 -300 260 {}
N -520 -90 -340 -90 {}
N -300 -60 -300 -40 {}
N -300 -40 -300 -30 {}
N -300 30 -300 60 {}
N -300 60 -300 90 {}
N -300 150 -300 170 {}
N -300 170 -300 180 {}
N -640 120 -640 300 {}
N -640 300 -380 300 {}
N -380 300 180 300 {}
N 180 300 1120 300 {}
N -380 300 -380 210 {}
N -380 210 -340 210 {}
N 180 300 180 0 {}
N 180 0 200 0 {}
N 1120 300 1120 0 {}
N 1120 0 1100 0 {}
N 600 0 650 0 {}
N 650 0 700 0 {}
N 650 -300 650 0 {}
N 240 30 240 60 {}
N 240 60 560 60 {}
N 560 60 740 60 {}
N 740 60 1060 60 {}
N 1060 60 1060 30 {}
N 560 30 560 60 {}
N 740 30 740 60 {}
N -300 60 240 60 {}
N 240 0 340 0 {}
N 560 0 460 0 {}
N 740 0 840 0 {}
N 1060 0 960 0 {}
N 240 -30 240 -60 {}
N 240 -60 400 -60 {}
N 400 -60 560 -60 {}
N 560 -60 560 -30 {}
N 740 -30 740 -60 {}
N 740 -60 1060 -60 {}
N 1060 -60 1060 -30 {}
N 400 -60 400 -200 {}
N 400 -200 840 -200 {}
N 840 -200 1380 -200 {}
N 1380 -200 1720 -200 {}
N 840 -140 840 -120 {}
N 1380 -200 1380 -160 {}
N 1380 -100 1380 -60 {}
N 1060 -60 1200 -60 {}
N 1200 -60 1380 -60 {}
N 1380 -60 1520 -60 {}
N 1200 0 1200 20 {}
N 1520 0 1520 20 {}
