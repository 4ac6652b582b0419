* ota_loop_fixtures.sp  Amplifier fixtures and integrator loads of bench ota_loop
* Included by both decks of the bench (hoaquad/benches/loop.py).

* ----------------------------------------------------------------------
* Supplies, references and static clock levels
* ----------------------------------------------------------------------
vvdda  vdda 0 {vdd}
vhi    hi   0 {vddd}
vlo    lo   0 0
vvcm   vcmsrc 0 0.9
vfar   vfar 0 0.9

* ----------------------------------------------------------------------
* OTA with its test fixtures
* ----------------------------------------------------------------------
* Each fixture has a bias cell. ib1 feeds the OTA and ib2 to ib4 end in
* NMOS diodes.
* Differential loop: series voltage (vac) and shunt current (iac) injection
* at the inputs, combined after the run. Common-mode loop: current into the
* CMFB sense node, once live and once with the CMFB mirror gate held at AC
* ground (cdead), for the impedance ratio of Blackman. Each injection has
* a fixture of its own: the 1 A common-mode current drives the sense node
* to about 1e9 V, and the slightest p/n asymmetry of the drawn amplifier
* turns that into a differential output that swamps the loop gain.
* The level-shift and CMFB sense nodes have no DC path. A 1 GOhm hold ties
* each to the voltage its refresh capacitor sets, so the AC operating point
* is the switched steady state (checked by the transient below).
.subckt dut1 sp sn gp gn outp outn ph1s ph1bs ph2s ph2bs vcmsrc vdda vss
+ vac=0 iac=0 cac=0 cdead=1f rhold=1e9
vsup   vdda vo 0
xb     ib ib2 ib3 ib4 vdda vss bias
xd2    ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3    ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4    ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rvcm   vcmsrc vcm 1k
rph1   ph1s  ph1  1k
rph1b  ph1bs ph1b 1k
rph2   ph2s  ph2  1k
rph2b  ph2bs ph2b 1k
xo     gp gn outp outn vcm ph1 ph1b ph2 ph2b ib vo vss ota1

vip    gp sp dc 0 ac {vac/2}
vin    gn sn dc 0 ac {vac/2} 180
iip    vss gp dc 0 ac {iac/2}
iin    vss gn dc 0 ac {iac/2} 180
icm    vss xo.cmc dc 0 ac {cac}
cdead  xo.cmg vss {cdead}

rhlsp  xo.ngp hlsp {rhold}
rhlsn  xo.ngn hlsn {rhold}
rhcm   xo.cmc hcm  {rhold}
bhlsp  hlsp vss v = v(xo.o1p) - v(xo.vbpo) + v(xo.vbno)
bhlsn  hlsn vss v = v(xo.o1n) - v(xo.vbpo) + v(xo.vbno)
bhcm   hcm  vss v = (v(outp) + v(outn)) / 2 - v(vcm) + v(xo.vcmb)
.ends

.subckt dut2 sp sn gp gn outp outn ph1s ph1bs ph2s ph2bs vcmsrc vdda vss
+ vac=0 iac=0 cac=0 cdead=1f rhold=1e9
vsup   vdda vo 0
xb     ib ib2 ib3 ib4 vdda vss bias
xd2    ib2 ib2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3    ib3 ib3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4    ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rvcm   vcmsrc vcm 1k
rph1   ph1s  ph1  1k
rph1b  ph1bs ph1b 1k
rph2   ph2s  ph2  1k
rph2b  ph2bs ph2b 1k
xo     gp gn outp outn vcm ph1 ph1b ph2 ph2b ib vo vss ota2

vip    gp sp dc 0 ac {vac/2}
vin    gn sn dc 0 ac {vac/2} 180
iip    vss gp dc 0 ac {iac/2}
iin    vss gn dc 0 ac {iac/2} 180
icm    vss xo.cmc dc 0 ac {cac}
cdead  xo.cmg vss {cdead}

rhlsp  xo.ngp hlsp {rhold}
rhlsn  xo.ngn hlsn {rhold}
rhcm   xo.cmc hcm  {rhold}
bhlsp  hlsp vss v = v(xo.o1p) - v(xo.vbpo) + v(xo.vbno)
bhlsn  hlsn vss v = v(xo.o1n) - v(xo.vbpo) + v(xo.vbno)
bhcm   hcm  vss v = (v(outp) + v(outn)) / 2 - v(vcm) + v(xo.vcmb)
.ends

* ----------------------------------------------------------------------
* Integrator loads, switches held on
* ----------------------------------------------------------------------
* Far plates sit on the stiff vfar node, which stands for AC ground.
* The 1 GOhm from each summing node to vfar only sets its DC level.
.subckt pair16 a b on off vfar vdda c=1
xs1    a  t1 on off vfar vdda swtg16
xs2    t2 b  on off vfar vdda swtg16
xc     t1 t2 sky130_fd_pr__cap_mim_m3_1 W={c} L={c} MF=1 m=1
.ends

