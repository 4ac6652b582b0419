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
* The level-shift and CMFB sense nodes have no DC path. A 1 GOhm hold ties
* each to the voltage its refresh capacitor sets, so the AC operating point
* is the switched steady state (checked by the transient below).
.subckt dut1 sp sn gp gn outp outn ph1s ph1bs ph2s ph2bs vcmsrc vdda vss rhold=1e9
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

vip    gp sp 0
vin    gn sn 0

rhlsp  xo.ngp hlsp {rhold}
rhlsn  xo.ngn hlsn {rhold}
rhcm   xo.cmc hcm  {rhold}
bhlsp  hlsp vss v = v(xo.o1p) - v(xo.vbpo) + v(xo.vbno)
bhlsn  hlsn vss v = v(xo.o1n) - v(xo.vbpo) + v(xo.vbno)
bhcm   hcm  vss v = (v(outp) + v(outn)) / 2 - v(vcm) + v(xo.vcmb)
.ends

.subckt dut2 sp sn gp gn outp outn ph1s ph1bs ph2s ph2bs vcmsrc vdda vss rhold=1e9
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

vip    gp sp 0
vin    gn sn 0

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
