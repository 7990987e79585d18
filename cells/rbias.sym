v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -160 130 -160 {}
L 4 130 -160 130 160 {}
L 4 130 160 -130 160 {}
L 4 -130 160 -130 -160 {}
T {@symname} -32 -6 0 0 0.3 0.3 {}
T {@name} 135 -182 0 0 0.2 0.2 {}
L 4 -150 -140 -130 -140 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=vctrl dir=in}
T {vctrl} -125 -144 0 0 0.2 0.2 {}
L 4 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=b0 dir=in}
T {b0} -125 -104 0 0 0.2 0.2 {}
L 4 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=b1 dir=in}
T {b1} -125 -84 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=b2 dir=in}
T {b2} -125 -64 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=b3 dir=in}
T {b3} -125 -44 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=b4 dir=in}
T {b4} -125 -24 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=nrep dir=in}
T {nrep} -125 16 0 0 0.2 0.2 {}
L 4 130 -140 150 -140 {}
B 5 147.5 -142.5 152.5 -137.5 {name=vbn dir=out}
T {vbn} 125 -144 0 1 0.2 0.2 {}
L 4 130 -120 150 -120 {}
B 5 147.5 -122.5 152.5 -117.5 {name=vbc dir=out}
T {vbc} 125 -124 0 1 0.2 0.2 {}
L 4 130 -100 150 -100 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vbc0 dir=out}
T {vbc0} 125 -104 0 1 0.2 0.2 {}
L 4 130 -80 150 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vbc1 dir=out}
T {vbc1} 125 -84 0 1 0.2 0.2 {}
L 4 130 -60 150 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vbc2 dir=out}
T {vbc2} 125 -64 0 1 0.2 0.2 {}
L 4 130 -40 150 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vbc3 dir=out}
T {vbc3} 125 -44 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vbc4 dir=out}
T {vbc4} 125 -24 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=vbp dir=out}
T {vbp} 125 -4 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=vbp0 dir=out}
T {vbp0} 125 16 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vbp1 dir=out}
T {vbp1} 125 36 0 1 0.2 0.2 {}
L 4 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=vbp2 dir=out}
T {vbp2} 125 56 0 1 0.2 0.2 {}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=vbp3 dir=out}
T {vbp3} 125 76 0 1 0.2 0.2 {}
L 4 130 100 150 100 {}
B 5 147.5 97.5 152.5 102.5 {name=vbp4 dir=out}
T {vbp4} 125 96 0 1 0.2 0.2 {}
L 4 130 140 150 140 {}
B 5 147.5 137.5 152.5 142.5 {name=ibcp dir=inout}
T {ibcp} 125 136 0 1 0.2 0.2 {}
L 4 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdda dir=inout}
T {vdda} 5 -158 0 0 0.2 0.2 {}
L 4 0 160 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {vss} 5 146 0 0 0.2 0.2 {}
