v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -40 70 -40 70 40 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inp dir=in}
T {inp} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=inn dir=in}
T {inn} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=clk dir=in}
T {clk} -65 14 0 0 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=q dir=out}
T {q} 65 -26 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=qb dir=out}
T {qb} 65 -6 0 1 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vddd dir=inout}
T {vddd} -28 -38 0 0 0.2 0.2 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
T {vss} -28 24 0 0 0.2 0.2 {}
T {@name} -65 -76 0 0 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.2 0.2 {}
