v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R AND C1, C2} -200 -80 0 0 0.25 0.25 {}
T {PRESET DIVIDER} -200 140 0 0 0.25 0.25 {}
T {PRESET GATE} -200 360 0 0 0.25 0.25 {}
T {The divider draws 20 uA only while vc_preset is high. Off, vmid floats, so the open gates have no DC path to leak through.} -200 620 0 0 0.25 0.25 {}
T {rppd 0.5u x 70.62u: 36.0 kOhm (260 Ohm/sq on w + 12 nm, 140 Ohm heads)} 60 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=70.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vz}
T {C1 half, 73.2u x 73.2u: 8.05 pF at 1.5 fF/um2 and 40 aF/um edge} 420 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1A model=cap_cmim w=73.2e-6 l=73.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l3 lab=vz}
C {lab_pin.sym} 360 30 0 0 {name=l4 lab=vss}
T {C1 half, 8.05 pF (one MIM is at most 5625 um2)} 780 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1B model=cap_cmim w=73.2e-6 l=73.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=vz}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=vss}
T {14u x 14u: 0.30 pF with the junctions on vctrl; the pole sits near 15 times the crossover of the quiet ring, whose lower k and slower vctrl path left 53 deg at ss with 0.55 pF} 1140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C2 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 1080 30 0 0 {name=l8 lab=vss}
T {rppd 0.5u x 58.8u: 30.0 kOhm, 15 kOhm source for a 1.1 us preset} 60 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RT w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=vtop}
C {lab_pin.sym} 0 250 0 0 {name=l10 lab=vmid}
T {rppd 0.5u x 58.8u: 30.0 kOhm} 420 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=RB w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 190 0 0 {name=l11 lab=vmid}
C {lab_pin.sym} 360 250 0 0 {name=l12 lab=vbot}
T {divider enable, 400 Ohm, 1.3% of a leg} 780 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=l13 lab=vc_presetb}
C {lab_pin.sym} 740 250 0 0 {name=l14 lab=vtop}
C {lab_pin.sym} 740 190 0 0 {name=l15 lab=vddc}
C {lab_pin.sym} 740 220 0 0 {name=l16 lab=vddc}
T {divider enable, matches MT} 1140 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 220 0 0 {name=l17 lab=vc_preset}
C {lab_pin.sym} 1100 190 0 0 {name=l18 lab=vbot}
C {lab_pin.sym} 1100 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l20 lab=vss}
T {preset gate, 1.5 kOhm at mid-rail beside 36 kOhm} 60 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l21 lab=vc_preset}
C {lab_pin.sym} 20 410 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 20 470 0 0 {name=l23 lab=vmid}
C {lab_pin.sym} 20 440 0 0 {name=l24 lab=vss}
T {preset gate, PMOS half} 420 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 440 0 0 {name=MGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 440 0 0 {name=l25 lab=vc_presetb}
C {lab_pin.sym} 380 470 0 0 {name=l26 lab=vctrl}
C {lab_pin.sym} 380 410 0 0 {name=l27 lab=vmid}
C {lab_pin.sym} 380 440 0 0 {name=l28 lab=vddc}
T {static level, minimum} 780 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 440 0 0 {name=l29 lab=vc_preset}
C {lab_pin.sym} 740 410 0 0 {name=l30 lab=vc_presetb}
C {lab_pin.sym} 740 470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l32 lab=vss}
T {static level, minimum} 1140 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 440 0 0 {name=l33 lab=vc_preset}
C {lab_pin.sym} 1100 470 0 0 {name=l34 lab=vc_presetb}
C {lab_pin.sym} 1100 410 0 0 {name=l35 lab=vddc}
C {lab_pin.sym} 1100 440 0 0 {name=l36 lab=vddc}
T {C1 preset gate, as MGN. It presets vz straight from the divider, so that C1 does not charge through R (1.1 us at tt instead of 3.5 us).} 60 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MGN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l37 lab=vc_preset}
C {lab_pin.sym} 20 730 0 0 {name=l38 lab=vz}
C {lab_pin.sym} 20 790 0 0 {name=l39 lab=vmid}
C {lab_pin.sym} 20 760 0 0 {name=l40 lab=vss}
T {C1 preset gate, PMOS half} 420 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 760 0 0 {name=MGP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 760 0 0 {name=l41 lab=vc_presetb}
C {lab_pin.sym} 380 790 0 0 {name=l42 lab=vz}
C {lab_pin.sym} 380 730 0 0 {name=l43 lab=vmid}
C {lab_pin.sym} 380 760 0 0 {name=l44 lab=vddc}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=vc_preset}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vddc}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vss}
