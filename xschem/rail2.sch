v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail2.sch  One rail of the second complex integrator} -600 -900 0 0 0.4 0.4 {}
T {Same charge plan as rail1, with Cg from the first stage and one DAC capacitor pair for each decision.} -600 -860 0 0 0.25 0.25 {}
C {iopin.sym} -600 -760 0 0 {name=p_sn lab=sn}
C {iopin.sym} -600 -730 0 0 {name=p_sp lab=sp}
C {iopin.sym} -600 -700 0 0 {name=p_outp lab=outp}
C {iopin.sym} -600 -670 0 0 {name=p_outn lab=outn}
C {ipin.sym} -600 -640 0 0 {name=p_gp lab=gp}
C {ipin.sym} -600 -610 0 0 {name=p_gn lab=gn}
C {ipin.sym} -600 -580 0 0 {name=p_crossp lab=crossp}
C {ipin.sym} -600 -550 0 0 {name=p_crossn lab=crossn}
C {ipin.sym} -600 -520 0 0 {name=p_add1 lab=add1}
C {ipin.sym} -600 -490 0 0 {name=p_add1b lab=add1b}
C {ipin.sym} -600 -460 0 0 {name=p_sub1 lab=sub1}
C {ipin.sym} -600 -430 0 0 {name=p_sub1b lab=sub1b}
C {ipin.sym} -600 -400 0 0 {name=p_add2 lab=add2}
C {ipin.sym} -600 -370 0 0 {name=p_add2b lab=add2b}
C {ipin.sym} -600 -340 0 0 {name=p_sub2 lab=sub2}
C {ipin.sym} -600 -310 0 0 {name=p_sub2b lab=sub2b}
C {iopin.sym} -600 -280 0 0 {name=p_vrefp lab=vrefp}
C {iopin.sym} -600 -250 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} -600 -220 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -600 -190 0 0 {name=p_ph1 lab=ph1}
C {ipin.sym} -600 -160 0 0 {name=p_ph1b lab=ph1b}
C {ipin.sym} -600 -130 0 0 {name=p_ph1e lab=ph1e}
C {ipin.sym} -600 -100 0 0 {name=p_ph1eb lab=ph1eb}
C {ipin.sym} -600 -70 0 0 {name=p_ph2 lab=ph2}
C {ipin.sym} -600 -40 0 0 {name=p_ph2b lab=ph2b}
C {ipin.sym} -600 -10 0 0 {name=p_ph2e lab=ph2e}
C {ipin.sym} -600 20 0 0 {name=p_ph2eb lab=ph2eb}
C {ipin.sym} -600 50 0 0 {name=p_rst lab=rst}
C {ipin.sym} -600 80 0 0 {name=p_rstb lab=rstb}
C {iopin.sym} -600 110 0 0 {name=p_vdda lab=vdda}

