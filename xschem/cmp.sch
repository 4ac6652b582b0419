v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp.sch  StrongARM comparator with NAND SR latch} 0 -400 0 0 0.4 0.4 {}
T {clk high evaluates, clk low resets both latch nodes to vddd and the NAND latch holds q and qb} 0 -360 0 0 0.25 0.25 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -210 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -170 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -130 0 0 {name=p4 lab=q}
C {opin.sym} -600 -90 0 0 {name=p5 lab=qb}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=vddd}
C {iopin.sym} -600 -10 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 600 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 630 0 1 {name=l4 lab=vss}
T {tail, sets the regeneration current} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M2 L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 20 450 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l7 lab=dn}
C {lab_pin.sym} 20 480 0 1 {name=l8 lab=tail}
T {input pair, wide for gain and low offset} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M3 L=0.18 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 420 450 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 420 0 1 {name=l11 lab=dp}
C {lab_pin.sym} 420 480 0 1 {name=l12 lab=tail}
T {matched to M2} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=dn}
T {latch nfet, minimum length for speed} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 420 300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 420 330 0 1 {name=l20 lab=dp}
T {matched to M4} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 20 150 0 1 {name=l22 lab=vddd}
C {lab_pin.sym} 20 120 0 1 {name=l23 lab=vddd}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=outn}
T {latch pfet} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 420 150 0 1 {name=l26 lab=vddd}
C {lab_pin.sym} 420 120 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} 420 180 0 1 {name=l28 lab=outp}
T {matched to M6} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 820 150 0 1 {name=l30 lab=vddd}
C {lab_pin.sym} 820 120 0 1 {name=l31 lab=vddd}
C {lab_pin.sym} 820 180 0 1 {name=l32 lab=outn}
T {reset, small to limit kickback} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 1220 150 0 1 {name=l34 lab=vddd}
C {lab_pin.sym} 1220 120 0 1 {name=l35 lab=vddd}
C {lab_pin.sym} 1220 180 0 1 {name=l36 lab=outp}
T {matched to M8} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 820 400 0 1 {name=l38 lab=vddd}
C {lab_pin.sym} 820 370 0 1 {name=l39 lab=vddd}
C {lab_pin.sym} 820 430 0 1 {name=l40 lab=dn}
T {resets the pair drains, removes memory} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1220 400 0 1 {name=l42 lab=vddd}
C {lab_pin.sym} 1220 370 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 1220 430 0 1 {name=l44 lab=dp}
T {matched to M10} 1260 390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1700 150 0 0 {name=x3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 150 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1740 150 0 1 {name=l46 lab=sn}
T {same load on both latch nodes whatever the held state, to avoid hysteresis from the NAND Miller capacitance} 1770 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1700 350 0 0 {name=x4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 350 0 0 {name=l47 lab=outp}
C {lab_pin.sym} 1740 350 0 1 {name=l48 lab=rn}
C {sky130_stdcells/inv_2.sym} 2000 150 0 0 {name=x5 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 150 0 0 {name=l49 lab=sn}
C {lab_pin.sym} 2040 150 0 1 {name=l50 lab=sb}
C {sky130_stdcells/inv_2.sym} 2000 350 0 0 {name=x6 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 350 0 0 {name=l51 lab=rn}
C {lab_pin.sym} 2040 350 0 1 {name=l52 lab=rb}
C {sky130_stdcells/nand2_2.sym} 2300 150 0 0 {name=x1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2240 130 0 0 {name=l53 lab=sb}
C {lab_pin.sym} 2240 170 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 2360 150 0 1 {name=l55 lab=q}
T {set side, drives buf_2 and 50 fF} 2370 100 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 2300 350 0 0 {name=x2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2240 330 0 0 {name=l56 lab=rb}
C {lab_pin.sym} 2240 370 0 0 {name=l57 lab=q}
C {lab_pin.sym} 2360 350 0 1 {name=l58 lab=qb}
T {reset side} 2370 300 0 0 0.2 0.2 {}
