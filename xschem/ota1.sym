v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 4 -60 -100 -60 100 80 0 -60 -100 {}
L 4 -100 -70 -60 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=in}
T {inp} -55 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -60 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inn dir=in}
T {inn} -55 -56 0 0 0.15 0.15 {}
L 4 40 -10 120 -10 {}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out}
T {outp} 45 -24 0 0 0.15 0.15 {}
L 4 40 10 120 10 {}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out}
T {outn} 45 -4 0 0 0.15 0.15 {}
L 4 -100 -30 -60 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=in}
T {vcm} -55 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -60 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ph1 dir=in}
T {ph1} -55 -16 0 0 0.15 0.15 {}
L 4 -100 10 -60 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ph1b dir=in}
T {ph1b} -55 4 0 0 0.15 0.15 {}
L 4 -100 30 -60 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ph2 dir=in}
T {ph2} -55 24 0 0 0.15 0.15 {}
L 4 -100 50 -60 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ph2b dir=in}
T {ph2b} -55 44 0 0 0.15 0.15 {}
L 4 -100 70 -60 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=ibias dir=in}
T {ibias} -55 64 0 0 0.15 0.15 {}
L 4 0 -120 0 -70 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
L 4 0 70 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@name} 10 -110 0 0 0.2 0.2 {}
T {@symname} -20 80 0 0 0.2 0.2 {}
