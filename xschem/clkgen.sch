v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch  Two-phase non-overlapping clock generator} 0 -400 0 0 0.4 0.4 {}
T {Cross-coupled NAND pair, feedback from the far end of each phase driver through delay cells} 0 -360 0 0 0.25 0.25 {}
T {Early phases fall one delay cell ahead, main phases are held by NAND of the direct and delayed enable} 0 -330 0 0 0.25 0.25 {}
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
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 960 0 0 {name=xfd2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 960 0 0 {name=l19 lab=fd2}
C {lab_pin.sym} 40 960 0 1 {name=l20 lab=fe2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1080 0 0 {name=xfd2c VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1080 0 0 {name=l21 lab=fe2}
C {lab_pin.sym} 40 1080 0 1 {name=l22 lab=fb2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 1200 0 0 {name=xed1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1200 0 0 {name=l23 lab=en1}
C {lab_pin.sym} 40 1200 0 1 {name=l24 lab=end1}
T {about 0.45 ns early lead} 70 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 1320 0 0 {name=xq1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1300 0 0 {name=l25 lab=en1}
C {lab_pin.sym} -60 1340 0 0 {name=l26 lab=end1}
C {lab_pin.sym} 60 1320 0 1 {name=l27 lab=q1}
T {main phase, held by the delayed enable} 70 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 0 1440 0 0 {name=xqe1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1420 0 0 {name=l28 lab=en1}
C {lab_pin.sym} -60 1460 0 0 {name=l29 lab=vddd}
C {lab_pin.sym} 60 1440 0 1 {name=l30 lab=qe1}
T {early phase, same gate as the main one} 70 1390 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 500 0 0 0 {name=xed2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 0 0 0 {name=l31 lab=en2}
C {lab_pin.sym} 540 0 0 1 {name=l32 lab=end2}
T {about 0.45 ns early lead} 570 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 500 120 0 0 {name=xq2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 100 0 0 {name=l33 lab=en2}
C {lab_pin.sym} 440 140 0 0 {name=l34 lab=end2}
C {lab_pin.sym} 560 120 0 1 {name=l35 lab=q2}
T {main phase, held by the delayed enable} 570 70 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 500 240 0 0 {name=xqe2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 220 0 0 {name=l36 lab=en2}
C {lab_pin.sym} 440 260 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 560 240 0 1 {name=l38 lab=qe2}
T {early phase, same gate as the main one} 570 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_12.sym} 500 360 0 0 {name=xa_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 360 0 0 {name=l39 lab=q1}
C {lab_pin.sym} 540 360 0 1 {name=l40 lab=ph1_n}
T {predriver, true path} 570 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 480 0 0 {name=xb_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 480 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 540 480 0 1 {name=l42 lab=ph1_p}
T {one stage more for the complement} 570 430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 500 600 0 0 {name=xc_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 600 0 0 {name=l43 lab=ph1_p}
C {lab_pin.sym} 540 600 0 1 {name=l44 lab=ph1b_n}
T {strong pull-up keeps the complement within 0.2 ns} 570 550 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 500 720 0 0 {name=xd0_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 720 0 0 {name=l45 lab=ph1_n}
C {lab_pin.sym} 540 720 0 1 {name=l46 lab=ph1}
T {1.5 pF load} 570 670 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 500 840 0 0 {name=xd1_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 840 0 0 {name=l47 lab=ph1_n}
C {lab_pin.sym} 540 840 0 1 {name=l48 lab=ph1}
C {sky130_stdcells/clkinv_16.sym} 500 960 0 0 {name=xd2_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 960 0 0 {name=l49 lab=ph1_n}
C {lab_pin.sym} 540 960 0 1 {name=l50 lab=ph1}
C {sky130_stdcells/clkinv_16.sym} 500 1080 0 0 {name=xd3_ph1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1080 0 0 {name=l51 lab=ph1_n}
C {lab_pin.sym} 540 1080 0 1 {name=l52 lab=ph1}
C {sky130_stdcells/clkinv_16.sym} 500 1200 0 0 {name=xd0_ph1b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1200 0 0 {name=l53 lab=ph1b_n}
C {lab_pin.sym} 540 1200 0 1 {name=l54 lab=ph1b}
C {sky130_stdcells/clkinv_16.sym} 500 1320 0 0 {name=xd1_ph1b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1320 0 0 {name=l55 lab=ph1b_n}
C {lab_pin.sym} 540 1320 0 1 {name=l56 lab=ph1b}
C {sky130_stdcells/clkinv_16.sym} 500 1440 0 0 {name=xd2_ph1b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1440 0 0 {name=l57 lab=ph1b_n}
C {lab_pin.sym} 540 1440 0 1 {name=l58 lab=ph1b}
C {sky130_stdcells/clkinv_16.sym} 1000 0 0 0 {name=xd3_ph1b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 0 0 0 {name=l59 lab=ph1b_n}
C {lab_pin.sym} 1040 0 0 1 {name=l60 lab=ph1b}
C {sky130_stdcells/inv_12.sym} 1000 120 0 0 {name=xa_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 120 0 0 {name=l61 lab=qe1}
C {lab_pin.sym} 1040 120 0 1 {name=l62 lab=ph1e_n}
T {predriver, true path} 1070 70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1000 240 0 0 {name=xb_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 240 0 0 {name=l63 lab=qe1}
C {lab_pin.sym} 1040 240 0 1 {name=l64 lab=ph1e_p}
T {one stage more for the complement} 1070 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1000 360 0 0 {name=xc_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 360 0 0 {name=l65 lab=ph1e_p}
C {lab_pin.sym} 1040 360 0 1 {name=l66 lab=ph1eb_n}
T {strong pull-up keeps the complement within 0.2 ns} 1070 310 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1000 480 0 0 {name=xd0_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 480 0 0 {name=l67 lab=ph1e_n}
C {lab_pin.sym} 1040 480 0 1 {name=l68 lab=ph1e}
T {1.5 pF load} 1070 430 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1000 600 0 0 {name=xd1_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 600 0 0 {name=l69 lab=ph1e_n}
C {lab_pin.sym} 1040 600 0 1 {name=l70 lab=ph1e}
C {sky130_stdcells/clkinv_16.sym} 1000 720 0 0 {name=xd2_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 720 0 0 {name=l71 lab=ph1e_n}
C {lab_pin.sym} 1040 720 0 1 {name=l72 lab=ph1e}
C {sky130_stdcells/clkinv_16.sym} 1000 840 0 0 {name=xd3_ph1e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 840 0 0 {name=l73 lab=ph1e_n}
C {lab_pin.sym} 1040 840 0 1 {name=l74 lab=ph1e}
C {sky130_stdcells/clkinv_16.sym} 1000 960 0 0 {name=xd0_ph1eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 960 0 0 {name=l75 lab=ph1eb_n}
C {lab_pin.sym} 1040 960 0 1 {name=l76 lab=ph1eb}
C {sky130_stdcells/clkinv_16.sym} 1000 1080 0 0 {name=xd1_ph1eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1080 0 0 {name=l77 lab=ph1eb_n}
C {lab_pin.sym} 1040 1080 0 1 {name=l78 lab=ph1eb}
C {sky130_stdcells/clkinv_16.sym} 1000 1200 0 0 {name=xd2_ph1eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1200 0 0 {name=l79 lab=ph1eb_n}
C {lab_pin.sym} 1040 1200 0 1 {name=l80 lab=ph1eb}
C {sky130_stdcells/clkinv_16.sym} 1000 1320 0 0 {name=xd3_ph1eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1320 0 0 {name=l81 lab=ph1eb_n}
C {lab_pin.sym} 1040 1320 0 1 {name=l82 lab=ph1eb}
C {sky130_stdcells/inv_12.sym} 1000 1440 0 0 {name=xa_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1440 0 0 {name=l83 lab=q2}
C {lab_pin.sym} 1040 1440 0 1 {name=l84 lab=ph2_n}
T {predriver, true path} 1070 1390 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1500 0 0 0 {name=xb_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 0 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 1540 0 0 1 {name=l86 lab=ph2_p}
T {one stage more for the complement} 1570 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1500 120 0 0 {name=xc_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 120 0 0 {name=l87 lab=ph2_p}
C {lab_pin.sym} 1540 120 0 1 {name=l88 lab=ph2b_n}
T {strong pull-up keeps the complement within 0.2 ns} 1570 70 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1500 240 0 0 {name=xd0_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 240 0 0 {name=l89 lab=ph2_n}
C {lab_pin.sym} 1540 240 0 1 {name=l90 lab=ph2}
T {1.5 pF load} 1570 190 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1500 360 0 0 {name=xd1_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 360 0 0 {name=l91 lab=ph2_n}
C {lab_pin.sym} 1540 360 0 1 {name=l92 lab=ph2}
C {sky130_stdcells/clkinv_16.sym} 1500 480 0 0 {name=xd2_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 480 0 0 {name=l93 lab=ph2_n}
C {lab_pin.sym} 1540 480 0 1 {name=l94 lab=ph2}
C {sky130_stdcells/clkinv_16.sym} 1500 600 0 0 {name=xd3_ph2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 600 0 0 {name=l95 lab=ph2_n}
C {lab_pin.sym} 1540 600 0 1 {name=l96 lab=ph2}
C {sky130_stdcells/clkinv_16.sym} 1500 720 0 0 {name=xd0_ph2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 720 0 0 {name=l97 lab=ph2b_n}
C {lab_pin.sym} 1540 720 0 1 {name=l98 lab=ph2b}
C {sky130_stdcells/clkinv_16.sym} 1500 840 0 0 {name=xd1_ph2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 840 0 0 {name=l99 lab=ph2b_n}
C {lab_pin.sym} 1540 840 0 1 {name=l100 lab=ph2b}
C {sky130_stdcells/clkinv_16.sym} 1500 960 0 0 {name=xd2_ph2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 960 0 0 {name=l101 lab=ph2b_n}
C {lab_pin.sym} 1540 960 0 1 {name=l102 lab=ph2b}
C {sky130_stdcells/clkinv_16.sym} 1500 1080 0 0 {name=xd3_ph2b VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1080 0 0 {name=l103 lab=ph2b_n}
C {lab_pin.sym} 1540 1080 0 1 {name=l104 lab=ph2b}
C {sky130_stdcells/inv_12.sym} 1500 1200 0 0 {name=xa_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1200 0 0 {name=l105 lab=qe2}
C {lab_pin.sym} 1540 1200 0 1 {name=l106 lab=ph2e_n}
T {predriver, true path} 1570 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1500 1320 0 0 {name=xb_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1320 0 0 {name=l107 lab=qe2}
C {lab_pin.sym} 1540 1320 0 1 {name=l108 lab=ph2e_p}
T {one stage more for the complement} 1570 1270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_16.sym} 1500 1440 0 0 {name=xc_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1440 0 0 {name=l109 lab=ph2e_p}
C {lab_pin.sym} 1540 1440 0 1 {name=l110 lab=ph2eb_n}
T {strong pull-up keeps the complement within 0.2 ns} 1570 1390 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 2000 0 0 0 {name=xd0_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 0 0 0 {name=l111 lab=ph2e_n}
C {lab_pin.sym} 2040 0 0 1 {name=l112 lab=ph2e}
T {1.5 pF load} 2070 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 2000 120 0 0 {name=xd1_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 120 0 0 {name=l113 lab=ph2e_n}
C {lab_pin.sym} 2040 120 0 1 {name=l114 lab=ph2e}
C {sky130_stdcells/clkinv_16.sym} 2000 240 0 0 {name=xd2_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 240 0 0 {name=l115 lab=ph2e_n}
C {lab_pin.sym} 2040 240 0 1 {name=l116 lab=ph2e}
C {sky130_stdcells/clkinv_16.sym} 2000 360 0 0 {name=xd3_ph2e VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 360 0 0 {name=l117 lab=ph2e_n}
C {lab_pin.sym} 2040 360 0 1 {name=l118 lab=ph2e}
C {sky130_stdcells/clkinv_16.sym} 2000 480 0 0 {name=xd0_ph2eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 480 0 0 {name=l119 lab=ph2eb_n}
C {lab_pin.sym} 2040 480 0 1 {name=l120 lab=ph2eb}
C {sky130_stdcells/clkinv_16.sym} 2000 600 0 0 {name=xd1_ph2eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 600 0 0 {name=l121 lab=ph2eb_n}
C {lab_pin.sym} 2040 600 0 1 {name=l122 lab=ph2eb}
C {sky130_stdcells/clkinv_16.sym} 2000 720 0 0 {name=xd2_ph2eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 720 0 0 {name=l123 lab=ph2eb_n}
C {lab_pin.sym} 2040 720 0 1 {name=l124 lab=ph2eb}
C {sky130_stdcells/clkinv_16.sym} 2000 840 0 0 {name=xd3_ph2eb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 840 0 0 {name=l125 lab=ph2eb_n}
C {lab_pin.sym} 2040 840 0 1 {name=l126 lab=ph2eb}
C {sky130_stdcells/nand2_2.sym} 2000 960 0 0 {name=xcmpn VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1940 940 0 0 {name=l127 lab=ph2eb}
C {lab_pin.sym} 1940 980 0 0 {name=l128 lab=en2}
C {lab_pin.sym} 2060 960 0 1 {name=l129 lab=cmpclkn}
T {rises after ph2e falls, drops on the phase 2 enable} 2070 910 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 2000 1080 0 0 {name=xcmp VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 1080 0 0 {name=l130 lab=cmpclkn}
C {lab_pin.sym} 2040 1080 0 1 {name=l131 lab=cmpclk}
T {two comparators, 30 fF} 2070 1030 0 0 0.2 0.2 {}
