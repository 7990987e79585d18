* vco, extracted and merged (test case)
.subckt vco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda vss
X0 s1n s4n x1_tail vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X1 x1_tail s4n s1n vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X2 s1p s4p x1_tail vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X3 x1_tail s4p s1p vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X4 s1n s1p x1_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X5 s1p s1n x1_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X6 x1_tail vbc x1_ntf vss sg13_lv_nmos w=26u l=0.26u ng=13 pre_layout=0
X7 s1p vbp vdda vdda sg13_lv_pmos w=6.5u l=0.26u ng=13 pre_layout=0
X8 s2n s1p x2_tail vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X9 x2_tail s1p s2n vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X10 s2p s1n x2_tail vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X11 x2_tail s1n s2p vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X12 s2n s2p x2_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X13 s2p s2n x2_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X14 x2_tail vbc x2_ntf vss sg13_lv_nmos w=26u l=0.26u ng=13 pre_layout=0
X15 s2p vbp vdda vdda sg13_lv_pmos w=6.5u l=0.26u ng=13 pre_layout=0
X16 s3n s2p x3_tail vss sg13_lv_nmos w=15.0u l=0.26u ng=9 pre_layout=0
X17 x3_tail s2p s3n vss sg13_lv_nmos w=15.0u l=0.26u ng=9 pre_layout=0
X18 s3p s2n x3_tail vss sg13_lv_nmos w=15.0u l=0.26u ng=9 pre_layout=0
X19 x3_tail s2n s3p vss sg13_lv_nmos w=15.0u l=0.26u ng=9 pre_layout=0
X20 s3n s3p x3_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X21 s3p s3n x3_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X22 x3_tail vbc x3_ntf vss sg13_lv_nmos w=26u l=0.26u ng=13 pre_layout=0
X23 s3p vbp vdda vdda sg13_lv_pmos w=6.5u l=0.26u ng=13 pre_layout=0
X24 s4n s3p x4_tail vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X25 x4_tail s3p s4n vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X26 s4p s3n x4_tail vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X27 x4_tail s3n s4p vss sg13_lv_nmos w=18.0u l=0.26u ng=9 pre_layout=0
X28 s4n s4p x4_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X29 s4p s4n x4_tail vss sg13_lv_nmos w=12u l=0.26u ng=6 pre_layout=0
X30 x4_tail vbc x4_ntf vss sg13_lv_nmos w=26u l=0.26u ng=13 pre_layout=0
X31 s4p vbp vdda vdda sg13_lv_pmos w=6.5u l=0.26u ng=13 pre_layout=0
X32 xbias_na xbias_nb xbias_nc vss sg13_lv_nmos w=20u l=0.5u ng=4 pre_layout=0
X33 xbias_nc xbias_nb xbias_na vss sg13_lv_nmos w=20u l=0.5u ng=4 pre_layout=0
X34 xbias_nge xbias_nx xbias_nvt vss sg13_lv_nmos w=10u l=1u ng=2 pre_layout=0
X35 xbias_nga vctrl xbias_nvt vss sg13_lv_nmos w=10u l=1u ng=2 pre_layout=0
X36 xbias_no1 nrep xbias_not vss sg13_lv_nmos w=5u l=0.5u ng=1 pre_layout=0
X37 xbias_nb xbias_nc vss vss sg13_lv_nmos w=4u l=2u ng=2 pre_layout=0
X90 vss vbn vss vss sg13_lv_nmos w=40u l=10u ng=8 pre_layout=0
X91 vbp0 b0 vbp vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
X92 vbn vctrl xbias_x vss sg13_lv_nmos w=1u l=0.13u ng=1 pre_layout=0
Cw0 s1p vss 1.2e-15
Cw2 s1p xbias_nb 0.4e-15
Cw3 xbias_na xbias_nb 0.5e-15
Cw4 s2n vbn 0.6e-15
Cw1 xbias_nb vss 3.1e-15
.ends vco
