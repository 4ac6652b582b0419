v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail1.sch  One rail of the first complex integrator} -600 -900 0 0 0.4 0.4 {}
T {Every capacitor of one side shares a top-plate node (tn, tp): on vcm in phase 1 through ph1e, on the summing node in phase 2 through ph2e.} -600 -860 0 0 0.25 0.25 {}
T {Bottom plates of the two sides are shorted in phase 2, so only differential charge moves. Cd samples the opposite output, so it dumps inverted.} -600 -830 0 0 0.25 0.25 {}
C {iopin.sym} -600 -760 0 0 {name=p1 lab=sn}
C {iopin.sym} -600 -730 0 0 {name=p2 lab=sp}
C {iopin.sym} -600 -700 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -670 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=inp}
C {ipin.sym} -600 -610 0 0 {name=p6 lab=inn}
C {ipin.sym} -600 -580 0 0 {name=p7 lab=crossp}
C {ipin.sym} -600 -550 0 0 {name=p8 lab=crossn}
C {iopin.sym} -600 -520 0 0 {name=p9 lab=tn}
C {iopin.sym} -600 -490 0 0 {name=p10 lab=tp}
C {iopin.sym} -600 -460 0 0 {name=p11 lab=bsn}
C {iopin.sym} -600 -430 0 0 {name=p12 lab=bsp}
C {iopin.sym} -600 -400 0 0 {name=p13 lab=bcn}
C {iopin.sym} -600 -370 0 0 {name=p14 lab=bcp}
C {ipin.sym} -600 -340 0 0 {name=p15 lab=add}
C {ipin.sym} -600 -310 0 0 {name=p16 lab=addb}
C {ipin.sym} -600 -280 0 0 {name=p17 lab=sub}
C {ipin.sym} -600 -250 0 0 {name=p18 lab=subb}
C {iopin.sym} -600 -220 0 0 {name=p19 lab=vrefp}
C {iopin.sym} -600 -190 0 0 {name=p20 lab=vrefn}
C {iopin.sym} -600 -160 0 0 {name=p21 lab=vcm}
C {ipin.sym} -600 -130 0 0 {name=p22 lab=ph1}
C {ipin.sym} -600 -100 0 0 {name=p23 lab=ph1b}
C {ipin.sym} -600 -70 0 0 {name=p24 lab=ph1e}
C {ipin.sym} -600 -40 0 0 {name=p25 lab=ph1eb}
C {ipin.sym} -600 -10 0 0 {name=p26 lab=ph2}
C {ipin.sym} -600 20 0 0 {name=p27 lab=ph2b}
C {ipin.sym} -600 50 0 0 {name=p28 lab=ph2e}
C {ipin.sym} -600 80 0 0 {name=p29 lab=ph2eb}
C {ipin.sym} -600 110 0 0 {name=p30 lab=rst}
C {ipin.sym} -600 140 0 0 {name=p31 lab=rstb}
C {ipin.sym} -600 170 0 0 {name=p32 lab=trima0}
C {ipin.sym} -600 200 0 0 {name=p33 lab=trima1}
C {ipin.sym} -600 230 0 0 {name=p34 lab=trima2}
C {ipin.sym} -600 260 0 0 {name=p35 lab=trima3}
C {ipin.sym} -600 290 0 0 {name=p36 lab=trima4}
C {ipin.sym} -600 320 0 0 {name=p37 lab=trimab0}
C {ipin.sym} -600 350 0 0 {name=p38 lab=trimab1}
C {ipin.sym} -600 380 0 0 {name=p39 lab=trimab2}
C {ipin.sym} -600 410 0 0 {name=p40 lab=trimab3}
C {ipin.sym} -600 440 0 0 {name=p41 lab=trimab4}
C {ipin.sym} -600 470 0 0 {name=p42 lab=trimc0}
C {ipin.sym} -600 500 0 0 {name=p43 lab=trimc1}
C {ipin.sym} -600 530 0 0 {name=p44 lab=trimc2}
C {ipin.sym} -600 560 0 0 {name=p45 lab=trimc3}
C {ipin.sym} -600 590 0 0 {name=p46 lab=trimc4}
C {ipin.sym} -600 620 0 0 {name=p47 lab=trimcb0}
C {ipin.sym} -600 650 0 0 {name=p48 lab=trimcb1}
C {ipin.sym} -600 680 0 0 {name=p49 lab=trimcb2}
C {ipin.sym} -600 710 0 0 {name=p50 lab=trimcb3}
C {ipin.sym} -600 740 0 0 {name=p51 lab=trimcb4}
C {iopin.sym} -600 770 0 0 {name=p52 lab=vdda}

