v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacdrv.sch  DAC switch gate drivers for both rails} 0 -460 0 0 0.4 0.4 {}
T {pi = ph1 and di, ni = ph1 and not di, the same for q, every output has its complement} 0 -410 0 0 0.25 0.25 {}
C {ipin.sym} -600 -250 0 0 {name=p1 lab=di}
C {ipin.sym} -600 -210 0 0 {name=p2 lab=dq}
C {ipin.sym} -600 -170 0 0 {name=p3 lab=ph1}
C {opin.sym} -600 -130 0 0 {name=p4 lab=pi}
C {opin.sym} -600 -90 0 0 {name=p5 lab=pib}
C {opin.sym} -600 -50 0 0 {name=p6 lab=ni}
C {opin.sym} -600 -10 0 0 {name=p7 lab=nib}
C {opin.sym} -600 30 0 0 {name=p8 lab=pq}
C {opin.sym} -600 70 0 0 {name=p9 lab=pqb}
C {opin.sym} -600 110 0 0 {name=p10 lab=nq}
C {opin.sym} -600 150 0 0 {name=p11 lab=nqb}
C {iopin.sym} -600 190 0 0 {name=p12 lab=vddd}
C {iopin.sym} -600 230 0 0 {name=p13 lab=vss}
T {Decision gating} 0 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xdi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=di}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=dib}
T {data is stable before ph1 rises} 70 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 120 0 0 {name=xdq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 120 0 0 {name=l3 lab=dq}
C {lab_pin.sym} 40 120 0 1 {name=l4 lab=dqb}
C {sky130_stdcells/nand2_4.sym} 0 240 0 0 {name=xg_pi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 220 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} -60 260 0 0 {name=l6 lab=di}
C {lab_pin.sym} 60 240 0 1 {name=l7 lab=pi_g}
T {phase gate, low while the switch is on} 70 190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 360 0 0 {name=xg_ni VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 340 0 0 {name=l8 lab=ph1}
C {lab_pin.sym} -60 380 0 0 {name=l9 lab=dib}
C {lab_pin.sym} 60 360 0 1 {name=l10 lab=ni_g}
C {sky130_stdcells/nand2_4.sym} 0 480 0 0 {name=xg_pq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 460 0 0 {name=l11 lab=ph1}
C {lab_pin.sym} -60 500 0 0 {name=l12 lab=dq}
C {lab_pin.sym} 60 480 0 1 {name=l13 lab=pq_g}
C {sky130_stdcells/nand2_4.sym} 0 600 0 0 {name=xg_nq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 580 0 0 {name=l14 lab=ph1}
C {lab_pin.sym} -60 620 0 0 {name=l15 lab=dqb}
C {lab_pin.sym} 60 600 0 1 {name=l16 lab=nq_g}
T {nand2_4: the pull-up sets the turn-off delay} 70 670 0 0 0.2 0.2 {}
T {Output drivers} 700 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mpt_pi L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=pi_g}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=pi}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=vddd}
T {4 um, 50 fF rises in 0.26 ns at ss_cold} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=Mnt_pi L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=pi}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=pi_g}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=vss}
T {1.5 um, 50 fF falls in 0.19 ns at ss_cold} 760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mpa_pi L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=pi_g}
C {lab_pin.sym} 720 330 0 0 {name=l27 lab=pi_t}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=vddd}
T {10 um, fanout 3 into the complement final} 760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=Mna_pi L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l29 lab=pi_t}
C {lab_pin.sym} 680 400 0 0 {name=l30 lab=pi_g}
C {lab_pin.sym} 720 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l32 lab=vss}
T {4 um, with the pmos keeps pib within 0.1 ns of pi} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=Mpb_pi L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 680 600 0 0 {name=l34 lab=pi_t}
C {lab_pin.sym} 720 630 0 0 {name=l35 lab=pib}
C {lab_pin.sym} 720 600 0 0 {name=l36 lab=vddd}
T {24 um, 0.35 pF rises in 0.28 ns at ss_cold} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=Mnb_pi L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l37 lab=pib}
C {lab_pin.sym} 680 700 0 0 {name=l38 lab=pi_t}
C {lab_pin.sym} 720 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 720 700 0 0 {name=l40 lab=vss}
T {8 um, 0.35 pF falls in 0.20 ns at ss_cold} 760 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mpt_ni L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=vddd}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=ni_g}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=ni}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vddd}
T {4 um, 50 fF rises in 0.26 ns at ss_cold} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mnt_ni L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l45 lab=ni}
C {lab_pin.sym} 1380 100 0 0 {name=l46 lab=ni_g}
C {lab_pin.sym} 1420 130 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l48 lab=vss}
T {1.5 um, 50 fF falls in 0.19 ns at ss_cold} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=Mpa_ni L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 1380 300 0 0 {name=l50 lab=ni_g}
C {lab_pin.sym} 1420 330 0 0 {name=l51 lab=ni_t}
C {lab_pin.sym} 1420 300 0 0 {name=l52 lab=vddd}
T {10 um, fanout 3 into the complement final} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=Mna_ni L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l53 lab=ni_t}
C {lab_pin.sym} 1380 400 0 0 {name=l54 lab=ni_g}
C {lab_pin.sym} 1420 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l56 lab=vss}
T {4 um, with the pmos keeps nib within 0.1 ns of ni} 1460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=Mpb_ni L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 1380 600 0 0 {name=l58 lab=ni_t}
C {lab_pin.sym} 1420 630 0 0 {name=l59 lab=nib}
C {lab_pin.sym} 1420 600 0 0 {name=l60 lab=vddd}
T {24 um, 0.35 pF rises in 0.28 ns at ss_cold} 1460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=Mnb_ni L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l61 lab=nib}
C {lab_pin.sym} 1380 700 0 0 {name=l62 lab=ni_t}
C {lab_pin.sym} 1420 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l64 lab=vss}
T {8 um, 0.35 pF falls in 0.20 ns at ss_cold} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mpt_pq L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l65 lab=vddd}
C {lab_pin.sym} 2080 0 0 0 {name=l66 lab=pq_g}
C {lab_pin.sym} 2120 30 0 0 {name=l67 lab=pq}
C {lab_pin.sym} 2120 0 0 0 {name=l68 lab=vddd}
T {4 um, 50 fF rises in 0.26 ns at ss_cold} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=Mnt_pq L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l69 lab=pq}
C {lab_pin.sym} 2080 100 0 0 {name=l70 lab=pq_g}
C {lab_pin.sym} 2120 130 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l72 lab=vss}
T {1.5 um, 50 fF falls in 0.19 ns at ss_cold} 2160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mpa_pq L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 2080 300 0 0 {name=l74 lab=pq_g}
C {lab_pin.sym} 2120 330 0 0 {name=l75 lab=pq_t}
C {lab_pin.sym} 2120 300 0 0 {name=l76 lab=vddd}
T {10 um, fanout 3 into the complement final} 2160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=Mna_pq L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l77 lab=pq_t}
C {lab_pin.sym} 2080 400 0 0 {name=l78 lab=pq_g}
C {lab_pin.sym} 2120 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l80 lab=vss}
T {4 um, with the pmos keeps pqb within 0.1 ns of pq} 2160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=Mpb_pq L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l81 lab=vddd}
C {lab_pin.sym} 2080 600 0 0 {name=l82 lab=pq_t}
C {lab_pin.sym} 2120 630 0 0 {name=l83 lab=pqb}
C {lab_pin.sym} 2120 600 0 0 {name=l84 lab=vddd}
T {24 um, 0.35 pF rises in 0.28 ns at ss_cold} 2160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=Mnb_pq L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l85 lab=pqb}
C {lab_pin.sym} 2080 700 0 0 {name=l86 lab=pq_t}
C {lab_pin.sym} 2120 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l88 lab=vss}
T {8 um, 0.35 pF falls in 0.20 ns at ss_cold} 2160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=Mpt_nq L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l89 lab=vddd}
C {lab_pin.sym} 2780 0 0 0 {name=l90 lab=nq_g}
C {lab_pin.sym} 2820 30 0 0 {name=l91 lab=nq}
C {lab_pin.sym} 2820 0 0 0 {name=l92 lab=vddd}
T {4 um, 50 fF rises in 0.26 ns at ss_cold} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=Mnt_nq L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l93 lab=nq}
C {lab_pin.sym} 2780 100 0 0 {name=l94 lab=nq_g}
C {lab_pin.sym} 2820 130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 100 0 0 {name=l96 lab=vss}
T {1.5 um, 50 fF falls in 0.19 ns at ss_cold} 2860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=Mpa_nq L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l97 lab=vddd}
C {lab_pin.sym} 2780 300 0 0 {name=l98 lab=nq_g}
C {lab_pin.sym} 2820 330 0 0 {name=l99 lab=nq_t}
C {lab_pin.sym} 2820 300 0 0 {name=l100 lab=vddd}
T {10 um, fanout 3 into the complement final} 2860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=Mna_nq L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l101 lab=nq_t}
C {lab_pin.sym} 2780 400 0 0 {name=l102 lab=nq_g}
C {lab_pin.sym} 2820 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l104 lab=vss}
T {4 um, with the pmos keeps nqb within 0.1 ns of nq} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=Mpb_nq L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l105 lab=vddd}
C {lab_pin.sym} 2780 600 0 0 {name=l106 lab=nq_t}
C {lab_pin.sym} 2820 630 0 0 {name=l107 lab=nqb}
C {lab_pin.sym} 2820 600 0 0 {name=l108 lab=vddd}
T {24 um, 0.35 pF rises in 0.28 ns at ss_cold} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=Mnb_nq L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l109 lab=nqb}
C {lab_pin.sym} 2780 700 0 0 {name=l110 lab=nq_t}
C {lab_pin.sym} 2820 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2820 700 0 0 {name=l112 lab=vss}
T {8 um, 0.35 pF falls in 0.20 ns at ss_cold} 2860 690 0 0 0.2 0.2 {}
