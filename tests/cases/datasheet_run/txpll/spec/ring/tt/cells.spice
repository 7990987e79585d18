* The cells of bench ring
* vco, extracted by the project
* vco
.subckt vco vctrl b0 s1p s1n vdda vss
C0 s1p vss 5f
C1 s1n vss 5f
.ends vco

* c2c
.subckt c2c inp inn out vddd vss
XM1 out inp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends c2c
