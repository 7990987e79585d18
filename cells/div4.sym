v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=clk_r4 dir=out}
L 4 80 0 100 0 {}
T {clk_r4} 75 -4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vddd dir=inout}
L 7 0 -60 0 -40 {}
T {vddd} -10 -37 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 7 0 40 0 60 {}
T {vss} -8 25 0 0 0.2 0.2 {}
T {@symname} -75 -60 0 0 0.25 0.25 {}
T {@name} 40 45 0 0 0.2 0.2 {}