T {n side: charge into sn moves outp} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=Cin[1:0] model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 0 {name=l_Cin10_0 lab=sn}
C {lab_pin.sym} 0 -670 0 0 {name=l_Cin10_1 lab=outp}
T {Ci 2.50 pF in two plates, so k1 = Cs1/Ci = 0.298. Every fixed capacitor is split into equal plates of one array shared with the other rail.} 50 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=Csn[3:0] model=cap_mim_m3_1 W=9.16 L=9.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l_Csn_0 lab=tn}
C {lab_pin.sym} 300 -670 0 0 {name=l_Csn_1 lab=bsn}
T {fixed Cs, 233 units of 2.98 fF (0.693 pF), in four plates of half the former 18.47 um side, which keeps the total exactly} 350 -720 0 0 0.2 0.2 {}
C {trims.sym} 600 -650 0 0 {name=xtsn}
C {lab_pin.sym} 600 -750 0 0 {name=l_xtsn_0 lab=tn}
C {lab_pin.sym} 600 -550 0 0 {name=l_xtsn_1 lab=bsn}
C {lab_pin.sym} 680 -710 0 0 {name=l_xtsn_2 lab=vcm}
C {lab_pin.sym} 680 -690 0 0 {name=l_xtsn_3 lab=vdda}
C {lab_pin.sym} 520 -710 0 0 {name=l_xtsn_4 lab=trima0}
C {lab_pin.sym} 520 -690 0 0 {name=l_xtsn_5 lab=trima1}
C {lab_pin.sym} 520 -670 0 0 {name=l_xtsn_6 lab=trima2}
C {lab_pin.sym} 520 -650 0 0 {name=l_xtsn_7 lab=trima3}
C {lab_pin.sym} 520 -630 0 0 {name=l_xtsn_8 lab=trima4}
C {lab_pin.sym} 680 -650 0 0 {name=l_xtsn_9 lab=trimab0}
C {lab_pin.sym} 680 -630 0 0 {name=l_xtsn_10 lab=trimab1}
C {lab_pin.sym} 680 -610 0 0 {name=l_xtsn_11 lab=trimab2}
C {lab_pin.sym} 680 -590 0 0 {name=l_xtsn_12 lab=trimab3}
C {lab_pin.sym} 680 -570 0 0 {name=l_xtsn_13 lab=trimab4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -700 0 0 {name=Cdacn[1:0] model=cap_mim_m3_1 W=13.49 L=13.49 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -730 0 0 {name=l_Cdacn_0 lab=tn}
C {lab_pin.sym} 900 -670 0 0 {name=l_Cdacn_1 lab=bdn}
T {Cdac = Cs1 at mid-code (0.744 pF) in two plates, apart from Cs so reference charge is data independent} 950 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -700 0 0 {name=Cdn[3:0] model=cap_mim_m3_1 W=22.95 L=22.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 0 {name=l_Cdn20_0 lab=tn}
C {lab_pin.sym} 1200 -670 0 0 {name=l_Cdn20_1 lab=bfn}
T {Cd 1.707 Ci (4.27 pF) in four plates, the nearest 10 nm side (+0.03 %); four keep them under the Ci plate height} 1250 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -700 0 0 {name=Ccn[3:0] model=cap_mim_m3_1 W=14.20 L=14.20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l_Ccn_0 lab=tn}
C {lab_pin.sym} 1500 -670 0 0 {name=l_Ccn_1 lab=bcn}
T {fixed Cc, 233 units of 7.07 fF (1.647 pF), in four plates of half the former 28.55 um side, which keeps the total exactly} 1550 -720 0 0 0.2 0.2 {}
C {trimc.sym} 1800 -650 0 0 {name=xtcn}
C {lab_pin.sym} 1800 -750 0 0 {name=l_xtcn_0 lab=tn}
C {lab_pin.sym} 1800 -550 0 0 {name=l_xtcn_1 lab=bcn}
C {lab_pin.sym} 1880 -710 0 0 {name=l_xtcn_2 lab=vcm}
C {lab_pin.sym} 1880 -690 0 0 {name=l_xtcn_3 lab=vdda}
C {lab_pin.sym} 1720 -710 0 0 {name=l_xtcn_4 lab=trimc0}
C {lab_pin.sym} 1720 -690 0 0 {name=l_xtcn_5 lab=trimc1}
C {lab_pin.sym} 1720 -670 0 0 {name=l_xtcn_6 lab=trimc2}
C {lab_pin.sym} 1720 -650 0 0 {name=l_xtcn_7 lab=trimc3}
C {lab_pin.sym} 1720 -630 0 0 {name=l_xtcn_8 lab=trimc4}
C {lab_pin.sym} 1880 -650 0 0 {name=l_xtcn_9 lab=trimcb0}
C {lab_pin.sym} 1880 -630 0 0 {name=l_xtcn_10 lab=trimcb1}
C {lab_pin.sym} 1880 -610 0 0 {name=l_xtcn_11 lab=trimcb2}
C {lab_pin.sym} 1880 -590 0 0 {name=l_xtcn_12 lab=trimcb3}
C {lab_pin.sym} 1880 -570 0 0 {name=l_xtcn_13 lab=trimcb4}
C {swtg16.sym} 0 -400 0 0 {name=xtvn}
C {lab_pin.sym} -40 -400 0 0 {name=l_xtvn_0 lab=tn}
C {lab_pin.sym} 40 -400 0 0 {name=l_xtvn_1 lab=vcm}
C {lab_pin.sym} 0 -440 0 0 {name=l_xtvn_2 lab=ph1e}
C {lab_pin.sym} 0 -360 0 0 {name=l_xtvn_3 lab=ph1eb}
C {lab_pin.sym} -20 -360 0 0 {name=l_xtvn_4 lab=vcm}
C {lab_pin.sym} 20 -360 0 0 {name=l_xtvn_5 lab=vdda}
T {top plates to vcm: 7.5 pF, 43 ohm at tt} 50 -420 0 0 0.2 0.2 {}
C {swtg16.sym} 300 -400 0 0 {name=xtsn2}
C {lab_pin.sym} 260 -400 0 0 {name=l_xtsn2_0 lab=tn}
C {lab_pin.sym} 340 -400 0 0 {name=l_xtsn2_1 lab=sn}
C {lab_pin.sym} 300 -440 0 0 {name=l_xtsn2_2 lab=ph2e}
C {lab_pin.sym} 300 -360 0 0 {name=l_xtsn2_3 lab=ph2eb}
C {lab_pin.sym} 280 -360 0 0 {name=l_xtsn2_4 lab=vcm}
C {lab_pin.sym} 320 -360 0 0 {name=l_xtsn2_5 lab=vdda}
T {top plates to summing node, same size} 350 -420 0 0 0.2 0.2 {}
C {swtg2.sym} 600 -400 0 0 {name=xinn}
C {lab_pin.sym} 560 -400 0 0 {name=l_xinn_0 lab=inp}
C {lab_pin.sym} 640 -400 0 0 {name=l_xinn_1 lab=bsn}
C {lab_pin.sym} 600 -440 0 0 {name=l_xinn_2 lab=ph1}
C {lab_pin.sym} 600 -360 0 0 {name=l_xinn_3 lab=ph1b}
C {lab_pin.sym} 580 -360 0 0 {name=l_xinn_4 lab=vcm}
C {lab_pin.sym} 620 -360 0 0 {name=l_xinn_5 lab=vdda}
T {input sample, behind the 1 kohm source} 650 -420 0 0 0.2 0.2 {}
C {swtg2.sym} 900 -400 0 0 {name=xaddn}
C {lab_pin.sym} 860 -400 0 0 {name=l_xaddn_0 lab=vrefp}
C {lab_pin.sym} 940 -400 0 0 {name=l_xaddn_1 lab=bdn}
C {lab_pin.sym} 900 -440 0 0 {name=l_xaddn_2 lab=add}
C {lab_pin.sym} 900 -360 0 0 {name=l_xaddn_3 lab=addb}
C {lab_pin.sym} 880 -360 0 0 {name=l_xaddn_4 lab=vcm}
C {lab_pin.sym} 920 -360 0 0 {name=l_xaddn_5 lab=vdda}
T {reference 1 kohm dominates} 950 -420 0 0 0.2 0.2 {}
C {swtg2.sym} 1200 -400 0 0 {name=xsubn}
C {lab_pin.sym} 1160 -400 0 0 {name=l_xsubn_0 lab=vrefn}
C {lab_pin.sym} 1240 -400 0 0 {name=l_xsubn_1 lab=bdn}
C {lab_pin.sym} 1200 -440 0 0 {name=l_xsubn_2 lab=sub}
C {lab_pin.sym} 1200 -360 0 0 {name=l_xsubn_3 lab=subb}
C {lab_pin.sym} 1180 -360 0 0 {name=l_xsubn_4 lab=vcm}
C {lab_pin.sym} 1220 -360 0 0 {name=l_xsubn_5 lab=vdda}
C {swtg8.sym} 1500 -400 0 0 {name=xfbn}
C {lab_pin.sym} 1460 -400 0 0 {name=l_xfbn_0 lab=outn}
C {lab_pin.sym} 1540 -400 0 0 {name=l_xfbn_1 lab=bfn}
C {lab_pin.sym} 1500 -440 0 0 {name=l_xfbn_2 lab=ph1}
C {lab_pin.sym} 1500 -360 0 0 {name=l_xfbn_3 lab=ph1b}
C {lab_pin.sym} 1480 -360 0 0 {name=l_xfbn_4 lab=vcm}
C {lab_pin.sym} 1520 -360 0 0 {name=l_xfbn_5 lab=vdda}
T {Cd 4.27 pF, 110 ohm at tt} 1550 -420 0 0 0.2 0.2 {}
C {swtg4.sym} 1800 -400 0 0 {name=xcrn}
C {lab_pin.sym} 1760 -400 0 0 {name=l_xcrn_0 lab=crossp}
C {lab_pin.sym} 1840 -400 0 0 {name=l_xcrn_1 lab=bcn}
C {lab_pin.sym} 1800 -440 0 0 {name=l_xcrn_2 lab=ph1}
C {lab_pin.sym} 1800 -360 0 0 {name=l_xcrn_3 lab=ph1b}
C {lab_pin.sym} 1780 -360 0 0 {name=l_xcrn_4 lab=vcm}
C {lab_pin.sym} 1820 -360 0 0 {name=l_xcrn_5 lab=vdda}
T {Cc 1.8 pF, 220 ohm at tt} 1850 -420 0 0 0.2 0.2 {}
C {swtg2.sym} 2100 -400 0 0 {name=xrstn}
C {lab_pin.sym} 2060 -400 0 0 {name=l_xrstn_0 lab=sn}
C {lab_pin.sym} 2140 -400 0 0 {name=l_xrstn_1 lab=outp}
C {lab_pin.sym} 2100 -440 0 0 {name=l_xrstn_2 lab=rst}
C {lab_pin.sym} 2100 -360 0 0 {name=l_xrstn_3 lab=rstb}
C {lab_pin.sym} 2080 -360 0 0 {name=l_xrstn_4 lab=vcm}
C {lab_pin.sym} 2120 -360 0 0 {name=l_xrstn_5 lab=vdda}
T {integrator reset} 2150 -420 0 0 0.2 0.2 {}

T {p side: mirror of the n side} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cip[1:0] model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cip10_0 lab=sp}
C {lab_pin.sym} 0 30 0 0 {name=l_Cip10_1 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Csp[3:0] model=cap_mim_m3_1 W=9.16 L=9.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l_Csp_0 lab=tp}
C {lab_pin.sym} 300 30 0 0 {name=l_Csp_1 lab=bsp}
C {trims.sym} 600 50 0 0 {name=xtsp}
C {lab_pin.sym} 600 -50 0 0 {name=l_xtsp_0 lab=tp}
C {lab_pin.sym} 600 150 0 0 {name=l_xtsp_1 lab=bsp}
C {lab_pin.sym} 680 -10 0 0 {name=l_xtsp_2 lab=vcm}
C {lab_pin.sym} 680 10 0 0 {name=l_xtsp_3 lab=vdda}
C {lab_pin.sym} 520 -10 0 0 {name=l_xtsp_4 lab=trima0}
C {lab_pin.sym} 520 10 0 0 {name=l_xtsp_5 lab=trima1}
C {lab_pin.sym} 520 30 0 0 {name=l_xtsp_6 lab=trima2}
C {lab_pin.sym} 520 50 0 0 {name=l_xtsp_7 lab=trima3}
C {lab_pin.sym} 520 70 0 0 {name=l_xtsp_8 lab=trima4}
C {lab_pin.sym} 680 50 0 0 {name=l_xtsp_9 lab=trimab0}
C {lab_pin.sym} 680 70 0 0 {name=l_xtsp_10 lab=trimab1}
C {lab_pin.sym} 680 90 0 0 {name=l_xtsp_11 lab=trimab2}
C {lab_pin.sym} 680 110 0 0 {name=l_xtsp_12 lab=trimab3}
C {lab_pin.sym} 680 130 0 0 {name=l_xtsp_13 lab=trimab4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cdacp[1:0] model=cap_mim_m3_1 W=13.49 L=13.49 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_Cdacp_0 lab=tp}
C {lab_pin.sym} 900 30 0 0 {name=l_Cdacp_1 lab=bdp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cdp[3:0] model=cap_mim_m3_1 W=22.95 L=22.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l_Cdp20_0 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=l_Cdp20_1 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Ccp[3:0] model=cap_mim_m3_1 W=14.20 L=14.20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l_Ccp_0 lab=tp}
C {lab_pin.sym} 1500 30 0 0 {name=l_Ccp_1 lab=bcp}
C {trimc.sym} 1800 50 0 0 {name=xtcp}
C {lab_pin.sym} 1800 -50 0 0 {name=l_xtcp_0 lab=tp}
C {lab_pin.sym} 1800 150 0 0 {name=l_xtcp_1 lab=bcp}
C {lab_pin.sym} 1880 -10 0 0 {name=l_xtcp_2 lab=vcm}
C {lab_pin.sym} 1880 10 0 0 {name=l_xtcp_3 lab=vdda}
C {lab_pin.sym} 1720 -10 0 0 {name=l_xtcp_4 lab=trimc0}
C {lab_pin.sym} 1720 10 0 0 {name=l_xtcp_5 lab=trimc1}
C {lab_pin.sym} 1720 30 0 0 {name=l_xtcp_6 lab=trimc2}
C {lab_pin.sym} 1720 50 0 0 {name=l_xtcp_7 lab=trimc3}
C {lab_pin.sym} 1720 70 0 0 {name=l_xtcp_8 lab=trimc4}
C {lab_pin.sym} 1880 50 0 0 {name=l_xtcp_9 lab=trimcb0}
C {lab_pin.sym} 1880 70 0 0 {name=l_xtcp_10 lab=trimcb1}
C {lab_pin.sym} 1880 90 0 0 {name=l_xtcp_11 lab=trimcb2}
C {lab_pin.sym} 1880 110 0 0 {name=l_xtcp_12 lab=trimcb3}
C {lab_pin.sym} 1880 130 0 0 {name=l_xtcp_13 lab=trimcb4}
C {swtg16.sym} 0 300 0 0 {name=xtvp}
C {lab_pin.sym} -40 300 0 0 {name=l_xtvp_0 lab=tp}
C {lab_pin.sym} 40 300 0 0 {name=l_xtvp_1 lab=vcm}
C {lab_pin.sym} 0 260 0 0 {name=l_xtvp_2 lab=ph1e}
C {lab_pin.sym} 0 340 0 0 {name=l_xtvp_3 lab=ph1eb}
C {lab_pin.sym} -20 340 0 0 {name=l_xtvp_4 lab=vcm}
C {lab_pin.sym} 20 340 0 0 {name=l_xtvp_5 lab=vdda}
C {swtg16.sym} 300 300 0 0 {name=xtsp2}
C {lab_pin.sym} 260 300 0 0 {name=l_xtsp2_0 lab=tp}
C {lab_pin.sym} 340 300 0 0 {name=l_xtsp2_1 lab=sp}
C {lab_pin.sym} 300 260 0 0 {name=l_xtsp2_2 lab=ph2e}
C {lab_pin.sym} 300 340 0 0 {name=l_xtsp2_3 lab=ph2eb}
C {lab_pin.sym} 280 340 0 0 {name=l_xtsp2_4 lab=vcm}
C {lab_pin.sym} 320 340 0 0 {name=l_xtsp2_5 lab=vdda}
C {swtg2.sym} 600 300 0 0 {name=xinp}
C {lab_pin.sym} 560 300 0 0 {name=l_xinp_0 lab=inn}
C {lab_pin.sym} 640 300 0 0 {name=l_xinp_1 lab=bsp}
C {lab_pin.sym} 600 260 0 0 {name=l_xinp_2 lab=ph1}
C {lab_pin.sym} 600 340 0 0 {name=l_xinp_3 lab=ph1b}
C {lab_pin.sym} 580 340 0 0 {name=l_xinp_4 lab=vcm}
C {lab_pin.sym} 620 340 0 0 {name=l_xinp_5 lab=vdda}
C {swtg2.sym} 900 300 0 0 {name=xaddp}
C {lab_pin.sym} 860 300 0 0 {name=l_xaddp_0 lab=vrefn}
C {lab_pin.sym} 940 300 0 0 {name=l_xaddp_1 lab=bdp}
C {lab_pin.sym} 900 260 0 0 {name=l_xaddp_2 lab=add}
C {lab_pin.sym} 900 340 0 0 {name=l_xaddp_3 lab=addb}
C {lab_pin.sym} 880 340 0 0 {name=l_xaddp_4 lab=vcm}
C {lab_pin.sym} 920 340 0 0 {name=l_xaddp_5 lab=vdda}
C {swtg2.sym} 1200 300 0 0 {name=xsubp}
C {lab_pin.sym} 1160 300 0 0 {name=l_xsubp_0 lab=vrefp}
C {lab_pin.sym} 1240 300 0 0 {name=l_xsubp_1 lab=bdp}
C {lab_pin.sym} 1200 260 0 0 {name=l_xsubp_2 lab=sub}
C {lab_pin.sym} 1200 340 0 0 {name=l_xsubp_3 lab=subb}
C {lab_pin.sym} 1180 340 0 0 {name=l_xsubp_4 lab=vcm}
C {lab_pin.sym} 1220 340 0 0 {name=l_xsubp_5 lab=vdda}
C {swtg8.sym} 1500 300 0 0 {name=xfbp}
C {lab_pin.sym} 1460 300 0 0 {name=l_xfbp_0 lab=outp}
C {lab_pin.sym} 1540 300 0 0 {name=l_xfbp_1 lab=bfp}
C {lab_pin.sym} 1500 260 0 0 {name=l_xfbp_2 lab=ph1}
C {lab_pin.sym} 1500 340 0 0 {name=l_xfbp_3 lab=ph1b}
C {lab_pin.sym} 1480 340 0 0 {name=l_xfbp_4 lab=vcm}
C {lab_pin.sym} 1520 340 0 0 {name=l_xfbp_5 lab=vdda}
C {swtg4.sym} 1800 300 0 0 {name=xcrp}
C {lab_pin.sym} 1760 300 0 0 {name=l_xcrp_0 lab=crossn}
C {lab_pin.sym} 1840 300 0 0 {name=l_xcrp_1 lab=bcp}
C {lab_pin.sym} 1800 260 0 0 {name=l_xcrp_2 lab=ph1}
C {lab_pin.sym} 1800 340 0 0 {name=l_xcrp_3 lab=ph1b}
C {lab_pin.sym} 1780 340 0 0 {name=l_xcrp_4 lab=vcm}
C {lab_pin.sym} 1820 340 0 0 {name=l_xcrp_5 lab=vdda}
C {swtg2.sym} 2100 300 0 0 {name=xrstp}
C {lab_pin.sym} 2060 300 0 0 {name=l_xrstp_0 lab=sp}
C {lab_pin.sym} 2140 300 0 0 {name=l_xrstp_1 lab=outn}
C {lab_pin.sym} 2100 260 0 0 {name=l_xrstp_2 lab=rst}
C {lab_pin.sym} 2100 340 0 0 {name=l_xrstp_3 lab=rstb}
C {lab_pin.sym} 2080 340 0 0 {name=l_xrstp_4 lab=vcm}
C {lab_pin.sym} 2120 340 0 0 {name=l_xrstp_5 lab=vdda}

T {bottom plates shorted in phase 2, each sized with its capacitor} 0 500 0 0 0.3 0.3 {}
C {swtg2.sym} 0 600 0 0 {name=xshs}
C {lab_pin.sym} -40 600 0 0 {name=l_xshs_0 lab=bsn}
C {lab_pin.sym} 40 600 0 0 {name=l_xshs_1 lab=bsp}
C {lab_pin.sym} 0 560 0 0 {name=l_xshs_2 lab=ph2}
C {lab_pin.sym} 0 640 0 0 {name=l_xshs_3 lab=ph2b}
C {lab_pin.sym} -20 640 0 0 {name=l_xshs_4 lab=vcm}
C {lab_pin.sym} 20 640 0 0 {name=l_xshs_5 lab=vdda}
C {swtg2.sym} 300 600 0 0 {name=xshd}
C {lab_pin.sym} 260 600 0 0 {name=l_xshd_0 lab=bdn}
C {lab_pin.sym} 340 600 0 0 {name=l_xshd_1 lab=bdp}
C {lab_pin.sym} 300 560 0 0 {name=l_xshd_2 lab=ph2}
C {lab_pin.sym} 300 640 0 0 {name=l_xshd_3 lab=ph2b}
C {lab_pin.sym} 280 640 0 0 {name=l_xshd_4 lab=vcm}
C {lab_pin.sym} 320 640 0 0 {name=l_xshd_5 lab=vdda}
C {swtg8.sym} 600 600 0 0 {name=xshf}
C {lab_pin.sym} 560 600 0 0 {name=l_xshf_0 lab=bfn}
C {lab_pin.sym} 640 600 0 0 {name=l_xshf_1 lab=bfp}
C {lab_pin.sym} 600 560 0 0 {name=l_xshf_2 lab=ph2}
C {lab_pin.sym} 600 640 0 0 {name=l_xshf_3 lab=ph2b}
C {lab_pin.sym} 580 640 0 0 {name=l_xshf_4 lab=vcm}
C {lab_pin.sym} 620 640 0 0 {name=l_xshf_5 lab=vdda}
C {swtg4.sym} 900 600 0 0 {name=xshc}
C {lab_pin.sym} 860 600 0 0 {name=l_xshc_0 lab=bcn}
C {lab_pin.sym} 940 600 0 0 {name=l_xshc_1 lab=bcp}
C {lab_pin.sym} 900 560 0 0 {name=l_xshc_2 lab=ph2}
C {lab_pin.sym} 900 640 0 0 {name=l_xshc_3 lab=ph2b}
C {lab_pin.sym} 880 640 0 0 {name=l_xshc_4 lab=vcm}
C {lab_pin.sym} 920 640 0 0 {name=l_xshc_5 lab=vdda}
