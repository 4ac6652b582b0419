v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=t dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=b dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=vcm dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vdda dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=bit0 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bit1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bit2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=bit3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=bit4 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=bitb0 dir=in}
B 5 77.5 17.5 82.5 22.5 {name=bitb1 dir=in}
B 5 77.5 37.5 82.5 42.5 {name=bitb2 dir=in}
B 5 77.5 57.5 82.5 62.5 {name=bitb3 dir=in}
B 5 77.5 77.5 82.5 82.5 {name=bitb4 dir=in}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
