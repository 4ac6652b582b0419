v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc2.sch  Switched-capacitor network of the second complex stage} -600 -1000 0 0 0.4 0.4 {}
T {Cg feeds Q1 into I2 and -I1 into Q2 (g1 = -j). Both decisions reach both rails with weight 1.414 k2: I2 gets V_I + V_Q and Q2 gets V_Q - V_I.} -600 -960 0 0 0.25 0.25 {}
C {iopin.sym} -600 -860 0 0 {name=p_iinp lab=iinp}
C {iopin.sym} -600 -830 0 0 {name=p_iinn lab=iinn}
C {iopin.sym} -600 -800 0 0 {name=p_ioutp lab=ioutp}
C {iopin.sym} -600 -770 0 0 {name=p_ioutn lab=ioutn}
C {iopin.sym} -600 -740 0 0 {name=p_qinp lab=qinp}
C {iopin.sym} -600 -710 0 0 {name=p_qinn lab=qinn}
C {iopin.sym} -600 -680 0 0 {name=p_qoutp lab=qoutp}
C {iopin.sym} -600 -650 0 0 {name=p_qoutn lab=qoutn}
C {ipin.sym} -600 -620 0 0 {name=p_i1p lab=i1p}
C {ipin.sym} -600 -590 0 0 {name=p_i1n lab=i1n}
C {ipin.sym} -600 -560 0 0 {name=p_q1p lab=q1p}
C {ipin.sym} -600 -530 0 0 {name=p_q1n lab=q1n}
C {iopin.sym} -600 -500 0 0 {name=p_vrefp lab=vrefp}
C {iopin.sym} -600 -470 0 0 {name=p_vrefn lab=vrefn}
C {iopin.sym} -600 -440 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -600 -410 0 0 {name=p_ph1 lab=ph1}
C {ipin.sym} -600 -380 0 0 {name=p_ph1b lab=ph1b}
C {ipin.sym} -600 -350 0 0 {name=p_ph1e lab=ph1e}
C {ipin.sym} -600 -320 0 0 {name=p_ph1eb lab=ph1eb}
C {ipin.sym} -600 -290 0 0 {name=p_ph2 lab=ph2}
C {ipin.sym} -600 -260 0 0 {name=p_ph2b lab=ph2b}
C {ipin.sym} -600 -230 0 0 {name=p_ph2e lab=ph2e}
C {ipin.sym} -600 -200 0 0 {name=p_ph2eb lab=ph2eb}
C {ipin.sym} -600 -170 0 0 {name=p_pi lab=pi}
C {ipin.sym} -600 -140 0 0 {name=p_pib lab=pib}
C {ipin.sym} -600 -110 0 0 {name=p_ni lab=ni}
C {ipin.sym} -600 -80 0 0 {name=p_nib lab=nib}
C {ipin.sym} -600 -50 0 0 {name=p_pq lab=pq}
C {ipin.sym} -600 -20 0 0 {name=p_pqb lab=pqb}
C {ipin.sym} -600 10 0 0 {name=p_nq lab=nq}
C {ipin.sym} -600 40 0 0 {name=p_nqb lab=nqb}
C {ipin.sym} -600 70 0 0 {name=p_rst lab=rst}
C {iopin.sym} -600 100 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -600 130 0 0 {name=p_vddd lab=vddd}
C {iopin.sym} -600 160 0 0 {name=p_vss lab=vss}

T {I rail} 0 -900 0 0 0.3 0.3 {}
C {rail2.sym} 200 -800 0 0 {name=xi }
C {lab_pin.sym} 100 -800 0 0 {name=l_xi_0 lab=iinn}
C {lab_pin.sym} 100 -780 0 0 {name=l_xi_1 lab=iinp}
C {lab_pin.sym} 100 -760 0 0 {name=l_xi_2 lab=ioutp}
C {lab_pin.sym} 100 -740 0 0 {name=l_xi_3 lab=ioutn}
C {lab_pin.sym} 100 -720 0 0 {name=l_xi_4 lab=q1p}
C {lab_pin.sym} 100 -700 0 0 {name=l_xi_5 lab=q1n}
C {lab_pin.sym} 100 -680 0 0 {name=l_xi_6 lab=qoutn}
C {lab_pin.sym} 100 -660 0 0 {name=l_xi_7 lab=qoutp}
C {lab_pin.sym} 100 -640 0 0 {name=l_xi_8 lab=pi}
C {lab_pin.sym} 100 -620 0 0 {name=l_xi_9 lab=pib}
C {lab_pin.sym} 100 -600 0 0 {name=l_xi_10 lab=ni}
C {lab_pin.sym} 100 -580 0 0 {name=l_xi_11 lab=nib}
C {lab_pin.sym} 100 -560 0 0 {name=l_xi_12 lab=pq}
C {lab_pin.sym} 100 -540 0 0 {name=l_xi_13 lab=pqb}
C {lab_pin.sym} 100 -520 0 0 {name=l_xi_14 lab=nq}
C {lab_pin.sym} 100 -500 0 0 {name=l_xi_15 lab=nqb}
C {lab_pin.sym} 100 -480 0 0 {name=l_xi_16 lab=vrefp}
C {lab_pin.sym} 100 -460 0 0 {name=l_xi_17 lab=vrefn}
C {lab_pin.sym} 100 -440 0 0 {name=l_xi_18 lab=vcm}
C {lab_pin.sym} 100 -420 0 0 {name=l_xi_19 lab=ph1}
C {lab_pin.sym} 100 -400 0 0 {name=l_xi_20 lab=ph1b}
C {lab_pin.sym} 100 -380 0 0 {name=l_xi_21 lab=ph1e}
C {lab_pin.sym} 100 -360 0 0 {name=l_xi_22 lab=ph1eb}
C {lab_pin.sym} 100 -340 0 0 {name=l_xi_23 lab=ph2}
C {lab_pin.sym} 100 -320 0 0 {name=l_xi_24 lab=ph2b}
C {lab_pin.sym} 100 -300 0 0 {name=l_xi_25 lab=ph2e}
C {lab_pin.sym} 100 -280 0 0 {name=l_xi_26 lab=ph2eb}
C {lab_pin.sym} 100 -260 0 0 {name=l_xi_27 lab=rst}
C {lab_pin.sym} 100 -240 0 0 {name=l_xi_28 lab=rstb}
C {lab_pin.sym} 100 -220 0 0 {name=l_xi_29 lab=vdda}
T {I2 gets +Q1, -0.707 Q2, +V_I and +V_Q} 250 -820 0 0 0.2 0.2 {}

