v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacdrv.sch  DAC switch gate drivers for both rails} 0 -400 0 0 0.4 0.4 {}
T {pi = ph1 and di, ni = ph1 and not di, the same for q, every output has its complement} 0 -360 0 0 0.25 0.25 {}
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
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xdi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=di}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=dib}
T {data is stable before ph1 rises} 70 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 120 0 0 {name=xdq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 120 0 0 {name=l3 lab=dq}
C {lab_pin.sym} 40 120 0 1 {name=l4 lab=dqb}
C {sky130_stdcells/nand2_2.sym} 0 240 0 0 {name=xg_pi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 220 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} -60 260 0 0 {name=l6 lab=di}
C {lab_pin.sym} 60 240 0 1 {name=l7 lab=pi_g}
T {phase gate, low while the switch is on} 70 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 360 0 0 {name=xa_pi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 360 0 0 {name=l8 lab=pi_g}
C {lab_pin.sym} 40 360 0 1 {name=l9 lab=pi_t}
T {predriver of the complement} 70 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 480 0 0 {name=xb_pi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 480 0 0 {name=l10 lab=pi_g}
C {lab_pin.sym} 40 480 0 1 {name=l11 lab=pi_u}
T {one stage more for the true output} 70 430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 600 0 0 {name=xc_pi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 600 0 0 {name=l12 lab=pi_u}
C {lab_pin.sym} 40 600 0 1 {name=l13 lab=pi_v}
C {sky130_stdcells/clkinv_16.sym} 0 720 0 0 {name=xd_pi VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 720 0 0 {name=l14 lab=pi_v}
C {lab_pin.sym} 40 720 0 1 {name=l15 lab=pi}
T {0.3 pF of switch gates} 70 670 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 0 840 0 0 {name=xd_pib VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 840 0 0 {name=l16 lab=pi_t}
C {lab_pin.sym} 40 840 0 1 {name=l17 lab=pib}
C {sky130_stdcells/nand2_2.sym} 0 960 0 0 {name=xg_ni VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 940 0 0 {name=l18 lab=ph1}
C {lab_pin.sym} -60 980 0 0 {name=l19 lab=dib}
C {lab_pin.sym} 60 960 0 1 {name=l20 lab=ni_g}
T {phase gate, low while the switch is on} 70 910 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 0 1080 0 0 {name=xa_ni VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1080 0 0 {name=l21 lab=ni_g}
C {lab_pin.sym} 40 1080 0 1 {name=l22 lab=ni_t}
T {predriver of the complement} 70 1030 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 0 1200 0 0 {name=xb_ni VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1200 0 0 {name=l23 lab=ni_g}
C {lab_pin.sym} 40 1200 0 1 {name=l24 lab=ni_u}
T {one stage more for the true output} 70 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 0 0 0 {name=xc_ni VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 0 0 0 {name=l25 lab=ni_u}
C {lab_pin.sym} 540 0 0 1 {name=l26 lab=ni_v}
C {sky130_stdcells/clkinv_16.sym} 500 120 0 0 {name=xd_ni VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 120 0 0 {name=l27 lab=ni_v}
C {lab_pin.sym} 540 120 0 1 {name=l28 lab=ni}
T {0.3 pF of switch gates} 570 70 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 500 240 0 0 {name=xd_nib VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 240 0 0 {name=l29 lab=ni_t}
C {lab_pin.sym} 540 240 0 1 {name=l30 lab=nib}
C {sky130_stdcells/nand2_2.sym} 500 360 0 0 {name=xg_pq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 340 0 0 {name=l31 lab=ph1}
C {lab_pin.sym} 440 380 0 0 {name=l32 lab=dq}
C {lab_pin.sym} 560 360 0 1 {name=l33 lab=pq_g}
T {phase gate, low while the switch is on} 570 310 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 480 0 0 {name=xa_pq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 480 0 0 {name=l34 lab=pq_g}
C {lab_pin.sym} 540 480 0 1 {name=l35 lab=pq_t}
T {predriver of the complement} 570 430 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 600 0 0 {name=xb_pq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 600 0 0 {name=l36 lab=pq_g}
C {lab_pin.sym} 540 600 0 1 {name=l37 lab=pq_u}
T {one stage more for the true output} 570 550 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 720 0 0 {name=xc_pq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 720 0 0 {name=l38 lab=pq_u}
C {lab_pin.sym} 540 720 0 1 {name=l39 lab=pq_v}
C {sky130_stdcells/clkinv_16.sym} 500 840 0 0 {name=xd_pq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 840 0 0 {name=l40 lab=pq_v}
C {lab_pin.sym} 540 840 0 1 {name=l41 lab=pq}
T {0.3 pF of switch gates} 570 790 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 500 960 0 0 {name=xd_pqb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 960 0 0 {name=l42 lab=pq_t}
C {lab_pin.sym} 540 960 0 1 {name=l43 lab=pqb}
C {sky130_stdcells/nand2_2.sym} 500 1080 0 0 {name=xg_nq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 1060 0 0 {name=l44 lab=ph1}
C {lab_pin.sym} 440 1100 0 0 {name=l45 lab=dqb}
C {lab_pin.sym} 560 1080 0 1 {name=l46 lab=nq_g}
T {phase gate, low while the switch is on} 570 1030 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 500 1200 0 0 {name=xa_nq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 460 1200 0 0 {name=l47 lab=nq_g}
C {lab_pin.sym} 540 1200 0 1 {name=l48 lab=nq_t}
T {predriver of the complement} 570 1150 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1000 0 0 0 {name=xb_nq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 0 0 0 {name=l49 lab=nq_g}
C {lab_pin.sym} 1040 0 0 1 {name=l50 lab=nq_u}
T {one stage more for the true output} 1070 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 1000 120 0 0 {name=xc_nq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 120 0 0 {name=l51 lab=nq_u}
C {lab_pin.sym} 1040 120 0 1 {name=l52 lab=nq_v}
C {sky130_stdcells/clkinv_16.sym} 1000 240 0 0 {name=xd_nq VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 240 0 0 {name=l53 lab=nq_v}
C {lab_pin.sym} 1040 240 0 1 {name=l54 lab=nq}
T {0.3 pF of switch gates} 1070 190 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_16.sym} 1000 360 0 0 {name=xd_nqb VGND=vss VNB=vss VPB=vddd VPWR=vddd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 360 0 0 {name=l55 lab=nq_t}
C {lab_pin.sym} 1040 360 0 1 {name=l56 lab=nqb}
