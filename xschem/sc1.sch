v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc1.sch  Switched-capacitor network of the first complex stage} -600 -1000 0 0 0.4 0.4 {}
T {The I rail samples the Q outputs inverted through Cc and the Q rail samples the I outputs as they are, so the pair turns by 3 pi / 4 each cycle.} -600 -960 0 0 0.25 0.25 {}
T {The I arrays are wired to code 16 over 234 fixed units; the Q arrays follow TRIMA and TRIMC over 233 units and one 1.5-unit plate.} -600 -930 0 0 0.25 0.25 {}
C {iopin.sym} -600 -860 0 0 {name=p1 lab=iinp}
C {iopin.sym} -600 -830 0 0 {name=p2 lab=iinn}
C {iopin.sym} -600 -800 0 0 {name=p3 lab=ioutp}
C {iopin.sym} -600 -770 0 0 {name=p4 lab=ioutn}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=qinp}
C {iopin.sym} -600 -710 0 0 {name=p6 lab=qinn}
C {iopin.sym} -600 -680 0 0 {name=p7 lab=qoutp}
C {iopin.sym} -600 -650 0 0 {name=p8 lab=qoutn}
C {ipin.sym} -600 -620 0 0 {name=p9 lab=inip}
C {ipin.sym} -600 -590 0 0 {name=p10 lab=inin}
C {ipin.sym} -600 -560 0 0 {name=p11 lab=inqp}
C {ipin.sym} -600 -530 0 0 {name=p12 lab=inqn}
C {iopin.sym} -600 -500 0 0 {name=p13 lab=vrefp}
C {iopin.sym} -600 -470 0 0 {name=p14 lab=vrefn}
C {iopin.sym} -600 -440 0 0 {name=p15 lab=vcm}
C {ipin.sym} -600 -410 0 0 {name=p16 lab=ph1}
C {ipin.sym} -600 -380 0 0 {name=p17 lab=ph1b}
C {ipin.sym} -600 -350 0 0 {name=p18 lab=ph1e}
C {ipin.sym} -600 -320 0 0 {name=p19 lab=ph1eb}
C {ipin.sym} -600 -290 0 0 {name=p20 lab=ph2}
C {ipin.sym} -600 -260 0 0 {name=p21 lab=ph2b}
C {ipin.sym} -600 -230 0 0 {name=p22 lab=ph2e}
C {ipin.sym} -600 -200 0 0 {name=p23 lab=ph2eb}
C {ipin.sym} -600 -170 0 0 {name=p24 lab=pi}
C {ipin.sym} -600 -140 0 0 {name=p25 lab=pib}
C {ipin.sym} -600 -110 0 0 {name=p26 lab=ni}
C {ipin.sym} -600 -80 0 0 {name=p27 lab=nib}
C {ipin.sym} -600 -50 0 0 {name=p28 lab=pq}
C {ipin.sym} -600 -20 0 0 {name=p29 lab=pqb}
C {ipin.sym} -600 10 0 0 {name=p30 lab=nq}
C {ipin.sym} -600 40 0 0 {name=p31 lab=nqb}
C {ipin.sym} -600 70 0 0 {name=p32 lab=trima0}
C {ipin.sym} -600 100 0 0 {name=p33 lab=trima1}
C {ipin.sym} -600 130 0 0 {name=p34 lab=trima2}
C {ipin.sym} -600 160 0 0 {name=p35 lab=trima3}
C {ipin.sym} -600 190 0 0 {name=p36 lab=trima4}
C {ipin.sym} -600 220 0 0 {name=p37 lab=trimc0}
C {ipin.sym} -600 250 0 0 {name=p38 lab=trimc1}
C {ipin.sym} -600 280 0 0 {name=p39 lab=trimc2}
C {ipin.sym} -600 310 0 0 {name=p40 lab=trimc3}
C {ipin.sym} -600 340 0 0 {name=p41 lab=trimc4}
C {ipin.sym} -600 370 0 0 {name=p42 lab=rst}
C {iopin.sym} -600 400 0 0 {name=p43 lab=vdda}
C {iopin.sym} -600 430 0 0 {name=p44 lab=vddd}
C {iopin.sym} -600 460 0 0 {name=p45 lab=vss}

