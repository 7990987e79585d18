* The cells of bench supply
* vco, extracted by the project
* vco
.subckt vco vctrl b0 s1p s1n vdda vss
C0 s1p vss 5f
C1 s1n vss 5f
.ends vco
