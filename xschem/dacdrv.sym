v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=di dir=in}
T {di} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=dq dir=in}
T {dq} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=ph1 dir=in}
T {ph1} -65 -36 0 0 0.2 0.2 {}
L 4 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=pi dir=out}
T {pi} 65 -76 0 1 0.2 0.2 {}
L 4 70 -50 90 -50 {}
B 5 87.5 -52.5 92.5 -47.5 {name=pib dir=out}
T {pib} 65 -56 0 1 0.2 0.2 {}
L 4 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=ni dir=out}
T {ni} 65 -36 0 1 0.2 0.2 {}
L 4 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=nib dir=out}
T {nib} 65 -16 0 1 0.2 0.2 {}
L 4 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=pq dir=out}
T {pq} 65 4 0 1 0.2 0.2 {}
L 4 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=pqb dir=out}
T {pqb} 65 24 0 1 0.2 0.2 {}
L 4 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=nq dir=out}
T {nq} 65 44 0 1 0.2 0.2 {}
L 4 70 70 90 70 {}
B 5 87.5 67.5 92.5 72.5 {name=nqb dir=out}
T {nqb} 65 64 0 1 0.2 0.2 {}
L 4 -20 -110 -20 -90 {}
B 5 -22.5 -112.5 -17.5 -107.5 {name=vddd dir=inout}
T {vddd} -28 -88 0 0 0.2 0.2 {}
L 4 -20 90 -20 110 {}
B 5 -22.5 107.5 -17.5 112.5 {name=vss dir=inout}
T {vss} -28 74 0 0 0.2 0.2 {}
T {@name} -65 -126 0 0 0.2 0.2 {}
T {@symname} 0 -126 0 0 0.2 0.2 {}
