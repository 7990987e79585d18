v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vctrl dir=inout}
T {vctrl} 75 -6 0 1 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vc_preset dir=in}
T {vc_preset} -75 -6 0 0 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vddc dir=inout}
T {vddc} 4 -35 0 0 0.2 0.2 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 4 23 0 0 0.2 0.2 {}
T {@symname} -80 -84 0 0 0.3 0.3 {}
T {@name} 80 -64 0 1 0.2 0.2 {}
