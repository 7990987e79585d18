* The cells of bench pump
* cp
.subckt cp up dn vctrl vddc vss
XM1 vctrl dn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends cp
