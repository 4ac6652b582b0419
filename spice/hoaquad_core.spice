* ----------------------------------------------------------------------
* hoaquad_core.spice  Modulator core: two complex stages and the loop
* ----------------------------------------------------------------------

.include stage1.spice
.include stage2.spice

.subckt hoaquad_core vdda vddd vss clk inip inin inqp inqn vrefp vrefn vcm
+ trima0 trima1 trima2 trima3 trima4 trimc0 trimc1 trimc2 trimc3 trimc4
+ rst douti doutq

* clocks and bias
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb cmpclk vddd vss clkgen
xbias ib1 ib2 ib3 ib4 vdda vss bias

* complex integrators
xs1 i1p i1n q1p q1n inip inin inqp inqn vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ trima0 trima1 trima2 trima3 trima4 trimc0 trimc1 trimc2 trimc3 trimc4
+ rst ib1 ib2 vdda vddd vss stage1
xs2 i2p i2n q2p q2n i1p i1n q1p q1n vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ rst ib3 ib4 vdda vddd vss stage2

* quantizers and DAC drive
xcmpi i2p i2n cmpclk di dib vddd vss cmp
xcmpq q2p q2n cmpclk dq dqb vddd vss cmp
xdac di dq ph1 pi pib ni nib pq pqb nq nqb vddd vss dacdrv

* outputs
xbufi di vss vss vddd vddd douti sky130_fd_sc_hd__buf_2
xbufq dq vss vss vddd vddd doutq sky130_fd_sc_hd__buf_2

* VCM decoupling: the top plates return to it every phase 1
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* estimated wire loads
cwph1  ph1   vss 100f
cwph1b ph1b  vss 100f
cwph2  ph2   vss 100f
cwph2b ph2b  vss 100f
cwp1e  ph1e  vss 60f
cwp1eb ph1eb vss 60f
cwp2e  ph2e  vss 60f
cwp2eb ph2eb vss 60f
cwcmp  cmpclk vss 20f
cwdi   di    vss 10f
cwdq   dq    vss 10f
cwvcm  vcm   vss 100f
cwrefp vrefp vss 50f
cwrefn vrefn vss 50f
.ends
