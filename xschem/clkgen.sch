v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch  Two-phase non-overlapping clock generator} 0 -460 0 0 0.4 0.4 {}
T {Feedback is taken from the loaded complements to include the output edges in the gap} 0 -410 0 0 0.25 0.25 {}
T {The early delay acts on the falling edge only. Both NANDs rise together with the enable.} 0 -380 0 0 0.25 0.25 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=clk}
C {opin.sym} -600 -210 0 0 {name=p2 lab=ph1}
C {opin.sym} -600 -170 0 0 {name=p3 lab=ph1b}
C {opin.sym} -600 -130 0 0 {name=p4 lab=ph1e}
C {opin.sym} -600 -90 0 0 {name=p5 lab=ph1eb}
C {opin.sym} -600 -50 0 0 {name=p6 lab=ph2}
C {opin.sym} -600 -10 0 0 {name=p7 lab=ph2b}
C {opin.sym} -600 30 0 0 {name=p8 lab=ph2e}
C {opin.sym} -600 70 0 0 {name=p9 lab=ph2eb}
C {opin.sym} -600 110 0 0 {name=p10 lab=cmpclk}
C {iopin.sym} -600 150 0 0 {name=p11 lab=vddd}
C {iopin.sym} -600 190 0 0 {name=p12 lab=vss}
T {Non-overlap logic} 0 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=xin1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=clkn}
T {input inverter, 1 kohm source} 70 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 120 0 0 {name=xin2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 120 0 0 {name=l3 lab=clkn}
C {lab_pin.sym} 40 120 0 1 {name=l4 lab=clkp}
C {sky130_stdcells/nand2_2.sym} 0 240 0 0 {name=xn1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 220 0 0 {name=l5 lab=clkp}
C {lab_pin.sym} -60 260 0 0 {name=l6 lab=fb2}
C {lab_pin.sym} 60 240 0 1 {name=l7 lab=en1}
T {phase 1 enable, low active} 70 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 0 360 0 0 {name=xn2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 340 0 0 {name=l8 lab=clkn}
C {lab_pin.sym} -60 380 0 0 {name=l9 lab=fb1}
C {lab_pin.sym} 60 360 0 1 {name=l10 lab=en2}
T {phase 2 enable, low active} 70 310 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 480 0 0 {name=xfd1a VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 480 0 0 {name=l11 lab=ph1b}
C {lab_pin.sym} 40 480 0 1 {name=l12 lab=fd1}
T {feedback delay sets the non-overlap} 70 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 600 0 0 {name=xfd1b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 600 0 0 {name=l13 lab=fd1}
C {lab_pin.sym} 40 600 0 1 {name=l14 lab=fe1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 720 0 0 {name=xfd1c VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 720 0 0 {name=l15 lab=fe1}
C {lab_pin.sym} 40 720 0 1 {name=l16 lab=fb1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 840 0 0 {name=xfd2a VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 840 0 0 {name=l17 lab=ph2b}
C {lab_pin.sym} 40 840 0 1 {name=l18 lab=fd2}
T {feedback delay sets the non-overlap} 70 790 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 960 0 0 {name=xfd2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 960 0 0 {name=l19 lab=fd2}
C {lab_pin.sym} 40 960 0 1 {name=l20 lab=fe2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1080 0 0 {name=xfd2c VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1080 0 0 {name=l21 lab=fe2}
C {lab_pin.sym} 40 1080 0 1 {name=l22 lab=fb2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 0 0 0 {name=xed1a VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 0 0 0 {name=l23 lab=en1}
C {lab_pin.sym} 640 0 0 1 {name=l24 lab=ed1a}
T {early lead, 0.33 to 0.72 ns over the corners} 670 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 120 0 0 {name=xed1b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 120 0 0 {name=l25 lab=ed1a}
C {lab_pin.sym} 640 120 0 1 {name=l26 lab=ed1b}
C {sky130_stdcells/buf_1.sym} 600 240 0 0 {name=xed1c VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 240 0 0 {name=l27 lab=ed1b}
C {lab_pin.sym} 640 240 0 1 {name=l28 lab=end1}
C {sky130_stdcells/nand2_2.sym} 600 360 0 0 {name=xq1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 340 0 0 {name=l29 lab=en1}
C {lab_pin.sym} 540 380 0 0 {name=l30 lab=end1}
C {lab_pin.sym} 660 360 0 1 {name=l31 lab=q1}
T {main phase, held by the delayed enable on the slow input} 670 310 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 600 480 0 0 {name=xqe1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 460 0 0 {name=l32 lab=en1}
C {lab_pin.sym} 540 500 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 660 480 0 1 {name=l34 lab=qe1}
T {early phase, same gate as the main one} 670 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 640 0 0 {name=xed2a VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 640 0 0 {name=l35 lab=en2}
C {lab_pin.sym} 640 640 0 1 {name=l36 lab=ed2a}
T {early lead, 0.33 to 0.72 ns over the corners} 670 590 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 760 0 0 {name=xed2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 760 0 0 {name=l37 lab=ed2a}
C {lab_pin.sym} 640 760 0 1 {name=l38 lab=ed2b}
C {sky130_stdcells/buf_1.sym} 600 880 0 0 {name=xed2c VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 880 0 0 {name=l39 lab=ed2b}
C {lab_pin.sym} 640 880 0 1 {name=l40 lab=end2}
C {sky130_stdcells/nand2_2.sym} 600 1000 0 0 {name=xq2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 980 0 0 {name=l41 lab=en2}
C {lab_pin.sym} 540 1020 0 0 {name=l42 lab=end2}
C {lab_pin.sym} 660 1000 0 1 {name=l43 lab=q2}
T {main phase, held by the delayed enable on the slow input} 670 950 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 600 1120 0 0 {name=xqe2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1100 0 0 {name=l44 lab=en2}
C {lab_pin.sym} 540 1140 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 660 1120 0 1 {name=l46 lab=qe2}
T {early phase, same gate as the main one} 670 1070 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 600 1280 0 0 {name=xcmpn VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1260 0 0 {name=l47 lab=ph2eb}
C {lab_pin.sym} 540 1300 0 0 {name=l48 lab=en2}
C {lab_pin.sym} 660 1280 0 1 {name=l49 lab=cmpclkn}
T {rises after ph2e falls, drops on the phase 2 enable} 670 1230 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 600 1400 0 0 {name=xcmp VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1400 0 0 {name=l50 lab=cmpclkn}
C {lab_pin.sym} 640 1400 0 1 {name=l51 lab=cmpclk}
T {two comparators, 30 fF} 670 1350 0 0 0.2 0.2 {}
T {Phase drivers} 1300 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Mpa_ph1 L=0.15 W=14 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l52 lab=vddd}
C {lab_pin.sym} 1280 0 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 1320 30 0 0 {name=l54 lab=ph1_n}
C {lab_pin.sym} 1320 0 0 0 {name=l55 lab=vddd}
T {14 um, fanout 4 into both finals} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=Mna_ph1 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l56 lab=ph1_n}
C {lab_pin.sym} 1280 100 0 0 {name=l57 lab=q1}
C {lab_pin.sym} 1320 130 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l59 lab=vss}
T {6 um, light load on the kit NAND} 1360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=Mpt_ph1 L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l60 lab=vddd}
C {lab_pin.sym} 1280 300 0 0 {name=l61 lab=ph1_n}
C {lab_pin.sym} 1320 330 0 0 {name=l62 lab=ph1}
C {lab_pin.sym} 1320 300 0 0 {name=l63 lab=vddd}
T {24 um, 0.4 pF rises in 0.32 ns at ss_cold} 1360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=Mnt_ph1 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l64 lab=ph1}
C {lab_pin.sym} 1280 400 0 0 {name=l65 lab=ph1_n}
C {lab_pin.sym} 1320 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l67 lab=vss}
T {6 um, kept weak so that ph1 falls as ph1b rises} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=Mpc_ph1 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l68 lab=vddd}
C {lab_pin.sym} 1280 600 0 0 {name=l69 lab=ph1_n}
C {lab_pin.sym} 1320 630 0 0 {name=l70 lab=ph1b_n}
C {lab_pin.sym} 1320 600 0 0 {name=l71 lab=vddd}
T {40 um, fanout 5 into the complement final} 1360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=Mnc_ph1 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l72 lab=ph1b_n}
C {lab_pin.sym} 1280 700 0 0 {name=l73 lab=ph1_n}
C {lab_pin.sym} 1320 730 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l75 lab=vss}
T {16 um, sets the complement rise against ph1} 1360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=Mpb_ph1 L=0.15 W=160 nf=24 mult=1 ad=23.2 as=25.1333 pd=166.96 ps=180.8733 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l76 lab=vddd}
C {lab_pin.sym} 1280 900 0 0 {name=l77 lab=ph1b_n}
C {lab_pin.sym} 1320 930 0 0 {name=l78 lab=ph1b}
C {lab_pin.sym} 1320 900 0 0 {name=l79 lab=vddd}
T {160 um, 2.4 pF rises in 0.28 ns at ss_cold} 1360 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=Mnb_ph1 L=0.15 W=60 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l80 lab=ph1b}
C {lab_pin.sym} 1280 1000 0 0 {name=l81 lab=ph1b_n}
C {lab_pin.sym} 1320 1030 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1320 1000 0 0 {name=l83 lab=vss}
T {60 um, 2.4 pF falls in 0.19 ns at ss_cold} 1360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mpa_ph1e L=0.15 W=14 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l84 lab=vddd}
C {lab_pin.sym} 2080 0 0 0 {name=l85 lab=qe1}
C {lab_pin.sym} 2120 30 0 0 {name=l86 lab=ph1e_n}
C {lab_pin.sym} 2120 0 0 0 {name=l87 lab=vddd}
T {14 um, fanout 4 into both finals} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=Mna_ph1e L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l88 lab=ph1e_n}
C {lab_pin.sym} 2080 100 0 0 {name=l89 lab=qe1}
C {lab_pin.sym} 2120 130 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l91 lab=vss}
T {6 um, light load on the kit NAND} 2160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mpt_ph1e L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l92 lab=vddd}
C {lab_pin.sym} 2080 300 0 0 {name=l93 lab=ph1e_n}
C {lab_pin.sym} 2120 330 0 0 {name=l94 lab=ph1e}
C {lab_pin.sym} 2120 300 0 0 {name=l95 lab=vddd}
T {24 um, 0.4 pF rises in 0.32 ns at ss_cold} 2160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=Mnt_ph1e L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l96 lab=ph1e}
C {lab_pin.sym} 2080 400 0 0 {name=l97 lab=ph1e_n}
C {lab_pin.sym} 2120 430 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l99 lab=vss}
T {6 um, kept weak so that ph1e falls as ph1eb rises} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=Mpc_ph1e L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l100 lab=vddd}
C {lab_pin.sym} 2080 600 0 0 {name=l101 lab=ph1e_n}
C {lab_pin.sym} 2120 630 0 0 {name=l102 lab=ph1eb_n}
C {lab_pin.sym} 2120 600 0 0 {name=l103 lab=vddd}
T {40 um, fanout 5 into the complement final} 2160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=Mnc_ph1e L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l104 lab=ph1eb_n}
C {lab_pin.sym} 2080 700 0 0 {name=l105 lab=ph1e_n}
C {lab_pin.sym} 2120 730 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l107 lab=vss}
T {16 um, sets the complement rise against ph1e} 2160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=Mpb_ph1e L=0.15 W=180 nf=30 mult=1 ad=26.1 as=27.84 pd=188.7 ps=201.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l108 lab=vddd}
C {lab_pin.sym} 2080 900 0 0 {name=l109 lab=ph1eb_n}
C {lab_pin.sym} 2120 930 0 0 {name=l110 lab=ph1eb}
C {lab_pin.sym} 2120 900 0 0 {name=l111 lab=vddd}
T {180 um, 2.8 pF rises in 0.29 ns at ss_cold} 2160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=Mnb_ph1e L=0.15 W=70 nf=10 mult=1 ad=10.15 as=12.18 pd=72.9 ps=87.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l112 lab=ph1eb}
C {lab_pin.sym} 2080 1000 0 0 {name=l113 lab=ph1eb_n}
C {lab_pin.sym} 2120 1030 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l115 lab=vss}
T {70 um, 2.8 pF falls in 0.19 ns at ss_cold} 2160 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=Mpa_ph2 L=0.15 W=14 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l116 lab=vddd}
C {lab_pin.sym} 2880 0 0 0 {name=l117 lab=q2}
C {lab_pin.sym} 2920 30 0 0 {name=l118 lab=ph2_n}
C {lab_pin.sym} 2920 0 0 0 {name=l119 lab=vddd}
T {14 um, fanout 4 into both finals} 2960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=Mna_ph2 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 70 0 0 {name=l120 lab=ph2_n}
C {lab_pin.sym} 2880 100 0 0 {name=l121 lab=q2}
C {lab_pin.sym} 2920 130 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 2920 100 0 0 {name=l123 lab=vss}
T {6 um, light load on the kit NAND} 2960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 300 0 0 {name=Mpt_ph2 L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 270 0 0 {name=l124 lab=vddd}
C {lab_pin.sym} 2880 300 0 0 {name=l125 lab=ph2_n}
C {lab_pin.sym} 2920 330 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 2920 300 0 0 {name=l127 lab=vddd}
T {24 um, 0.4 pF rises in 0.32 ns at ss_cold} 2960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=Mnt_ph2 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 370 0 0 {name=l128 lab=ph2}
C {lab_pin.sym} 2880 400 0 0 {name=l129 lab=ph2_n}
C {lab_pin.sym} 2920 430 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2920 400 0 0 {name=l131 lab=vss}
T {6 um, kept weak so that ph2 falls as ph2b rises} 2960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 600 0 0 {name=Mpc_ph2 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 570 0 0 {name=l132 lab=vddd}
C {lab_pin.sym} 2880 600 0 0 {name=l133 lab=ph2_n}
C {lab_pin.sym} 2920 630 0 0 {name=l134 lab=ph2b_n}
C {lab_pin.sym} 2920 600 0 0 {name=l135 lab=vddd}
T {40 um, fanout 5 into the complement final} 2960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 700 0 0 {name=Mnc_ph2 L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 670 0 0 {name=l136 lab=ph2b_n}
C {lab_pin.sym} 2880 700 0 0 {name=l137 lab=ph2_n}
C {lab_pin.sym} 2920 730 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2920 700 0 0 {name=l139 lab=vss}
T {16 um, sets the complement rise against ph2} 2960 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 900 0 0 {name=Mpb_ph2 L=0.15 W=160 nf=24 mult=1 ad=23.2 as=25.1333 pd=166.96 ps=180.8733 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 870 0 0 {name=l140 lab=vddd}
C {lab_pin.sym} 2880 900 0 0 {name=l141 lab=ph2b_n}
C {lab_pin.sym} 2920 930 0 0 {name=l142 lab=ph2b}
C {lab_pin.sym} 2920 900 0 0 {name=l143 lab=vddd}
T {160 um, 2.4 pF rises in 0.28 ns at ss_cold} 2960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1000 0 0 {name=Mnb_ph2 L=0.15 W=60 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 970 0 0 {name=l144 lab=ph2b}
C {lab_pin.sym} 2880 1000 0 0 {name=l145 lab=ph2b_n}
C {lab_pin.sym} 2920 1030 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2920 1000 0 0 {name=l147 lab=vss}
T {60 um, 2.4 pF falls in 0.19 ns at ss_cold} 2960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=Mpa_ph2e L=0.15 W=14 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l148 lab=vddd}
C {lab_pin.sym} 3680 0 0 0 {name=l149 lab=qe2}
C {lab_pin.sym} 3720 30 0 0 {name=l150 lab=ph2e_n}
C {lab_pin.sym} 3720 0 0 0 {name=l151 lab=vddd}
T {14 um, fanout 4 into both finals} 3760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=Mna_ph2e L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=l152 lab=ph2e_n}
C {lab_pin.sym} 3680 100 0 0 {name=l153 lab=qe2}
C {lab_pin.sym} 3720 130 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 3720 100 0 0 {name=l155 lab=vss}
T {6 um, light load on the kit NAND} 3760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=Mpt_ph2e L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 270 0 0 {name=l156 lab=vddd}
C {lab_pin.sym} 3680 300 0 0 {name=l157 lab=ph2e_n}
C {lab_pin.sym} 3720 330 0 0 {name=l158 lab=ph2e}
C {lab_pin.sym} 3720 300 0 0 {name=l159 lab=vddd}
T {24 um, 0.4 pF rises in 0.32 ns at ss_cold} 3760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 400 0 0 {name=Mnt_ph2e L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 370 0 0 {name=l160 lab=ph2e}
C {lab_pin.sym} 3680 400 0 0 {name=l161 lab=ph2e_n}
C {lab_pin.sym} 3720 430 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 3720 400 0 0 {name=l163 lab=vss}
T {6 um, kept weak so that ph2e falls as ph2eb rises} 3760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 600 0 0 {name=Mpc_ph2e L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 570 0 0 {name=l164 lab=vddd}
C {lab_pin.sym} 3680 600 0 0 {name=l165 lab=ph2e_n}
C {lab_pin.sym} 3720 630 0 0 {name=l166 lab=ph2eb_n}
C {lab_pin.sym} 3720 600 0 0 {name=l167 lab=vddd}
T {40 um, fanout 5 into the complement final} 3760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 700 0 0 {name=Mnc_ph2e L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 670 0 0 {name=l168 lab=ph2eb_n}
C {lab_pin.sym} 3680 700 0 0 {name=l169 lab=ph2e_n}
C {lab_pin.sym} 3720 730 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 3720 700 0 0 {name=l171 lab=vss}
T {16 um, sets the complement rise against ph2e} 3760 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 900 0 0 {name=Mpb_ph2e L=0.15 W=180 nf=30 mult=1 ad=26.1 as=27.84 pd=188.7 ps=201.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 870 0 0 {name=l172 lab=vddd}
C {lab_pin.sym} 3680 900 0 0 {name=l173 lab=ph2eb_n}
C {lab_pin.sym} 3720 930 0 0 {name=l174 lab=ph2eb}
C {lab_pin.sym} 3720 900 0 0 {name=l175 lab=vddd}
T {180 um, 2.8 pF rises in 0.29 ns at ss_cold} 3760 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1000 0 0 {name=Mnb_ph2e L=0.15 W=70 nf=10 mult=1 ad=10.15 as=12.18 pd=72.9 ps=87.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 970 0 0 {name=l176 lab=ph2eb}
C {lab_pin.sym} 3680 1000 0 0 {name=l177 lab=ph2eb_n}
C {lab_pin.sym} 3720 1030 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 3720 1000 0 0 {name=l179 lab=vss}
T {70 um, 2.8 pF falls in 0.19 ns at ss_cold} 3760 990 0 0 0.2 0.2 {}
