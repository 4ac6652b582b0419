v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swtg8.sch  Mid-rail transmission gate, 8 units} 0 -300 0 0 0.4 0.4 {}
T {LVT pair, nfet body on its own p-well (tied to VCM by the user) so it conducts at 0.9 V at ss_cold} 0 -260 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 20 0 0 {name=p4 lab=clkb}
C {iopin.sym} -300 60 0 0 {name=p5 lab=well}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8 fingers of the 2 um unit} 40 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=well}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pfet four times the nfet width: it carries the upper half of the range; L 0.35 is the LVT pfet minimum} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=b}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdda}
