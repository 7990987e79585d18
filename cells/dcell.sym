v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -60 80 -60 100 {}
L 4 -40 80 -40 100 {}
L 4 -20 80 -20 100 {}
L 4 0 80 0 100 {}
L 4 20 80 20 100 {}
L 4 40 80 40 100 {}
L 4 60 80 60 100 {}
L 4 -40 -100 -40 -80 {}
L 4 -20 -100 -20 -80 {}
L 4 0 -100 0 -80 {}
L 4 20 -100 20 -80 {}
L 4 40 -100 40 -80 {}
L 4 60 -100 60 -80 {}
L 4 -100 -100 -100 -80 {}
L 4 -100 80 -100 100 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inp dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=inn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=vbn dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=vbc dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=vbc0 dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vbc1 dir=in}
B 5 17.5 97.5 22.5 102.5 {name=vbc2 dir=in}
B 5 37.5 97.5 42.5 102.5 {name=vbc3 dir=in}
B 5 57.5 97.5 62.5 102.5 {name=vbc4 dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vbp dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vbp0 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vbp1 dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=vbp2 dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=vbp3 dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=vbp4 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vdda dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
T {inp} -115 -26 0 0 0.2 0.2 {}
T {inn} -115 14 0 0 0.2 0.2 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
T {outn} 115 14 0 1 0.2 0.2 {}
T {vbn} -66 75 3 0 0.2 0.2 {}
T {vbc} -46 75 3 0 0.2 0.2 {}
T {vbc0} -26 75 3 0 0.2 0.2 {}
T {vbc1} -6 75 3 0 0.2 0.2 {}
T {vbc2} 14 75 3 0 0.2 0.2 {}
T {vbc3} 34 75 3 0 0.2 0.2 {}
T {vbc4} 54 75 3 0 0.2 0.2 {}
T {vbp} -46 -75 3 1 0.2 0.2 {}
T {vbp0} -26 -75 3 1 0.2 0.2 {}
T {vbp1} -6 -75 3 1 0.2 0.2 {}
T {vbp2} 14 -75 3 1 0.2 0.2 {}
T {vbp3} 34 -75 3 1 0.2 0.2 {}
T {vbp4} 54 -75 3 1 0.2 0.2 {}
T {vdda} -106 -75 3 1 0.2 0.2 {}
T {vss} -106 75 3 0 0.2 0.2 {}
T {@symname} -25 -12 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