.subckt pair8 a b on off vfar vdda c=1
xs1    a  t1 on off vfar vdda swtg8
xs2    t2 b  on off vfar vdda swtg8
xc     t1 t2 sky130_fd_pr__cap_mim_m3_1 W={c} L={c} MF=1 m=1
.ends

.subckt pair4 a b on off vfar vdda c=1
xs1    a  t1 on off vfar vdda swtg4
xs2    t2 b  on off vfar vdda swtg4
xc     t1 t2 sky130_fd_pr__cap_mim_m3_1 W={c} L={c} MF=1 m=1
.ends

.subckt pair2 a b on off vfar vdda c=1
xs1    a  t1 on off vfar vdda swtg2
xs2    t2 b  on off vfar vdda swtg2
xc     t1 t2 sky130_fd_pr__cap_mim_m3_1 W={c} L={c} MF=1 m=1
.ends

.subckt pair1 a b on off vfar vdda c=1
xs1    a  t1 on off vfar vdda swtg
xs2    t2 b  on off vfar vdda swtg
xc     t1 t2 sky130_fd_pr__cap_mim_m3_1 W={c} L={c} MF=1 m=1
.ends

* ota1 integration: Ci, summing node with Cs Cdac Cd Cc, next-stage load
.subckt int2a outp outn sp sn on off vfar vdda vss
xcip   sn outp sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 MF=1 m=1
xcin   sp outn sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 MF=1 m=1
xsp    sp vfar on off vfar vdda pair16 c=61.4
xsn    sn vfar on off vfar vdda pair16 c=61.4
xop    vfar outp on off vfar vdda pair4 c=33.91
xon    vfar outn on off vfar vdda pair4 c=33.91
cpsp   sp vss 0.15p
cpsn   sn vss 0.15p
rdcp   sp vfar 1e9
rdcn   sn vfar 1e9
.ends

* ota1 integration with a DAC-like step: Cdac from each summing node to a
* stepped plate, the rest of the summing-node load as in int2a
.subckt int2s outp outn sp sn on off vfar vdda vss stp stn
xcip   sn outp sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 MF=1 m=1
xcin   sp outn sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 MF=1 m=1
xsp    sp vfar on off vfar vdda pair16 c=59.0
xsn    sn vfar on off vfar vdda pair16 c=59.0
xdp    sp stp on off vfar vdda pair2 c=19.14
xdn    sn stn on off vfar vdda pair2 c=19.14
xop    vfar outp on off vfar vdda pair4 c=33.91
xon    vfar outn on off vfar vdda pair4 c=33.91
cpsp   sp vss 0.15p
cpsn   sn vss 0.15p
rdcp   sp vfar 1e9
rdcn   sn vfar 1e9
.ends
* ota1 sampling: Ci only at the summing node, Cd Cc and next stage at the output
.subckt int1a outp outn sp sn on off vfar vdda vss
xcip   sn outp sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 MF=1 m=1
xcin   sp outn sky130_fd_pr__cap_mim_m3_1 W=35.36 L=35.36 MF=1 m=1
xdp    vfar outp on off vfar vdda pair8 c=46.21
xdn    vfar outn on off vfar vdda pair8 c=46.21
xcp    vfar outp on off vfar vdda pair4 c=29.75
xcn    vfar outn on off vfar vdda pair4 c=29.75
xgp    vfar outp on off vfar vdda pair1 c=10.95
xgn    vfar outn on off vfar vdda pair1 c=10.95
cpsp   sp vss 0.15p
cpsn   sn vss 0.15p
cwp    outp vss 0.3p
cwn    outn vss 0.3p
rdcp   sp vfar 1e9
rdcn   sn vfar 1e9
.ends

* ota2 integration
.subckt int2b outp outn sp sn on off vfar vdda vss
xcip   sn outp sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
xcin   sp outn sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
xsp    sp vfar on off vfar vdda pair4 c=30.66
xsn    sn vfar on off vfar vdda pair4 c=30.66
xop    vfar outp on off vfar vdda pair2 c=17.32
xon    vfar outn on off vfar vdda pair2 c=17.32
cpsp   sp vss 0.05p
cpsn   sn vss 0.05p
rdcp   sp vfar 1e9
rdcn   sn vfar 1e9
.ends

* ota2 sampling, comparator input as 20 fF of wiring
.subckt int1b outp outn sp sn on off vfar vdda vss
xcip   sn outp sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
xcin   sp outn sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 MF=1 m=1
xdp    vfar outp on off vfar vdda pair2 c=28.28
xdn    vfar outn on off vfar vdda pair2 c=28.28
xcp    vfar outp on off vfar vdda pair1 c=1
xcn    vfar outn on off vfar vdda pair1 c=1
cpsp   sp vss 0.05p
cpsn   sn vss 0.05p
cwp    outp vss 0.02p
cwn    outn vss 0.02p
rdcp   sp vfar 1e9
rdcn   sn vfar 1e9
.ends
