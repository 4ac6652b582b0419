v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trims.sch  Input capacitor trim array, 5 bits} -400 -500 0 0 0.4 0.4 {}
T {Unit 1.07 um square MIM (3.1 fF, 0.4 % of Cs1). An off bit keeps its top plate on t and its bottom plate on vcm.} -400 -460 0 0 0.25 0.25 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=t}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -260 0 0 {name=p4 lab=vdda}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=bit0}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=bit1}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=bit2}
C {ipin.sym} -400 -100 0 0 {name=p8 lab=bit3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=bit4}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=bitb0}
C {ipin.sym} -400 20 0 0 {name=p11 lab=bitb1}
C {ipin.sym} -400 60 0 0 {name=p12 lab=bitb2}
C {ipin.sym} -400 100 0 0 {name=p13 lab=bitb3}
C {ipin.sym} -400 140 0 0 {name=p14 lab=bitb4}

T {binary array, separate units for independent mismatch} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C0 model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=t}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=l3 lab=t}
C {lab_pin.sym} 100 -270 0 0 {name=l4 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l5 lab=t}
C {lab_pin.sym} 200 -270 0 0 {name=l6 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l7 lab=t}
C {lab_pin.sym} 300 -270 0 0 {name=l8 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l9 lab=t}
C {lab_pin.sym} 400 -270 0 0 {name=l10 lab=b4}

T {static bit switches, one unit each: 48 fF at most behind 2.5 kohm} 0 -180 0 0 0.25 0.25 {}
C {swtg.sym} 0 -100 0 0 {name=xon0}
C {lab_pin.sym} -40 -100 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 40 -100 0 0 {name=l12 lab=b}
C {lab_pin.sym} 0 -140 0 0 {name=l13 lab=bit0}
C {lab_pin.sym} 0 -60 0 0 {name=l14 lab=bitb0}
C {lab_pin.sym} -20 -60 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 20 -60 0 0 {name=l16 lab=vdda}
C {swtg.sym} 200 -100 0 0 {name=xon1}
C {lab_pin.sym} 160 -100 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 240 -100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 200 -140 0 0 {name=l19 lab=bit1}
C {lab_pin.sym} 200 -60 0 0 {name=l20 lab=bitb1}
C {lab_pin.sym} 180 -60 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 220 -60 0 0 {name=l22 lab=vdda}
C {swtg.sym} 400 -100 0 0 {name=xon2}
C {lab_pin.sym} 360 -100 0 0 {name=l23 lab=b2}
C {lab_pin.sym} 440 -100 0 0 {name=l24 lab=b}
C {lab_pin.sym} 400 -140 0 0 {name=l25 lab=bit2}
C {lab_pin.sym} 400 -60 0 0 {name=l26 lab=bitb2}
C {lab_pin.sym} 380 -60 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 420 -60 0 0 {name=l28 lab=vdda}
C {swtg.sym} 600 -100 0 0 {name=xon3}
C {lab_pin.sym} 560 -100 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 640 -100 0 0 {name=l30 lab=b}
C {lab_pin.sym} 600 -140 0 0 {name=l31 lab=bit3}
C {lab_pin.sym} 600 -60 0 0 {name=l32 lab=bitb3}
C {lab_pin.sym} 580 -60 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} 620 -60 0 0 {name=l34 lab=vdda}
C {swtg.sym} 800 -100 0 0 {name=xon4}
C {lab_pin.sym} 760 -100 0 0 {name=l35 lab=b4}
C {lab_pin.sym} 840 -100 0 0 {name=l36 lab=b}
C {lab_pin.sym} 800 -140 0 0 {name=l37 lab=bit4}
C {lab_pin.sym} 800 -60 0 0 {name=l38 lab=bitb4}
C {lab_pin.sym} 780 -60 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 820 -60 0 0 {name=l40 lab=vdda}

T {off bits park on vcm} 0 20 0 0 0.25 0.25 {}
C {swtg.sym} 0 100 0 0 {name=xoff0}
C {lab_pin.sym} -40 100 0 0 {name=l41 lab=b0}
C {lab_pin.sym} 40 100 0 0 {name=l42 lab=vcm}
C {lab_pin.sym} 0 60 0 0 {name=l43 lab=bitb0}
C {lab_pin.sym} 0 140 0 0 {name=l44 lab=bit0}
C {lab_pin.sym} -20 140 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 20 140 0 0 {name=l46 lab=vdda}
C {swtg.sym} 200 100 0 0 {name=xoff1}
C {lab_pin.sym} 160 100 0 0 {name=l47 lab=b1}
C {lab_pin.sym} 240 100 0 0 {name=l48 lab=vcm}
C {lab_pin.sym} 200 60 0 0 {name=l49 lab=bitb1}
C {lab_pin.sym} 200 140 0 0 {name=l50 lab=bit1}
C {lab_pin.sym} 180 140 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 220 140 0 0 {name=l52 lab=vdda}
C {swtg.sym} 400 100 0 0 {name=xoff2}
C {lab_pin.sym} 360 100 0 0 {name=l53 lab=b2}
C {lab_pin.sym} 440 100 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 400 60 0 0 {name=l55 lab=bitb2}
C {lab_pin.sym} 400 140 0 0 {name=l56 lab=bit2}
C {lab_pin.sym} 380 140 0 0 {name=l57 lab=vcm}
C {lab_pin.sym} 420 140 0 0 {name=l58 lab=vdda}
C {swtg.sym} 600 100 0 0 {name=xoff3}
C {lab_pin.sym} 560 100 0 0 {name=l59 lab=b3}
C {lab_pin.sym} 640 100 0 0 {name=l60 lab=vcm}
C {lab_pin.sym} 600 60 0 0 {name=l61 lab=bitb3}
C {lab_pin.sym} 600 140 0 0 {name=l62 lab=bit3}
C {lab_pin.sym} 580 140 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 620 140 0 0 {name=l64 lab=vdda}
C {swtg.sym} 800 100 0 0 {name=xoff4}
C {lab_pin.sym} 760 100 0 0 {name=l65 lab=b4}
C {lab_pin.sym} 840 100 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 800 60 0 0 {name=l67 lab=bitb4}
C {lab_pin.sym} 800 140 0 0 {name=l68 lab=bit4}
C {lab_pin.sym} 780 140 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 820 140 0 0 {name=l70 lab=vdda}