T {Q rail} 0 0 0 0 0.3 0.3 {}
C {rail2.sym} 200 100 0 0 {name=xq }
C {lab_pin.sym} 100 100 0 0 {name=l_xq_0 lab=qinn}
C {lab_pin.sym} 100 120 0 0 {name=l_xq_1 lab=qinp}
C {lab_pin.sym} 100 140 0 0 {name=l_xq_2 lab=qoutp}
C {lab_pin.sym} 100 160 0 0 {name=l_xq_3 lab=qoutn}
C {lab_pin.sym} 100 180 0 0 {name=l_xq_4 lab=i1n}
C {lab_pin.sym} 100 200 0 0 {name=l_xq_5 lab=i1p}
C {lab_pin.sym} 100 220 0 0 {name=l_xq_6 lab=ioutp}
C {lab_pin.sym} 100 240 0 0 {name=l_xq_7 lab=ioutn}
C {lab_pin.sym} 100 260 0 0 {name=l_xq_8 lab=ni}
C {lab_pin.sym} 100 280 0 0 {name=l_xq_9 lab=nib}
C {lab_pin.sym} 100 300 0 0 {name=l_xq_10 lab=pi}
C {lab_pin.sym} 100 320 0 0 {name=l_xq_11 lab=pib}
C {lab_pin.sym} 100 340 0 0 {name=l_xq_12 lab=pq}
C {lab_pin.sym} 100 360 0 0 {name=l_xq_13 lab=pqb}
C {lab_pin.sym} 100 380 0 0 {name=l_xq_14 lab=nq}
C {lab_pin.sym} 100 400 0 0 {name=l_xq_15 lab=nqb}
C {lab_pin.sym} 100 420 0 0 {name=l_xq_16 lab=vrefp}
C {lab_pin.sym} 100 440 0 0 {name=l_xq_17 lab=vrefn}
C {lab_pin.sym} 100 460 0 0 {name=l_xq_18 lab=vcm}
C {lab_pin.sym} 100 480 0 0 {name=l_xq_19 lab=ph1}
C {lab_pin.sym} 100 500 0 0 {name=l_xq_20 lab=ph1b}
C {lab_pin.sym} 100 520 0 0 {name=l_xq_21 lab=ph1e}
C {lab_pin.sym} 100 540 0 0 {name=l_xq_22 lab=ph1eb}
C {lab_pin.sym} 100 560 0 0 {name=l_xq_23 lab=ph2}
C {lab_pin.sym} 100 580 0 0 {name=l_xq_24 lab=ph2b}
C {lab_pin.sym} 100 600 0 0 {name=l_xq_25 lab=ph2e}
C {lab_pin.sym} 100 620 0 0 {name=l_xq_26 lab=ph2eb}
C {lab_pin.sym} 100 640 0 0 {name=l_xq_27 lab=rst}
C {lab_pin.sym} 100 660 0 0 {name=l_xq_28 lab=rstb}
C {lab_pin.sym} 100 680 0 0 {name=l_xq_29 lab=vdda}
T {Q2 gets -I1, +0.707 I2, -V_I and +V_Q} 250 80 0 0 0.2 0.2 {}

C {sky130_stdcells/inv_1.sym} 800 -800 0 0 {name=xirst VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 -800 0 0 {name=l_xirst_0 lab=rst}
C {lab_pin.sym} 840 -800 0 0 {name=l_xirst_1 lab=rstb}
