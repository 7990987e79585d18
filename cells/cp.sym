v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=up dir=in}
T {up} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=upb dir=in}
T {upb} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=dn dir=in}
T {dn} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dnb dir=in}
T {dnb} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=cp_en dir=in}
T {cp_en} -75 24 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ibcp dir=inout}
T {ibcp} -75 44 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
T {vctrl} 75 -6 0 1 0.2 0.2 {}
L 7 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vddc dir=inout}
T {vddc} 4 -65 0 0 0.2 0.2 {}
L 7 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vss} 4 53 0 0 0.2 0.2 {}
T {@symname} -80 -114 0 0 0.3 0.3 {}
T {@name} 80 -94 0 1 0.2 0.2 {}
