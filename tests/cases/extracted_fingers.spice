* pair, extracted by Magic
.subckt pair outp outn inp inn tail vdda vss
X0 outn inp tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=2u l=0.26u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.2p ps=1.4u w=2u l=0.26u pre_layout=0
X2 outn inp tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=2u l=0.26u pre_layout=0
X3 outp inn tail vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=2u l=0.26u pre_layout=0
X4 outp vdda vdda vdda sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.26u pre_layout=0
X5 outp vdda vdda vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1u
+ l=0.26u pre_layout=0
X6 tail vss vss rppd w=0.5u l=4u
Cw0 outp outn 1.5e-15
Cw1 outn vss 2.25e-15
.ends pair
