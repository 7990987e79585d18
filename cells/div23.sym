v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=modin dir=in}
L 4 -100 0 -80 0 {}
T {modin} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p dir=in}
L 4 -100 20 -80 20 {}
T {p} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=fout dir=out}
L 4 80 -10 100 -10 {}
T {fout} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=modout dir=out}
L 4 80 10 100 10 {}
T {modout} 75 6 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddd dir=inout}
L 7 0 -80 0 -60 {}
T {vddd} -10 -57 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} -8 45 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} 40 65 0 0 0.2 0.2 {}
