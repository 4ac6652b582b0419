v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=ib1 dir=out}
T {ib1} 65 -36 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=ib2 dir=out}
T {ib2} 65 -16 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=ib3 dir=out}
T {ib3} 65 4 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=ib4 dir=out}
T {ib4} 65 24 0 1 0.2 0.2 {}
L 4 -20 -70 -20 -50 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdda dir=inout}
T {vdda} -28 -48 0 0 0.2 0.2 {}
L 4 -20 50 -20 70 {}
B 5 -22.5 67.5 -17.5 72.5 {name=vss dir=inout}
T {vss} -28 34 0 0 0.2 0.2 {}
T {@name} -65 -86 0 0 0.2 0.2 {}
T {@symname} 0 -86 0 0 0.2 0.2 {}