T {n side: charge into sn moves outp} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=Cin model=cap_mim_m3_1 W=17.13 L=17.13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 0 {name=l_Cin_0 lab=sn}
C {lab_pin.sym} 0 -670 0 0 {name=l_Cin_1 lab=outp}
T {Ci 0.60 pF} 50 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -700 0 0 {name=Cgn model=cap_mim_m3_1 W=10.77 L=10.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l_Cgn_0 lab=tn}
C {lab_pin.sym} 300 -670 0 0 {name=l_Cgn_1 lab=bgn}
T {Cg 0.4 Ci (k2 / k1)} 350 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=Can model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -730 0 0 {name=l_Can_0 lab=tn}
C {lab_pin.sym} 600 -670 0 0 {name=l_Can_1 lab=ban}
T {DAC of V_I, 1.414 k2 Ci (0.10 pF)} 650 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -700 0 0 {name=Cbn model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -730 0 0 {name=l_Cbn_0 lab=tn}
C {lab_pin.sym} 900 -670 0 0 {name=l_Cbn_1 lab=bbn}
T {DAC of V_Q, same} 950 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -700 0 0 {name=Cdn model=cap_mim_m3_1 W=22.44 L=22.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 0 {name=l_Cdn_0 lab=tn}
C {lab_pin.sym} 1200 -670 0 0 {name=l_Cdn_1 lab=bfn}
T {Cd 1.707 Ci (1.02 pF)} 1250 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -700 0 0 {name=Ccn model=cap_mim_m3_1 W=14.38 L=14.38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -730 0 0 {name=l_Ccn_0 lab=tn}
C {lab_pin.sym} 1500 -670 0 0 {name=l_Ccn_1 lab=bcn}
T {Cc 0.707 Ci (0.42 pF)} 1550 -720 0 0 0.2 0.2 {}
C {swtg4.sym} 0 -400 0 0 {name=xtvn}
C {lab_pin.sym} -40 -400 0 0 {name=l_xtvn_0 lab=tn}
C {lab_pin.sym} 40 -400 0 0 {name=l_xtvn_1 lab=vcm}
C {lab_pin.sym} 0 -440 0 0 {name=l_xtvn_2 lab=ph1e}
C {lab_pin.sym} 0 -360 0 0 {name=l_xtvn_3 lab=ph1eb}
C {lab_pin.sym} -20 -360 0 0 {name=l_xtvn_4 lab=vcm}
C {lab_pin.sym} 20 -360 0 0 {name=l_xtvn_5 lab=vdda}
T {top plates to vcm: 1.9 pF, 170 ohm at tt} 50 -420 0 0 0.2 0.2 {}
C {swtg4.sym} 300 -400 0 0 {name=xtsn}
C {lab_pin.sym} 260 -400 0 0 {name=l_xtsn_0 lab=tn}
C {lab_pin.sym} 340 -400 0 0 {name=l_xtsn_1 lab=sn}
C {lab_pin.sym} 300 -440 0 0 {name=l_xtsn_2 lab=ph2e}
C {lab_pin.sym} 300 -360 0 0 {name=l_xtsn_3 lab=ph2eb}
C {lab_pin.sym} 280 -360 0 0 {name=l_xtsn_4 lab=vcm}
C {lab_pin.sym} 320 -360 0 0 {name=l_xtsn_5 lab=vdda}
T {top plates to summing node} 350 -420 0 0 0.2 0.2 {}
C {swtg.sym} 600 -400 0 0 {name=xgn}
C {lab_pin.sym} 560 -400 0 0 {name=l_xgn_0 lab=gp}
C {lab_pin.sym} 640 -400 0 0 {name=l_xgn_1 lab=bgn}
C {lab_pin.sym} 600 -440 0 0 {name=l_xgn_2 lab=ph1}
C {lab_pin.sym} 600 -360 0 0 {name=l_xgn_3 lab=ph1b}
C {lab_pin.sym} 580 -360 0 0 {name=l_xgn_4 lab=vcm}
C {lab_pin.sym} 620 -360 0 0 {name=l_xgn_5 lab=vdda}
T {samples the first stage} 650 -420 0 0 0.2 0.2 {}
C {swtg.sym} 900 -400 0 0 {name=xaddan}
C {lab_pin.sym} 860 -400 0 0 {name=l_xaddan_0 lab=vrefp}
C {lab_pin.sym} 940 -400 0 0 {name=l_xaddan_1 lab=ban}
C {lab_pin.sym} 900 -440 0 0 {name=l_xaddan_2 lab=add1}
C {lab_pin.sym} 900 -360 0 0 {name=l_xaddan_3 lab=add1b}
C {lab_pin.sym} 880 -360 0 0 {name=l_xaddan_4 lab=vcm}
C {lab_pin.sym} 920 -360 0 0 {name=l_xaddan_5 lab=vdda}
C {swtg.sym} 1200 -400 0 0 {name=xsuban}
C {lab_pin.sym} 1160 -400 0 0 {name=l_xsuban_0 lab=vrefn}
C {lab_pin.sym} 1240 -400 0 0 {name=l_xsuban_1 lab=ban}
C {lab_pin.sym} 1200 -440 0 0 {name=l_xsuban_2 lab=sub1}
C {lab_pin.sym} 1200 -360 0 0 {name=l_xsuban_3 lab=sub1b}
C {lab_pin.sym} 1180 -360 0 0 {name=l_xsuban_4 lab=vcm}
C {lab_pin.sym} 1220 -360 0 0 {name=l_xsuban_5 lab=vdda}
C {swtg.sym} 1500 -400 0 0 {name=xaddbn}
C {lab_pin.sym} 1460 -400 0 0 {name=l_xaddbn_0 lab=vrefp}
C {lab_pin.sym} 1540 -400 0 0 {name=l_xaddbn_1 lab=bbn}
C {lab_pin.sym} 1500 -440 0 0 {name=l_xaddbn_2 lab=add2}
C {lab_pin.sym} 1500 -360 0 0 {name=l_xaddbn_3 lab=add2b}
C {lab_pin.sym} 1480 -360 0 0 {name=l_xaddbn_4 lab=vcm}
C {lab_pin.sym} 1520 -360 0 0 {name=l_xaddbn_5 lab=vdda}
C {swtg.sym} 1800 -400 0 0 {name=xsubbn}
C {lab_pin.sym} 1760 -400 0 0 {name=l_xsubbn_0 lab=vrefn}
C {lab_pin.sym} 1840 -400 0 0 {name=l_xsubbn_1 lab=bbn}
C {lab_pin.sym} 1800 -440 0 0 {name=l_xsubbn_2 lab=sub2}
C {lab_pin.sym} 1800 -360 0 0 {name=l_xsubbn_3 lab=sub2b}
C {lab_pin.sym} 1780 -360 0 0 {name=l_xsubbn_4 lab=vcm}
C {lab_pin.sym} 1820 -360 0 0 {name=l_xsubbn_5 lab=vdda}
C {swtg2.sym} 2100 -400 0 0 {name=xfbn}
C {lab_pin.sym} 2060 -400 0 0 {name=l_xfbn_0 lab=outn}
C {lab_pin.sym} 2140 -400 0 0 {name=l_xfbn_1 lab=bfn}
C {lab_pin.sym} 2100 -440 0 0 {name=l_xfbn_2 lab=ph1}
C {lab_pin.sym} 2100 -360 0 0 {name=l_xfbn_3 lab=ph1b}
C {lab_pin.sym} 2080 -360 0 0 {name=l_xfbn_4 lab=vcm}
C {lab_pin.sym} 2120 -360 0 0 {name=l_xfbn_5 lab=vdda}
T {Cd 1.0 pF} 2150 -420 0 0 0.2 0.2 {}
C {swtg.sym} 2400 -400 0 0 {name=xcrn}
C {lab_pin.sym} 2360 -400 0 0 {name=l_xcrn_0 lab=crossp}
C {lab_pin.sym} 2440 -400 0 0 {name=l_xcrn_1 lab=bcn}
C {lab_pin.sym} 2400 -440 0 0 {name=l_xcrn_2 lab=ph1}
C {lab_pin.sym} 2400 -360 0 0 {name=l_xcrn_3 lab=ph1b}
C {lab_pin.sym} 2380 -360 0 0 {name=l_xcrn_4 lab=vcm}
C {lab_pin.sym} 2420 -360 0 0 {name=l_xcrn_5 lab=vdda}
C {swtg.sym} 2700 -400 0 0 {name=xrstn}
C {lab_pin.sym} 2660 -400 0 0 {name=l_xrstn_0 lab=sn}
C {lab_pin.sym} 2740 -400 0 0 {name=l_xrstn_1 lab=outp}
C {lab_pin.sym} 2700 -440 0 0 {name=l_xrstn_2 lab=rst}
C {lab_pin.sym} 2700 -360 0 0 {name=l_xrstn_3 lab=rstb}
C {lab_pin.sym} 2680 -360 0 0 {name=l_xrstn_4 lab=vcm}
C {lab_pin.sym} 2720 -360 0 0 {name=l_xrstn_5 lab=vdda}
T {integrator reset} 2750 -420 0 0 0.2 0.2 {}

T {p side: mirror of the n side} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cip model=cap_mim_m3_1 W=17.13 L=17.13 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cip_0 lab=sp}
C {lab_pin.sym} 0 30 0 0 {name=l_Cip_1 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cgp model=cap_mim_m3_1 W=10.77 L=10.77 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l_Cgp_0 lab=tp}
C {lab_pin.sym} 300 30 0 0 {name=l_Cgp_1 lab=bgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cap model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l_Cap_0 lab=tp}
C {lab_pin.sym} 600 30 0 0 {name=l_Cap_1 lab=bap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cbp model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l_Cbp_0 lab=tp}
C {lab_pin.sym} 900 30 0 0 {name=l_Cbp_1 lab=bbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cdp model=cap_mim_m3_1 W=22.44 L=22.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l_Cdp_0 lab=tp}
C {lab_pin.sym} 1200 30 0 0 {name=l_Cdp_1 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Ccp model=cap_mim_m3_1 W=14.38 L=14.38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l_Ccp_0 lab=tp}
C {lab_pin.sym} 1500 30 0 0 {name=l_Ccp_1 lab=bcp}
C {swtg4.sym} 0 300 0 0 {name=xtvp}
C {lab_pin.sym} -40 300 0 0 {name=l_xtvp_0 lab=tp}
C {lab_pin.sym} 40 300 0 0 {name=l_xtvp_1 lab=vcm}
C {lab_pin.sym} 0 260 0 0 {name=l_xtvp_2 lab=ph1e}
C {lab_pin.sym} 0 340 0 0 {name=l_xtvp_3 lab=ph1eb}
C {lab_pin.sym} -20 340 0 0 {name=l_xtvp_4 lab=vcm}
C {lab_pin.sym} 20 340 0 0 {name=l_xtvp_5 lab=vdda}
C {swtg4.sym} 300 300 0 0 {name=xtsp}
C {lab_pin.sym} 260 300 0 0 {name=l_xtsp_0 lab=tp}
C {lab_pin.sym} 340 300 0 0 {name=l_xtsp_1 lab=sp}
C {lab_pin.sym} 300 260 0 0 {name=l_xtsp_2 lab=ph2e}
C {lab_pin.sym} 300 340 0 0 {name=l_xtsp_3 lab=ph2eb}
C {lab_pin.sym} 280 340 0 0 {name=l_xtsp_4 lab=vcm}
C {lab_pin.sym} 320 340 0 0 {name=l_xtsp_5 lab=vdda}
C {swtg.sym} 600 300 0 0 {name=xgp}
C {lab_pin.sym} 560 300 0 0 {name=l_xgp_0 lab=gn}
C {lab_pin.sym} 640 300 0 0 {name=l_xgp_1 lab=bgp}
C {lab_pin.sym} 600 260 0 0 {name=l_xgp_2 lab=ph1}
C {lab_pin.sym} 600 340 0 0 {name=l_xgp_3 lab=ph1b}
C {lab_pin.sym} 580 340 0 0 {name=l_xgp_4 lab=vcm}
C {lab_pin.sym} 620 340 0 0 {name=l_xgp_5 lab=vdda}
C {swtg.sym} 900 300 0 0 {name=xaddap}
C {lab_pin.sym} 860 300 0 0 {name=l_xaddap_0 lab=vrefn}
C {lab_pin.sym} 940 300 0 0 {name=l_xaddap_1 lab=bap}
C {lab_pin.sym} 900 260 0 0 {name=l_xaddap_2 lab=add1}
C {lab_pin.sym} 900 340 0 0 {name=l_xaddap_3 lab=add1b}
C {lab_pin.sym} 880 340 0 0 {name=l_xaddap_4 lab=vcm}
C {lab_pin.sym} 920 340 0 0 {name=l_xaddap_5 lab=vdda}
C {swtg.sym} 1200 300 0 0 {name=xsubap}
C {lab_pin.sym} 1160 300 0 0 {name=l_xsubap_0 lab=vrefp}
C {lab_pin.sym} 1240 300 0 0 {name=l_xsubap_1 lab=bap}
C {lab_pin.sym} 1200 260 0 0 {name=l_xsubap_2 lab=sub1}
C {lab_pin.sym} 1200 340 0 0 {name=l_xsubap_3 lab=sub1b}
C {lab_pin.sym} 1180 340 0 0 {name=l_xsubap_4 lab=vcm}
C {lab_pin.sym} 1220 340 0 0 {name=l_xsubap_5 lab=vdda}
C {swtg.sym} 1500 300 0 0 {name=xaddbp}
C {lab_pin.sym} 1460 300 0 0 {name=l_xaddbp_0 lab=vrefn}
C {lab_pin.sym} 1540 300 0 0 {name=l_xaddbp_1 lab=bbp}
C {lab_pin.sym} 1500 260 0 0 {name=l_xaddbp_2 lab=add2}
C {lab_pin.sym} 1500 340 0 0 {name=l_xaddbp_3 lab=add2b}
C {lab_pin.sym} 1480 340 0 0 {name=l_xaddbp_4 lab=vcm}
C {lab_pin.sym} 1520 340 0 0 {name=l_xaddbp_5 lab=vdda}
C {swtg.sym} 1800 300 0 0 {name=xsubbp}
C {lab_pin.sym} 1760 300 0 0 {name=l_xsubbp_0 lab=vrefp}
C {lab_pin.sym} 1840 300 0 0 {name=l_xsubbp_1 lab=bbp}
C {lab_pin.sym} 1800 260 0 0 {name=l_xsubbp_2 lab=sub2}
C {lab_pin.sym} 1800 340 0 0 {name=l_xsubbp_3 lab=sub2b}
C {lab_pin.sym} 1780 340 0 0 {name=l_xsubbp_4 lab=vcm}
C {lab_pin.sym} 1820 340 0 0 {name=l_xsubbp_5 lab=vdda}
C {swtg2.sym} 2100 300 0 0 {name=xfbp}
C {lab_pin.sym} 2060 300 0 0 {name=l_xfbp_0 lab=outp}
C {lab_pin.sym} 2140 300 0 0 {name=l_xfbp_1 lab=bfp}
C {lab_pin.sym} 2100 260 0 0 {name=l_xfbp_2 lab=ph1}
C {lab_pin.sym} 2100 340 0 0 {name=l_xfbp_3 lab=ph1b}
C {lab_pin.sym} 2080 340 0 0 {name=l_xfbp_4 lab=vcm}
C {lab_pin.sym} 2120 340 0 0 {name=l_xfbp_5 lab=vdda}
C {swtg.sym} 2400 300 0 0 {name=xcrp}
C {lab_pin.sym} 2360 300 0 0 {name=l_xcrp_0 lab=crossn}
C {lab_pin.sym} 2440 300 0 0 {name=l_xcrp_1 lab=bcp}
C {lab_pin.sym} 2400 260 0 0 {name=l_xcrp_2 lab=ph1}
C {lab_pin.sym} 2400 340 0 0 {name=l_xcrp_3 lab=ph1b}
C {lab_pin.sym} 2380 340 0 0 {name=l_xcrp_4 lab=vcm}
C {lab_pin.sym} 2420 340 0 0 {name=l_xcrp_5 lab=vdda}
C {swtg.sym} 2700 300 0 0 {name=xrstp}
C {lab_pin.sym} 2660 300 0 0 {name=l_xrstp_0 lab=sp}
C {lab_pin.sym} 2740 300 0 0 {name=l_xrstp_1 lab=outn}
C {lab_pin.sym} 2700 260 0 0 {name=l_xrstp_2 lab=rst}
C {lab_pin.sym} 2700 340 0 0 {name=l_xrstp_3 lab=rstb}
C {lab_pin.sym} 2680 340 0 0 {name=l_xrstp_4 lab=vcm}
C {lab_pin.sym} 2720 340 0 0 {name=l_xrstp_5 lab=vdda}

T {bottom plates shorted in phase 2} 0 500 0 0 0.3 0.3 {}
C {swtg.sym} 0 600 0 0 {name=xshg}
C {lab_pin.sym} -40 600 0 0 {name=l_xshg_0 lab=bgn}
C {lab_pin.sym} 40 600 0 0 {name=l_xshg_1 lab=bgp}
C {lab_pin.sym} 0 560 0 0 {name=l_xshg_2 lab=ph2}
C {lab_pin.sym} 0 640 0 0 {name=l_xshg_3 lab=ph2b}
C {lab_pin.sym} -20 640 0 0 {name=l_xshg_4 lab=vcm}
C {lab_pin.sym} 20 640 0 0 {name=l_xshg_5 lab=vdda}
C {swtg.sym} 300 600 0 0 {name=xsha}
C {lab_pin.sym} 260 600 0 0 {name=l_xsha_0 lab=ban}
C {lab_pin.sym} 340 600 0 0 {name=l_xsha_1 lab=bap}
C {lab_pin.sym} 300 560 0 0 {name=l_xsha_2 lab=ph2}
C {lab_pin.sym} 300 640 0 0 {name=l_xsha_3 lab=ph2b}
C {lab_pin.sym} 280 640 0 0 {name=l_xsha_4 lab=vcm}
C {lab_pin.sym} 320 640 0 0 {name=l_xsha_5 lab=vdda}
C {swtg.sym} 600 600 0 0 {name=xshb}
C {lab_pin.sym} 560 600 0 0 {name=l_xshb_0 lab=bbn}
C {lab_pin.sym} 640 600 0 0 {name=l_xshb_1 lab=bbp}
C {lab_pin.sym} 600 560 0 0 {name=l_xshb_2 lab=ph2}
C {lab_pin.sym} 600 640 0 0 {name=l_xshb_3 lab=ph2b}
C {lab_pin.sym} 580 640 0 0 {name=l_xshb_4 lab=vcm}
C {lab_pin.sym} 620 640 0 0 {name=l_xshb_5 lab=vdda}
C {swtg2.sym} 900 600 0 0 {name=xshf}
C {lab_pin.sym} 860 600 0 0 {name=l_xshf_0 lab=bfn}
C {lab_pin.sym} 940 600 0 0 {name=l_xshf_1 lab=bfp}
C {lab_pin.sym} 900 560 0 0 {name=l_xshf_2 lab=ph2}
C {lab_pin.sym} 900 640 0 0 {name=l_xshf_3 lab=ph2b}
C {lab_pin.sym} 880 640 0 0 {name=l_xshf_4 lab=vcm}
C {lab_pin.sym} 920 640 0 0 {name=l_xshf_5 lab=vdda}
C {swtg.sym} 1200 600 0 0 {name=xshc}
C {lab_pin.sym} 1160 600 0 0 {name=l_xshc_0 lab=bcn}
C {lab_pin.sym} 1240 600 0 0 {name=l_xshc_1 lab=bcp}
C {lab_pin.sym} 1200 560 0 0 {name=l_xshc_2 lab=ph2}
C {lab_pin.sym} 1200 640 0 0 {name=l_xshc_3 lab=ph2b}
C {lab_pin.sym} 1180 640 0 0 {name=l_xshc_4 lab=vcm}
C {lab_pin.sym} 1220 640 0 0 {name=l_xshc_5 lab=vdda}
