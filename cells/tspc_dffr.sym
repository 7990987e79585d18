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
B 5 -102.5 -22.5 -97.5 -17.5 {name=d dir=in}
L 4 -100 -20 -80 -20 {}
T {d} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst dir=in}
L 4 -100 20 -80 20 {}
T {rst} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 -20 100 -20 {}
T {q} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 4 80 0 100 0 {}
T {qb} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=qearly dir=out}
L 4 80 20 100 20 {}
T {qearly} 75 16 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddd dir=inout}
L 7 0 -80 0 -60 {}
T {vddd} -10 -57 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} -8 45 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} 40 65 0 0 0.2 0.2 {}
