v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -100 70 -100 70 100 -70 100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=clk dir=in}
T {clk} -65 -86 0 0 0.2 0.2 {}
L 4 70 -80 90 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=ph1 dir=out}
T {ph1} 65 -86 0 1 0.2 0.2 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=ph1b dir=out}
T {ph1b} 65 -66 0 1 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=ph1e dir=out}
T {ph1e} 65 -46 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ph1eb dir=out}
T {ph1eb} 65 -26 0 1 0.2 0.2 {}
L 4 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=ph2 dir=out}
T {ph2} 65 -6 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=ph2b dir=out}
T {ph2b} 65 14 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=ph2e dir=out}
T {ph2e} 65 34 0 1 0.2 0.2 {}
L 4 70 60 90 60 {}
B 5 87.5 57.5 92.5 62.5 {name=ph2eb dir=out}
T {ph2eb} 65 54 0 1 0.2 0.2 {}
L 4 70 80 90 80 {}
B 5 87.5 77.5 92.5 82.5 {name=cmpclk dir=out}
T {cmpclk} 65 74 0 1 0.2 0.2 {}
L 4 -20 -120 -20 -100 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vddd dir=inout}
T {vddd} -28 -98 0 0 0.2 0.2 {}
L 4 -20 100 -20 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
T {vss} -28 84 0 0 0.2 0.2 {}
T {@name} -65 -136 0 0 0.2 0.2 {}
T {@symname} 0 -136 0 0 0.2 0.2 {}
