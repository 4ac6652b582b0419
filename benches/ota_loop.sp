* ota_loop.sp  Both complex stages with their amplifier loops opened

* The AC deck of bench ota_loop. stage1_loop and stage2_loop are the
* stages with a break at each amplifier's input pair, written by
* hoaquad/benches/loop.py with the control block, which sets the phase
* levels and excites one injection at one break per run.

* ----------------------------------------------------------------------
* Supplies and references, each through 1 kohm
* ----------------------------------------------------------------------
vvdda  vdda  0 {vdd}
vvddd  vddd  0 {vddd}
vsrefp srefp 0 {vrefp}
vsrefn srefn 0 {vrefn}
vsvcm  svcm  0 {vcm}
rrefp  srefp vrefp 1k
rrefn  srefn vrefn 1k
rvcm   svcm  vcm   1k

* VCM decoupling of the core: the top plates return to it in phase 1
xcvcm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
xcvcm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

* common-mode level of the summing-node holds
vhold  hold  0 {vcm}

* inputs idle at the common mode
vsin   sin   0 {vcm}
rip    sin   inip 1k
rin    sin   inin 1k
rqp    sin   inqp 1k
rqn    sin   inqn 1k

* ----------------------------------------------------------------------
* Static phases and DAC gates, levels altered by the control block
* ----------------------------------------------------------------------
vsph1  ph1   0 0
vsph1b ph1b  0 0
vsph1e ph1e  0 0
vsph1eb ph1eb 0 0
vsph2  ph2   0 0
vsph2b ph2b  0 0
vsph2e ph2e  0 0
vsph2eb ph2eb 0 0
vspi   pi    0 0
vspib  pib   0 0
vsni   ni    0 0
vsnib  nib   0 0
vspq   pq    0 0
vspqb  pqb   0 0
vsnq   nq    0 0
vsnqb  nqb   0 0
vsrst  rst   0 0
vscmp  cmpclk 0 0

* trim at mid-code 16 (10000b)
vslo   tlo   0 0
vshi   thi   0 {vddd}

* ----------------------------------------------------------------------
* Bias, both stages and the quantizers, wired as in the core
* ----------------------------------------------------------------------
xbias ib1 ib2 ib3 ib4 vdda 0 bias
xs1 i1p i1n q1p q1n inip inin inqp inqn vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ tlo tlo tlo tlo thi tlo tlo tlo tlo thi rst ib1 ib2 vdda vddd 0 hold stage1_loop
xs2 i2p i2n q2p q2n i1p i1n q1p q1n vrefp vrefn vcm
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb pi pib ni nib pq pqb nq nqb
+ rst ib3 ib4 vdda vddd 0 hold stage2_loop
xcmpi i2p i2n cmpclk di dib vddd 0 cmp
xcmpq q2p q2n cmpclk dq dqb vddd 0 cmp
