v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -75 -26 0 0 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vddd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -78 0 1 0.2 0.2 {}
