v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch  Constant-gm reference, four 10 uA outputs} 0 -400 0 0 0.4 0.4 {}
T {Beta multiplier with K = 4, 5 uA per core branch, long-channel pfet mirrors doubled at the outputs} 0 -360 0 0 0.25 0.25 {}
T {Start-up pulls pb low while nb is off, then its detector turns it fully off} 0 -330 0 0 0.25 0.25 {}
C {opin.sym} -600 -250 0 0 {name=p1 lab=ib1}
C {opin.sym} -600 -210 0 0 {name=p2 lab=ib2}
C {opin.sym} -600 -170 0 0 {name=p3 lab=ib3}
C {opin.sym} -600 -130 0 0 {name=p4 lab=ib4}
C {iopin.sym} -600 -90 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=nb}
T {core mirror, long for matching to the outputs} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=pb}
T {matched to M1} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=vss}
T {unit nfet of the beta multiplier} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 420 200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 420 230 0 1 {name=l16 lab=rs}
T {one of four units, K = 4} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 720 200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 720 170 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 720 230 0 1 {name=l20 lab=rs}
T {K unit} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 1020 200 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1020 170 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 1020 230 0 1 {name=l24 lab=rs}
T {K unit} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1320 200 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1320 170 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 1320 230 0 1 {name=l28 lab=rs}
T {K unit} 1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R1 W=1 L=42.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 0 {name=l29 lab=rs}
C {lab_pin.sym} 400 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=vss}
T {sets gm = 1 / R of the unit nfet} 440 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M8 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1720 0 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 1720 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1720 30 0 1 {name=l35 lab=ib1}
T {twice M2, long channel keeps the current within 2 %} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M9 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 2020 0 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 2020 -30 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=ib2}
T {matched to M8} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M10 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 2320 0 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 2320 -30 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 2320 30 0 1 {name=l43 lab=ib3}
T {matched to M8} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M11 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l44 lab=pb}
C {lab_pin.sym} 2620 0 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 2620 -30 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 2620 30 0 1 {name=l47 lab=ib4}
T {matched to M8} 2660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=sm}
T {weak pull-up of the detector} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M13 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 20 720 0 1 {name=l54 lab=sm}
C {lab_pin.sym} 20 780 0 1 {name=l55 lab=su}
T {stacked with M12 for under 1 uA} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 420 700 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 420 670 0 1 {name=l58 lab=su}
C {lab_pin.sym} 420 730 0 1 {name=l59 lab=vss}
T {detector, on once nb rises} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M15 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l60 lab=su}
C {lab_pin.sym} 820 700 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 670 0 1 {name=l62 lab=pb}
C {lab_pin.sym} 820 730 0 1 {name=l63 lab=vss}
T {kick, pulls pb low while the core is off} 860 690 0 0 0.2 0.2 {}
