v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 0 20 0 {}
L 4 0 -20 0 -10 {}
L 4 0 10 0 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=clk dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=clkb dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=well dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vdda dir=inout}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
T {@name} 5 -30 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.2 0.2 {}
