v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1.sch  Stage-1 integrator OTA, class-AB output} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -20 0 0 {name=p3 lab=outp}
C {opin.sym} -300 20 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 100 0 0 {name=p6 lab=ph1}
C {ipin.sym} -300 140 0 0 {name=p7 lab=ph1b}
C {ipin.sym} -300 180 0 0 {name=p8 lab=ph2}
C {ipin.sym} -300 220 0 0 {name=p9 lab=ph2b}
C {ipin.sym} -300 260 0 0 {name=p10 lab=ibias}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vdda}
C {iopin.sym} -300 340 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {ibias diode, 10 uA, L 1 for a quiet mirror} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vss}
T {10 uA into the PMOS reference} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPB1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=vdda}
T {PMOS reference, same density as MP3} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l13 lab=vbcp}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 220 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l16 lab=vss}
T {10 uA for the PMOS cascode bias} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MPB2 L=0.6 W=0.85 nf=1 mult=1 ad=0.246 as=0.246 pd=2.28 ps=2.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 180 800 0 0 {name=l18 lab=vbcp}
C {lab_pin.sym} 220 830 0 0 {name=l19 lab=vbcp}
C {lab_pin.sym} 220 800 0 0 {name=l20 lab=vdda}
T {weak diode, keeps MP3 and MP5 out of triode from ss_cold to ff_hot} 260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MPB3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 180 1000 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 220 1030 0 0 {name=l23 lab=vbcn}
C {lab_pin.sym} 220 1000 0 0 {name=l24 lab=vdda}
T {10 uA for the NMOS cascode bias} 260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MNB3 L=3.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l25 lab=vbcn}
C {lab_pin.sym} 180 1200 0 0 {name=l26 lab=vbcn}
C {lab_pin.sym} 220 1230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l28 lab=vss}
T {weak diode, sets sink drains near 0.3 V} 260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MB4 L=1 W=16 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l29 lab=vbpo}
C {lab_pin.sym} 180 1400 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 220 1430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l32 lab=vss}
T {80 uA into the output PMOS replica: the output stage's current, 10x, sets the phase-1 margin at ff, 1.98 V, -40 C} 260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MPB4 L=0.15 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 180 1600 0 0 {name=l34 lab=vbpo}
C {lab_pin.sym} 220 1630 0 0 {name=l35 lab=vbpo}
C {lab_pin.sym} 220 1600 0 0 {name=l36 lab=vdda}
T {replica, four fingers of MPO} 260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPB5 L=1 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 180 1800 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 220 1830 0 0 {name=l39 lab=vbno}
C {lab_pin.sym} 220 1800 0 0 {name=l40 lab=vdda}
T {80 uA into the output NMOS replica, as MB4} 260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNB5 L=0.25 W=6 nf=4 mult=1 ad=0.87 as=1.305 pd=7.16 ps=10.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=vbno}
C {lab_pin.sym} 580 0 0 0 {name=l42 lab=vbno}
C {lab_pin.sym} 620 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l44 lab=vss}
T {replica, four fingers of MNO} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPB6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=vcmb}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdda}
T {10 uA into the CMFB replica} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNB6 L=1.5 W=3.2 nf=1 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=vcmb}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=vcmb}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=vss}
T {replica of MC at 1/15, its finger in the same width bin as MC's} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MT L=1 W=56 nf=28 mult=1 ad=8.12 as=8.7 pd=64.12 ps=68.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 620 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l56 lab=vss}
T {tail 280 uA, 2 um fingers like MB0, long for low noise} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=M1 L=0.3 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=foldp}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=vss}
T {LVT pair, gm1 sets the phase-2 crossover} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=M2 L=0.3 W=60 nf=6 mult=1 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l61 lab=foldn}
C {lab_pin.sym} 580 1000 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 620 1030 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 620 1000 0 0 {name=l64 lab=vss}
T {LVT pair, gm1 sets the phase-2 crossover} 660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP3 L=1 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 580 1200 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 620 1230 0 0 {name=l67 lab=foldp}
C {lab_pin.sym} 620 1200 0 0 {name=l68 lab=vdda}
T {fixed fold source 80 uA, under the 100 uA sink, so the CMFB can pull o1p down with the pair off; 8 um fingers like MPB1, long for low noise} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MP4 L=1 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 580 1400 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 620 1430 0 0 {name=l71 lab=foldn}
C {lab_pin.sym} 620 1400 0 0 {name=l72 lab=vdda}
T {fixed fold source 80 uA, under the 100 uA sink, so the CMFB can pull o1n down with the pair off; 8 um fingers like MPB1, long for low noise} 660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MP3C L=0.5 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 580 1600 0 0 {name=l74 lab=cmg}
C {lab_pin.sym} 620 1630 0 0 {name=l75 lab=foldp}
C {lab_pin.sym} 620 1600 0 0 {name=l76 lab=vdda}
T {CMFB share of the fold current, 160 uA, more than half the tail: the CM loop keeps control with the pair off} 660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MP4C L=0.5 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 580 1800 0 0 {name=l78 lab=cmg}
C {lab_pin.sym} 620 1830 0 0 {name=l79 lab=foldn}
C {lab_pin.sym} 620 1800 0 0 {name=l80 lab=vdda}
T {CMFB share of the fold current, 160 uA, more than half the tail: the CM loop keeps control with the pair off} 660 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPD L=0.5 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 980 0 0 0 {name=l82 lab=cmg}
C {lab_pin.sym} 1020 30 0 0 {name=l83 lab=cmg}
C {lab_pin.sym} 1020 0 0 0 {name=l84 lab=vdda}
T {CMFB diode, 1:1 with MP3C, so the pole of its gate stays high} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MC L=1.5 W=48 nf=10 mult=1 ad=6.96 as=8.352 pd=50.9 ps=61.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l85 lab=cmg}
C {lab_pin.sym} 980 200 0 0 {name=l86 lab=cmc}
C {lab_pin.sym} 1020 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l88 lab=vss}
T {CMFB transconductor, 150 uA; long, so its gate divides the CM sense and the CM crossover stays near 75 MHz at ff_hot} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MP5 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l89 lab=foldp}
C {lab_pin.sym} 980 400 0 0 {name=l90 lab=vbcp}
C {lab_pin.sym} 1020 430 0 0 {name=l91 lab=o1p}
C {lab_pin.sym} 1020 400 0 0 {name=l92 lab=vdda}
T {PMOS cascode, wide for a low Vdsat at ff_hot} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MP6 L=0.5 W=40 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=foldn}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=vbcp}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=o1n}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=vdda}
T {PMOS cascode, wide for a low Vdsat at ff_hot} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN7 L=0.3 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l97 lab=o1p}
C {lab_pin.sym} 980 800 0 0 {name=l98 lab=vbcn}
C {lab_pin.sym} 1020 830 0 0 {name=l99 lab=snkp}
C {lab_pin.sym} 1020 800 0 0 {name=l100 lab=vss}
T {NMOS cascode} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN8 L=0.3 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l101 lab=o1n}
C {lab_pin.sym} 980 1000 0 0 {name=l102 lab=vbcn}
C {lab_pin.sym} 1020 1030 0 0 {name=l103 lab=snkn}
C {lab_pin.sym} 1020 1000 0 0 {name=l104 lab=vss}
T {NMOS cascode} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MN9 L=1 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=snkp}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=ibias}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=vss}
T {sink, 2 um fingers like MB0, long for low noise} 1060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MN10 L=1 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l109 lab=snkn}
C {lab_pin.sym} 980 1400 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} 1020 1430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l112 lab=vss}
T {sink, 2 um fingers like MB0, long for low noise} 1060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPO1 L=0.15 W=80 nf=40 mult=1 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 980 1600 0 0 {name=l114 lab=o1p}
C {lab_pin.sym} 1020 1630 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 1020 1600 0 0 {name=l116 lab=vdda}
T {output PMOS on the first stage, fingers match the replica} 1060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MNO1 L=0.25 W=60 nf=40 mult=1 ad=8.7 as=9.135 pd=71.6 ps=75.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 980 1800 0 0 {name=l118 lab=ngp}
C {lab_pin.sym} 1020 1830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l120 lab=vss}
T {output NMOS behind the level shift, fingers match the replica} 1060 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPO2 L=0.15 W=80 nf=40 mult=1 ad=11.6 as=12.18 pd=91.6 ps=96.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 1380 0 0 0 {name=l122 lab=o1n}
C {lab_pin.sym} 1420 30 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 1420 0 0 0 {name=l124 lab=vdda}
T {output PMOS on the first stage, fingers match the replica} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNO2 L=0.25 W=60 nf=40 mult=1 ad=8.7 as=9.135 pd=71.6 ps=75.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l125 lab=outn}
C {lab_pin.sym} 1380 200 0 0 {name=l126 lab=ngn}
C {lab_pin.sym} 1420 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l128 lab=vss}
T {output NMOS behind the level shift, fingers match the replica} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RZ1 W=1.41 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l129 lab=o1p}
C {lab_pin.sym} 1400 430 0 0 {name=l130 lab=zp}
C {lab_pin.sym} 1380 400 0 0 {name=l131 lab=vss}
T {nulling resistor, zero on the phase-1 output pole, shortened with the output current so that the phase-2 settling at ss_cold holds} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RZ2 W=1.41 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l132 lab=o1n}
C {lab_pin.sym} 1400 630 0 0 {name=l133 lab=zn}
C {lab_pin.sym} 1380 600 0 0 {name=l134 lab=vss}
T {nulling resistor, zero on the phase-1 output pole, shortened with the output current so that the phase-2 settling at ss_cold holds} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CM1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l135 lab=zp}
C {lab_pin.sym} 1400 830 0 0 {name=l136 lab=outp}
T {Miller cap 0.75 pF, bottom plate on the output. Larger leaves a slow shelf at ss_cold and smaller costs common-mode margin at ff_hot} 1460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CM2 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l137 lab=zn}
C {lab_pin.sym} 1400 1030 0 0 {name=l138 lab=outn}
T {Miller cap 0.75 pF, bottom plate on the output. Larger leaves a slow shelf at ss_cold and smaller costs common-mode margin at ff_hot} 1460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1200 0 0 {name=CLS1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l139 lab=o1p}
C {lab_pin.sym} 1400 1230 0 0 {name=l140 lab=ngp}
T {level shift, large against the MNO gate} 1460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1400 0 0 {name=CRL1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l141 lab=lsap}
C {lab_pin.sym} 1400 1430 0 0 {name=l142 lab=lsbp}
T {level-shift refresh, as large as the shift, so an error halves every cycle} 1460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1600 0 0 {name=SLA1N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l143 lab=lsap}
C {lab_pin.sym} 1380 1600 0 0 {name=l144 lab=ph1}
C {lab_pin.sym} 1420 1630 0 0 {name=l145 lab=vbpo}
C {lab_pin.sym} 1420 1600 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1800 0 0 {name=SLA1P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l147 lab=lsap}
C {lab_pin.sym} 1380 1800 0 0 {name=l148 lab=ph1b}
C {lab_pin.sym} 1420 1830 0 0 {name=l149 lab=vbpo}
C {lab_pin.sym} 1420 1800 0 0 {name=l150 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=SLB1N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l151 lab=lsbp}
C {lab_pin.sym} 1780 0 0 0 {name=l152 lab=ph1}
C {lab_pin.sym} 1820 30 0 0 {name=l153 lab=vbno}
C {lab_pin.sym} 1820 0 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=SLB1P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l155 lab=lsbp}
C {lab_pin.sym} 1780 200 0 0 {name=l156 lab=ph1b}
C {lab_pin.sym} 1820 230 0 0 {name=l157 lab=vbno}
C {lab_pin.sym} 1820 200 0 0 {name=l158 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=SLC1N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l159 lab=lsap}
C {lab_pin.sym} 1780 400 0 0 {name=l160 lab=ph2}
C {lab_pin.sym} 1820 430 0 0 {name=l161 lab=o1p}
C {lab_pin.sym} 1820 400 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=SLC1P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l163 lab=lsap}
C {lab_pin.sym} 1780 600 0 0 {name=l164 lab=ph2b}
C {lab_pin.sym} 1820 630 0 0 {name=l165 lab=o1p}
C {lab_pin.sym} 1820 600 0 0 {name=l166 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 800 0 0 {name=SLD1N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l167 lab=lsbp}
C {lab_pin.sym} 1780 800 0 0 {name=l168 lab=ph2}
C {lab_pin.sym} 1820 830 0 0 {name=l169 lab=ngp}
C {lab_pin.sym} 1820 800 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1000 0 0 {name=SLD1P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l171 lab=lsbp}
C {lab_pin.sym} 1780 1000 0 0 {name=l172 lab=ph2b}
C {lab_pin.sym} 1820 1030 0 0 {name=l173 lab=ngp}
C {lab_pin.sym} 1820 1000 0 0 {name=l174 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CLS2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l175 lab=o1n}
C {lab_pin.sym} 1800 1230 0 0 {name=l176 lab=ngn}
T {level shift, large against the MNO gate} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1400 0 0 {name=CRL2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l177 lab=lsan}
C {lab_pin.sym} 1800 1430 0 0 {name=l178 lab=lsbn}
T {level-shift refresh, as large as the shift, so an error halves every cycle} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1600 0 0 {name=SLA2N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l179 lab=lsan}
C {lab_pin.sym} 1780 1600 0 0 {name=l180 lab=ph1}
C {lab_pin.sym} 1820 1630 0 0 {name=l181 lab=vbpo}
C {lab_pin.sym} 1820 1600 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=SLA2P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l183 lab=lsan}
C {lab_pin.sym} 1780 1800 0 0 {name=l184 lab=ph1b}
C {lab_pin.sym} 1820 1830 0 0 {name=l185 lab=vbpo}
C {lab_pin.sym} 1820 1800 0 0 {name=l186 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=SLB2N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l187 lab=lsbn}
C {lab_pin.sym} 2180 0 0 0 {name=l188 lab=ph1}
C {lab_pin.sym} 2220 30 0 0 {name=l189 lab=vbno}
C {lab_pin.sym} 2220 0 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 200 0 0 {name=SLB2P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l191 lab=lsbn}
C {lab_pin.sym} 2180 200 0 0 {name=l192 lab=ph1b}
C {lab_pin.sym} 2220 230 0 0 {name=l193 lab=vbno}
C {lab_pin.sym} 2220 200 0 0 {name=l194 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 400 0 0 {name=SLC2N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l195 lab=lsan}
C {lab_pin.sym} 2180 400 0 0 {name=l196 lab=ph2}
C {lab_pin.sym} 2220 430 0 0 {name=l197 lab=o1n}
C {lab_pin.sym} 2220 400 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=SLC2P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l199 lab=lsan}
C {lab_pin.sym} 2180 600 0 0 {name=l200 lab=ph2b}
C {lab_pin.sym} 2220 630 0 0 {name=l201 lab=o1n}
C {lab_pin.sym} 2220 600 0 0 {name=l202 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 800 0 0 {name=SLD2N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l203 lab=lsbn}
C {lab_pin.sym} 2180 800 0 0 {name=l204 lab=ph2}
C {lab_pin.sym} 2220 830 0 0 {name=l205 lab=ngn}
C {lab_pin.sym} 2220 800 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1000 0 0 {name=SLD2P L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l207 lab=lsbn}
C {lab_pin.sym} 2180 1000 0 0 {name=l208 lab=ph2b}
C {lab_pin.sym} 2220 1030 0 0 {name=l209 lab=ngn}
C {lab_pin.sym} 2220 1000 0 0 {name=l210 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=CS1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l211 lab=cmc}
C {lab_pin.sym} 2200 1230 0 0 {name=l212 lab=outp}
T {CM sense} 2260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1400 0 0 {name=CRC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 1370 0 0 {name=l213 lab=crbp}
C {lab_pin.sym} 2200 1430 0 0 {name=l214 lab=crap}
T {CM refresh} 2260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1600 0 0 {name=SCA1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l215 lab=crap}
C {lab_pin.sym} 2180 1600 0 0 {name=l216 lab=ph1}
C {lab_pin.sym} 2220 1630 0 0 {name=l217 lab=vcm}
C {lab_pin.sym} 2220 1600 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1800 0 0 {name=SCA1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 0 {name=l219 lab=crap}
C {lab_pin.sym} 2180 1800 0 0 {name=l220 lab=ph1b}
C {lab_pin.sym} 2220 1830 0 0 {name=l221 lab=vcm}
C {lab_pin.sym} 2220 1800 0 0 {name=l222 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=SCB1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l223 lab=crbp}
C {lab_pin.sym} 2580 0 0 0 {name=l224 lab=ph1}
C {lab_pin.sym} 2620 30 0 0 {name=l225 lab=vcmb}
C {lab_pin.sym} 2620 0 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 200 0 0 {name=SCB1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l227 lab=crbp}
C {lab_pin.sym} 2580 200 0 0 {name=l228 lab=ph1b}
C {lab_pin.sym} 2620 230 0 0 {name=l229 lab=vcmb}
C {lab_pin.sym} 2620 200 0 0 {name=l230 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 400 0 0 {name=SCC1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l231 lab=crap}
C {lab_pin.sym} 2580 400 0 0 {name=l232 lab=ph2}
C {lab_pin.sym} 2620 430 0 0 {name=l233 lab=outp}
C {lab_pin.sym} 2620 400 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 600 0 0 {name=SCC1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l235 lab=crap}
C {lab_pin.sym} 2580 600 0 0 {name=l236 lab=ph2b}
C {lab_pin.sym} 2620 630 0 0 {name=l237 lab=outp}
C {lab_pin.sym} 2620 600 0 0 {name=l238 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 800 0 0 {name=SCD1N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 770 0 0 {name=l239 lab=crbp}
C {lab_pin.sym} 2580 800 0 0 {name=l240 lab=ph2}
C {lab_pin.sym} 2620 830 0 0 {name=l241 lab=cmc}
C {lab_pin.sym} 2620 800 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1000 0 0 {name=SCD1P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 970 0 0 {name=l243 lab=crbp}
C {lab_pin.sym} 2580 1000 0 0 {name=l244 lab=ph2b}
C {lab_pin.sym} 2620 1030 0 0 {name=l245 lab=cmc}
C {lab_pin.sym} 2620 1000 0 0 {name=l246 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1200 0 0 {name=CS2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l247 lab=cmc}
C {lab_pin.sym} 2600 1230 0 0 {name=l248 lab=outn}
T {CM sense} 2660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1400 0 0 {name=CRC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1370 0 0 {name=l249 lab=crbn}
C {lab_pin.sym} 2600 1430 0 0 {name=l250 lab=cran}
T {CM refresh} 2660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1600 0 0 {name=SCA2N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 0 {name=l251 lab=cran}
C {lab_pin.sym} 2580 1600 0 0 {name=l252 lab=ph1}
C {lab_pin.sym} 2620 1630 0 0 {name=l253 lab=vcm}
C {lab_pin.sym} 2620 1600 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1800 0 0 {name=SCA2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 0 {name=l255 lab=cran}
C {lab_pin.sym} 2580 1800 0 0 {name=l256 lab=ph1b}
C {lab_pin.sym} 2620 1830 0 0 {name=l257 lab=vcm}
C {lab_pin.sym} 2620 1800 0 0 {name=l258 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=SCB2N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l259 lab=crbn}
C {lab_pin.sym} 2980 0 0 0 {name=l260 lab=ph1}
C {lab_pin.sym} 3020 30 0 0 {name=l261 lab=vcmb}
C {lab_pin.sym} 3020 0 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=SCB2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l263 lab=crbn}
C {lab_pin.sym} 2980 200 0 0 {name=l264 lab=ph1b}
C {lab_pin.sym} 3020 230 0 0 {name=l265 lab=vcmb}
C {lab_pin.sym} 3020 200 0 0 {name=l266 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=SCC2N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l267 lab=cran}
C {lab_pin.sym} 2980 400 0 0 {name=l268 lab=ph2}
C {lab_pin.sym} 3020 430 0 0 {name=l269 lab=outn}
C {lab_pin.sym} 3020 400 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 600 0 0 {name=SCC2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l271 lab=cran}
C {lab_pin.sym} 2980 600 0 0 {name=l272 lab=ph2b}
C {lab_pin.sym} 3020 630 0 0 {name=l273 lab=outn}
C {lab_pin.sym} 3020 600 0 0 {name=l274 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 800 0 0 {name=SCD2N L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l275 lab=crbn}
C {lab_pin.sym} 2980 800 0 0 {name=l276 lab=ph2}
C {lab_pin.sym} 3020 830 0 0 {name=l277 lab=cmc}
C {lab_pin.sym} 3020 800 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1000 0 0 {name=SCD2P L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l279 lab=crbn}
C {lab_pin.sym} 2980 1000 0 0 {name=l280 lab=ph2b}
C {lab_pin.sym} 3020 1030 0 0 {name=l281 lab=cmc}
C {lab_pin.sym} 3020 1000 0 0 {name=l282 lab=vdda}