T {I rail: subtracts V_I, adds -0.707 Q} 0 -900 0 0 0.3 0.3 {}
C {rail1.sym} 200 -800 0 0 {name=xi }
C {lab_pin.sym} 100 -800 0 0 {name=l_xi_0 lab=iinn}
C {lab_pin.sym} 100 -780 0 0 {name=l_xi_1 lab=iinp}
C {lab_pin.sym} 100 -760 0 0 {name=l_xi_2 lab=ioutp}
C {lab_pin.sym} 100 -740 0 0 {name=l_xi_3 lab=ioutn}
C {lab_pin.sym} 100 -720 0 0 {name=l_xi_4 lab=inip}
C {lab_pin.sym} 100 -700 0 0 {name=l_xi_5 lab=inin}
C {lab_pin.sym} 100 -680 0 0 {name=l_xi_6 lab=qoutn}
C {lab_pin.sym} 100 -660 0 0 {name=l_xi_7 lab=qoutp}
C {lab_pin.sym} 100 -640 0 0 {name=l_xi_8 lab=tin}
C {lab_pin.sym} 100 -620 0 0 {name=l_xi_9 lab=tip}
C {lab_pin.sym} 100 -600 0 0 {name=l_xi_10 lab=bsin}
C {lab_pin.sym} 100 -580 0 0 {name=l_xi_11 lab=bsip}
C {lab_pin.sym} 100 -560 0 0 {name=l_xi_12 lab=bcin}
C {lab_pin.sym} 100 -540 0 0 {name=l_xi_13 lab=bcip}
C {lab_pin.sym} 100 -520 0 0 {name=l_xi_14 lab=ni}
C {lab_pin.sym} 100 -500 0 0 {name=l_xi_15 lab=nib}
C {lab_pin.sym} 100 -480 0 0 {name=l_xi_16 lab=pi}
C {lab_pin.sym} 100 -460 0 0 {name=l_xi_17 lab=pib}
C {lab_pin.sym} 100 -440 0 0 {name=l_xi_18 lab=vrefp}
C {lab_pin.sym} 100 -420 0 0 {name=l_xi_19 lab=vrefn}
C {lab_pin.sym} 100 -400 0 0 {name=l_xi_20 lab=vcm}
C {lab_pin.sym} 100 -380 0 0 {name=l_xi_21 lab=ph1}
C {lab_pin.sym} 100 -360 0 0 {name=l_xi_22 lab=ph1b}
C {lab_pin.sym} 100 -340 0 0 {name=l_xi_23 lab=ph1e}
C {lab_pin.sym} 100 -320 0 0 {name=l_xi_24 lab=ph1eb}
C {lab_pin.sym} 100 -300 0 0 {name=l_xi_25 lab=ph2}
C {lab_pin.sym} 100 -280 0 0 {name=l_xi_26 lab=ph2b}
C {lab_pin.sym} 100 -260 0 0 {name=l_xi_27 lab=ph2e}
C {lab_pin.sym} 100 -240 0 0 {name=l_xi_28 lab=ph2eb}
C {lab_pin.sym} 100 -220 0 0 {name=l_xi_29 lab=rst}
C {lab_pin.sym} 100 -200 0 0 {name=l_xi_30 lab=rstb}
C {lab_pin.sym} 100 -180 0 0 {name=l_xi_31 lab=vss}
C {lab_pin.sym} 100 -160 0 0 {name=l_xi_32 lab=vss}
C {lab_pin.sym} 100 -140 0 0 {name=l_xi_33 lab=vss}
C {lab_pin.sym} 100 -120 0 0 {name=l_xi_34 lab=vss}
C {lab_pin.sym} 100 -100 0 0 {name=l_xi_35 lab=vddd}
C {lab_pin.sym} 100 -80 0 0 {name=l_xi_36 lab=vddd}
C {lab_pin.sym} 100 -60 0 0 {name=l_xi_37 lab=vddd}
C {lab_pin.sym} 100 -40 0 0 {name=l_xi_38 lab=vddd}
C {lab_pin.sym} 100 -20 0 0 {name=l_xi_39 lab=vddd}
C {lab_pin.sym} 100 0 0 0 {name=l_xi_40 lab=vss}
C {lab_pin.sym} 100 20 0 0 {name=l_xi_41 lab=vss}
C {lab_pin.sym} 100 40 0 0 {name=l_xi_42 lab=vss}
C {lab_pin.sym} 100 60 0 0 {name=l_xi_43 lab=vss}
C {lab_pin.sym} 100 80 0 0 {name=l_xi_44 lab=vss}
C {lab_pin.sym} 100 100 0 0 {name=l_xi_45 lab=vddd}
C {lab_pin.sym} 100 120 0 0 {name=l_xi_46 lab=vddd}
C {lab_pin.sym} 100 140 0 0 {name=l_xi_47 lab=vddd}
C {lab_pin.sym} 100 160 0 0 {name=l_xi_48 lab=vddd}
C {lab_pin.sym} 100 180 0 0 {name=l_xi_49 lab=vddd}
C {lab_pin.sym} 100 200 0 0 {name=l_xi_50 lab=vss}
C {lab_pin.sym} 100 220 0 0 {name=l_xi_51 lab=vdda}
T {arrays tied to code 16 (10000b)} 250 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -800 0 0 {name=Cs1in model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -830 0 0 {name=l_Cs1in_0 lab=tin}
C {lab_pin.sym} 500 -770 0 0 {name=l_Cs1in_1 lab=bsin}
T {234th fixed unit of Cs} 550 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -800 0 0 {name=Cs1ip model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -830 0 0 {name=l_Cs1ip_0 lab=tip}
C {lab_pin.sym} 600 -770 0 0 {name=l_Cs1ip_1 lab=bsip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -800 0 0 {name=Cc1in model=cap_mim_m3_1 W=1.73 L=1.73 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -830 0 0 {name=l_Cc1in_0 lab=tin}
C {lab_pin.sym} 700 -770 0 0 {name=l_Cc1in_1 lab=bcin}
T {234th fixed unit of Cc} 750 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -800 0 0 {name=Cc1ip model=cap_mim_m3_1 W=1.73 L=1.73 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {name=l_Cc1ip_0 lab=tip}
C {lab_pin.sym} 800 -770 0 0 {name=l_Cc1ip_1 lab=bcip}

T {Q rail: subtracts V_Q, adds +0.707 I} 0 300 0 0 0.3 0.3 {}
C {rail1.sym} 200 400 0 0 {name=xq }
C {lab_pin.sym} 100 400 0 0 {name=l_xq_0 lab=qinn}
C {lab_pin.sym} 100 420 0 0 {name=l_xq_1 lab=qinp}
C {lab_pin.sym} 100 440 0 0 {name=l_xq_2 lab=qoutp}
C {lab_pin.sym} 100 460 0 0 {name=l_xq_3 lab=qoutn}
C {lab_pin.sym} 100 480 0 0 {name=l_xq_4 lab=inqp}
C {lab_pin.sym} 100 500 0 0 {name=l_xq_5 lab=inqn}
C {lab_pin.sym} 100 520 0 0 {name=l_xq_6 lab=ioutp}
C {lab_pin.sym} 100 540 0 0 {name=l_xq_7 lab=ioutn}
C {lab_pin.sym} 100 560 0 0 {name=l_xq_8 lab=tqn}
C {lab_pin.sym} 100 580 0 0 {name=l_xq_9 lab=tqp}
C {lab_pin.sym} 100 600 0 0 {name=l_xq_10 lab=bsqn}
C {lab_pin.sym} 100 620 0 0 {name=l_xq_11 lab=bsqp}
C {lab_pin.sym} 100 640 0 0 {name=l_xq_12 lab=bcqn}
C {lab_pin.sym} 100 660 0 0 {name=l_xq_13 lab=bcqp}
C {lab_pin.sym} 100 680 0 0 {name=l_xq_14 lab=nq}
C {lab_pin.sym} 100 700 0 0 {name=l_xq_15 lab=nqb}
C {lab_pin.sym} 100 720 0 0 {name=l_xq_16 lab=pq}
C {lab_pin.sym} 100 740 0 0 {name=l_xq_17 lab=pqb}
C {lab_pin.sym} 100 760 0 0 {name=l_xq_18 lab=vrefp}
C {lab_pin.sym} 100 780 0 0 {name=l_xq_19 lab=vrefn}
C {lab_pin.sym} 100 800 0 0 {name=l_xq_20 lab=vcm}
C {lab_pin.sym} 100 820 0 0 {name=l_xq_21 lab=ph1}
C {lab_pin.sym} 100 840 0 0 {name=l_xq_22 lab=ph1b}
C {lab_pin.sym} 100 860 0 0 {name=l_xq_23 lab=ph1e}
C {lab_pin.sym} 100 880 0 0 {name=l_xq_24 lab=ph1eb}
C {lab_pin.sym} 100 900 0 0 {name=l_xq_25 lab=ph2}
C {lab_pin.sym} 100 920 0 0 {name=l_xq_26 lab=ph2b}
C {lab_pin.sym} 100 940 0 0 {name=l_xq_27 lab=ph2e}
C {lab_pin.sym} 100 960 0 0 {name=l_xq_28 lab=ph2eb}
C {lab_pin.sym} 100 980 0 0 {name=l_xq_29 lab=rst}
C {lab_pin.sym} 100 1000 0 0 {name=l_xq_30 lab=rstb}
C {lab_pin.sym} 100 1020 0 0 {name=l_xq_31 lab=trima0}
C {lab_pin.sym} 100 1040 0 0 {name=l_xq_32 lab=trima1}
C {lab_pin.sym} 100 1060 0 0 {name=l_xq_33 lab=trima2}
C {lab_pin.sym} 100 1080 0 0 {name=l_xq_34 lab=trima3}
C {lab_pin.sym} 100 1100 0 0 {name=l_xq_35 lab=trima4}
C {lab_pin.sym} 100 1120 0 0 {name=l_xq_36 lab=trimab0}
C {lab_pin.sym} 100 1140 0 0 {name=l_xq_37 lab=trimab1}
C {lab_pin.sym} 100 1160 0 0 {name=l_xq_38 lab=trimab2}
C {lab_pin.sym} 100 1180 0 0 {name=l_xq_39 lab=trimab3}
C {lab_pin.sym} 100 1200 0 0 {name=l_xq_40 lab=trimab4}
C {lab_pin.sym} 100 1220 0 0 {name=l_xq_41 lab=trimc0}
C {lab_pin.sym} 100 1240 0 0 {name=l_xq_42 lab=trimc1}
C {lab_pin.sym} 100 1260 0 0 {name=l_xq_43 lab=trimc2}
C {lab_pin.sym} 100 1280 0 0 {name=l_xq_44 lab=trimc3}
C {lab_pin.sym} 100 1300 0 0 {name=l_xq_45 lab=trimc4}
C {lab_pin.sym} 100 1320 0 0 {name=l_xq_46 lab=trimcb0}
C {lab_pin.sym} 100 1340 0 0 {name=l_xq_47 lab=trimcb1}
C {lab_pin.sym} 100 1360 0 0 {name=l_xq_48 lab=trimcb2}
C {lab_pin.sym} 100 1380 0 0 {name=l_xq_49 lab=trimcb3}
C {lab_pin.sym} 100 1400 0 0 {name=l_xq_50 lab=trimcb4}
C {lab_pin.sym} 100 1420 0 0 {name=l_xq_51 lab=vdda}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=Cs1qn model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=l_Cs1qn_0 lab=tqn}
C {lab_pin.sym} 500 430 0 0 {name=l_Cs1qn_1 lab=bsqn}
T {1.5-unit plate: a half unit would be under the 1 um MIM width} 550 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=Cs1qp model=cap_mim_m3_1 W=1.35 L=1.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l_Cs1qp_0 lab=tqp}
C {lab_pin.sym} 600 430 0 0 {name=l_Cs1qp_1 lab=bsqp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=Cc1qn model=cap_mim_m3_1 W=2.16 L=2.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l_Cc1qn_0 lab=tqn}
C {lab_pin.sym} 700 430 0 0 {name=l_Cc1qn_1 lab=bcqn}
T {1.5 units of the Cc array} 750 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=Cc1qp model=cap_mim_m3_1 W=2.16 L=2.16 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l_Cc1qp_0 lab=tqp}
C {lab_pin.sym} 800 430 0 0 {name=l_Cc1qp_1 lab=bcqp}

T {trim and reset complements} 1200 -900 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1300 -800 0 0 {name=xia0 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -800 0 0 {name=l_xia0_0 lab=trima0}
C {lab_pin.sym} 1340 -800 0 0 {name=l_xia0_1 lab=trimab0}
C {sky130_stdcells/inv_1.sym} 1300 -700 0 0 {name=xia1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -700 0 0 {name=l_xia1_0 lab=trima1}
C {lab_pin.sym} 1340 -700 0 0 {name=l_xia1_1 lab=trimab1}
C {sky130_stdcells/inv_1.sym} 1300 -600 0 0 {name=xia2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -600 0 0 {name=l_xia2_0 lab=trima2}
C {lab_pin.sym} 1340 -600 0 0 {name=l_xia2_1 lab=trimab2}
C {sky130_stdcells/inv_1.sym} 1300 -500 0 0 {name=xia3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -500 0 0 {name=l_xia3_0 lab=trima3}
C {lab_pin.sym} 1340 -500 0 0 {name=l_xia3_1 lab=trimab3}
C {sky130_stdcells/inv_1.sym} 1300 -400 0 0 {name=xia4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 -400 0 0 {name=l_xia4_0 lab=trima4}
C {lab_pin.sym} 1340 -400 0 0 {name=l_xia4_1 lab=trimab4}
C {sky130_stdcells/inv_1.sym} 1500 -800 0 0 {name=xic0 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -800 0 0 {name=l_xic0_0 lab=trimc0}
C {lab_pin.sym} 1540 -800 0 0 {name=l_xic0_1 lab=trimcb0}
C {sky130_stdcells/inv_1.sym} 1500 -700 0 0 {name=xic1 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -700 0 0 {name=l_xic1_0 lab=trimc1}
C {lab_pin.sym} 1540 -700 0 0 {name=l_xic1_1 lab=trimcb1}
C {sky130_stdcells/inv_1.sym} 1500 -600 0 0 {name=xic2 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -600 0 0 {name=l_xic2_0 lab=trimc2}
C {lab_pin.sym} 1540 -600 0 0 {name=l_xic2_1 lab=trimcb2}
C {sky130_stdcells/inv_1.sym} 1500 -500 0 0 {name=xic3 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -500 0 0 {name=l_xic3_0 lab=trimc3}
C {lab_pin.sym} 1540 -500 0 0 {name=l_xic3_1 lab=trimcb3}
C {sky130_stdcells/inv_1.sym} 1500 -400 0 0 {name=xic4 VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 -400 0 0 {name=l_xic4_0 lab=trimc4}
C {lab_pin.sym} 1540 -400 0 0 {name=l_xic4_1 lab=trimcb4}
C {sky130_stdcells/inv_2.sym} 1700 -800 0 0 {name=xirst VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 -800 0 0 {name=l_xirst_0 lab=rst}
C {lab_pin.sym} 1740 -800 0 0 {name=l_xirst_1 lab=rstb}

T {dummy ring of both arrays, both plates on vss so that the ring loads neither vcm nor a signal node} 1200 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=Cring_ci[7:0] model=cap_mim_m3_1 W=24.85 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l_Cring_ci_0 lab=vss}
C {lab_pin.sym} 1200 330 0 0 {name=l_Cring_ci_1 lab=vss}
T {above and below the Ci plates} 1250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 300 0 0 {name=Cring_cs[15:0] model=cap_mim_m3_1 W=9.16 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1450 270 0 0 {name=l_Cring_cs_0 lab=vss}
C {lab_pin.sym} 1450 330 0 0 {name=l_Cring_cs_1 lab=vss}
T {above and below the Cs plates} 1500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=Cring_cdac[7:0] model=cap_mim_m3_1 W=13.49 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l_Cring_cdac_0 lab=vss}
C {lab_pin.sym} 1700 330 0 0 {name=l_Cring_cdac_1 lab=vss}
T {above and below the Cdac plates} 1750 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 300 0 0 {name=Cring_cd[15:0] model=cap_mim_m3_1 W=22.95 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 270 0 0 {name=l_Cring_cd_0 lab=vss}
C {lab_pin.sym} 1950 330 0 0 {name=l_Cring_cd_1 lab=vss}
T {above and below the Cd plates} 2000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=Cring_cc[15:0] model=cap_mim_m3_1 W=14.2 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l_Cring_cc_0 lab=vss}
C {lab_pin.sym} 2200 330 0 0 {name=l_Cring_cc_1 lab=vss}
T {above and below the Cc plates} 2250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 300 0 0 {name=Cring_end[7:0] model=cap_mim_m3_1 W=4 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2450 270 0 0 {name=l_Cring_end_0 lab=vss}
C {lab_pin.sym} 2450 330 0 0 {name=l_Cring_end_1 lab=vss}
T {ends of the plate rows} 2500 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 300 0 0 {name=Cring_corner[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l_Cring_corner_0 lab=vss}
C {lab_pin.sym} 2700 330 0 0 {name=l_Cring_corner_1 lab=vss}
T {corners} 2750 280 0 0 0.2 0.2 {}
