* ota_loop.sp  Loop gain of ota1 and ota2 in their integrator loads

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

* ----------------------------------------------------------------------
* ota1, phase 2 (integration)
* ----------------------------------------------------------------------
xa_v  a_v_sp a_v_sn a_v_gp a_v_gn a_v_op a_v_on lo hi hi lo vcmsrc vdda 0 dut1 vac=1
xla_v a_v_op a_v_on a_v_sp a_v_sn hi lo vfar vdda 0 int2a
xa_c  a_c_sp a_c_sn a_c_gp a_c_gn a_c_op a_c_on lo hi hi lo vcmsrc vdda 0 dut1 cac=1
xla_c a_c_op a_c_on a_c_sp a_c_sn hi lo vfar vdda 0 int2a
xa_i  a_i_sp a_i_sn a_i_gp a_i_gn a_i_op a_i_on lo hi hi lo vcmsrc vdda 0 dut1 iac=1
xla_i a_i_op a_i_on a_i_sp a_i_sn hi lo vfar vdda 0 int2a
xa_d  a_d_sp a_d_sn a_d_gp a_d_gn a_d_op a_d_on lo hi hi lo vcmsrc vdda 0 dut1 cac=1 cdead=1
xla_d a_d_op a_d_on a_d_sp a_d_sn hi lo vfar vdda 0 int2a

* phase-2 step, 0.27 V on each Cdac plate
vstp  s_stp 0 pwl(0 0.9 20n 0.9 20.5n 1.17)
vstn  s_stn 0 pwl(0 0.9 20n 0.9 20.5n 0.63)
xa_s  a_s_sp a_s_sn a_s_gp a_s_gn a_s_op a_s_on lo hi hi lo vcmsrc vdda 0 dut1
xla_s a_s_op a_s_on a_s_sp a_s_sn hi lo vfar vdda 0 s_stp s_stn int2s

* ----------------------------------------------------------------------
* ota1, phase 1 (sampling)
* ----------------------------------------------------------------------
xb_v  b_v_sp b_v_sn b_v_gp b_v_gn b_v_op b_v_on hi lo lo hi vcmsrc vdda 0 dut1 vac=1
xlb_v b_v_op b_v_on b_v_sp b_v_sn hi lo vfar vdda 0 int1a
xb_c  b_c_sp b_c_sn b_c_gp b_c_gn b_c_op b_c_on hi lo lo hi vcmsrc vdda 0 dut1 cac=1
xlb_c b_c_op b_c_on b_c_sp b_c_sn hi lo vfar vdda 0 int1a
xb_i  b_i_sp b_i_sn b_i_gp b_i_gn b_i_op b_i_on hi lo lo hi vcmsrc vdda 0 dut1 iac=1
xlb_i b_i_op b_i_on b_i_sp b_i_sn hi lo vfar vdda 0 int1a
xb_d  b_d_sp b_d_sn b_d_gp b_d_gn b_d_op b_d_on hi lo lo hi vcmsrc vdda 0 dut1 cac=1 cdead=1
xlb_d b_d_op b_d_on b_d_sp b_d_sn hi lo vfar vdda 0 int1a

* ----------------------------------------------------------------------
* ota2, phase 2 (integration)
* ----------------------------------------------------------------------
xc_v  c_v_sp c_v_sn c_v_gp c_v_gn c_v_op c_v_on lo hi hi lo vcmsrc vdda 0 dut2 vac=1
xlc_v c_v_op c_v_on c_v_sp c_v_sn hi lo vfar vdda 0 int2b
xc_c  c_c_sp c_c_sn c_c_gp c_c_gn c_c_op c_c_on lo hi hi lo vcmsrc vdda 0 dut2 cac=1
xlc_c c_c_op c_c_on c_c_sp c_c_sn hi lo vfar vdda 0 int2b
xc_i  c_i_sp c_i_sn c_i_gp c_i_gn c_i_op c_i_on lo hi hi lo vcmsrc vdda 0 dut2 iac=1
xlc_i c_i_op c_i_on c_i_sp c_i_sn hi lo vfar vdda 0 int2b
xc_d  c_d_sp c_d_sn c_d_gp c_d_gn c_d_op c_d_on lo hi hi lo vcmsrc vdda 0 dut2 cac=1 cdead=1
xlc_d c_d_op c_d_on c_d_sp c_d_sn hi lo vfar vdda 0 int2b

* ----------------------------------------------------------------------
* ota2, phase 1 (sampling), comparator input as 20 fF of wiring
* ----------------------------------------------------------------------
xd_v  d_v_sp d_v_sn d_v_gp d_v_gn d_v_op d_v_on hi lo lo hi vcmsrc vdda 0 dut2 vac=1
xld_v d_v_op d_v_on d_v_sp d_v_sn hi lo vfar vdda 0 int1b
xd_c  d_c_sp d_c_sn d_c_gp d_c_gn d_c_op d_c_on hi lo lo hi vcmsrc vdda 0 dut2 cac=1
xld_c d_c_op d_c_on d_c_sp d_c_sn hi lo vfar vdda 0 int1b
xd_i  d_i_sp d_i_sn d_i_gp d_i_gn d_i_op d_i_on hi lo lo hi vcmsrc vdda 0 dut2 iac=1
xld_i d_i_op d_i_on d_i_sp d_i_sn hi lo vfar vdda 0 int1b
xd_d  d_d_sp d_d_sn d_d_gp d_d_gn d_d_op d_d_on hi lo lo hi vcmsrc vdda 0 dut2 cac=1 cdead=1
xld_d d_d_op d_d_on d_d_sp d_d_sn hi lo vfar vdda 0 int1b

* ----------------------------------------------------------------------
* Output stack at the swing limits (DC only)
* ----------------------------------------------------------------------
* A DC servo at the inputs holds outp - outn at 0.6 V with the input common
* mode at 0.9 V, so each output sits 0.3 V from the common mode. Resistive feedback would let the input common mode follow
* the outputs, and the operating point then falls into the state with both
* outputs at ground.
be_p   e_sp 0 v = 0.9 - (v(e_op) - v(e_on) - 0.6) / 2
be_n   e_sn 0 v = 0.9 + (v(e_op) - v(e_on) - 0.6) / 2
xe     e_sp e_sn e_gp e_gn e_op e_on lo hi hi lo vcmsrc vdda 0 dut1
bf_p   f_sp 0 v = 0.9 - (v(f_op) - v(f_on) - 0.6) / 2
bf_n   f_sn 0 v = 0.9 + (v(f_op) - v(f_on) - 0.6) / 2
xf     f_sp f_sn f_gp f_gn f_op f_on lo hi hi lo vcmsrc vdda 0 dut2

* ----------------------------------------------------------------------
* ota1 with running clocks, phase-2 load
* ----------------------------------------------------------------------
* The holds stay, but at 1 GOhm they are a thousand times weaker than the
* refresh capacitors, so any error in them shows up as drift.
* 13 MHz, ph1 in the first half, about 1 ns of non-overlap on each edge
.param tclk=76.923n
vph1   t_ph1  0 pulse(0 {vddd} 1n   0.5n 0.5n 36.46n {tclk})
vph1b  t_ph1b 0 pulse({vddd} 0 1n   0.5n 0.5n 36.46n {tclk})
vph2   t_ph2  0 pulse(0 {vddd} 39.46n 0.5n 0.5n 36.46n {tclk})
vph2b  t_ph2b 0 pulse({vddd} 0 39.46n 0.5n 0.5n 36.46n {tclk})
xt    t_sp t_sn t_gp t_gn t_op t_on t_ph1 t_ph1b t_ph2 t_ph2b vcmsrc vdda 0 dut1
xlt   t_op t_on t_sp t_sn hi lo vfar vdda 0 int2a

.control
save a_v_sp a_v_sn a_v_gp a_v_gn a_v_op a_v_on a_i_sp a_i_sn a_i_gp a_i_gn xa_c.xo.cmc xa_d.xo.cmc
save b_v_sp b_v_sn b_v_gp b_v_gn b_i_sp b_i_sn b_i_gp b_i_gn xb_c.xo.cmc xb_d.xo.cmc
save c_v_sp c_v_sn c_v_gp c_v_gn c_i_sp c_i_sn c_i_gp c_i_gn xc_c.xo.cmc xc_d.xo.cmc
save d_v_sp d_v_sn d_v_gp d_v_gn d_i_sp d_i_sn d_i_gp d_i_gn xd_c.xo.cmc xd_d.xo.cmc
save v.xa_i.vip#branch v.xa_i.vin#branch v.xb_i.vip#branch v.xb_i.vin#branch
save v.xc_i.vip#branch v.xc_i.vin#branch v.xd_i.vip#branch v.xd_i.vin#branch
save xa_v.xo.o1p xa_v.xo.ngp @m.xa_v.xo.xmpo1.msky130_fd_pr__pfet_01v8[id]
save e_op e_on f_op f_on a_s_op a_s_on
save @m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds] @m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds] @m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
save xt.xo.o1p xt.xo.ngp @m.xt.xo.xmpo1.msky130_fd_pr__pfet_01v8[id] v.xt.vsup#branch

* operating point that the AC runs use
op
let ls_op_mv = 1e3 * (v(xa_v.xo.o1p) - v(xa_v.xo.ngp))
let iq_op_ua = 1e6 * @m.xa_v.xo.xmpo1.msky130_fd_pr__pfet_01v8[id]
echo "ls_op_mv = $&ls_op_mv"
echo "iq_op_ua = $&iq_op_ua"

* output stack margin: Vds - Vdsat of MPO1 and MNO2 with outp - outn at
* 0.6 V around the common mode the CMFB sets (outp near 1.2 V, outn near
* 0.6 V), the smallest of the four over ota1 and ota2
let mp1 = abs(@m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xe.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat])
let mn1 = @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] - @m.xe.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
let mp2 = abs(@m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xo.xmpo1.msky130_fd_pr__pfet_01v8[vdsat])
let mn2 = @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xo.xmno2.msky130_fd_pr__nfet_01v8[vdsat]
let swing1_mv = 1e3 * (v(e_op) - v(e_on))
let out_headroom_mv = 1e3 * min(min(mp1, mn1), min(mp2, mn2))
echo "swing1_mv = $&swing1_mv"
echo "out_headroom_mv = $&out_headroom_mv"

ac dec 40 10 3g

* differential loop gain, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tva = -(v(a_v_sp) - v(a_v_sn)) / (v(a_v_gp) - v(a_v_gn))
let iya = i(v.xa_i.vip) - i(v.xa_i.vin)
let tia = iya / (1 - iya)
let ta = (tva * tia - 1) / (tva + tia + 2)
let tvb = -(v(b_v_sp) - v(b_v_sn)) / (v(b_v_gp) - v(b_v_gn))
let iyb = i(v.xb_i.vip) - i(v.xb_i.vin)
let tib = iyb / (1 - iyb)
let tb = (tvb * tib - 1) / (tvb + tib + 2)
let tvc = -(v(c_v_sp) - v(c_v_sn)) / (v(c_v_gp) - v(c_v_gn))
let iyc = i(v.xc_i.vip) - i(v.xc_i.vin)
let tic = iyc / (1 - iyc)
let tc = (tvc * tic - 1) / (tvc + tic + 2)
let tvd = -(v(d_v_sp) - v(d_v_sn)) / (v(d_v_gp) - v(d_v_gn))
let iyd = i(v.xd_i.vip) - i(v.xd_i.vin)
let tid = iyd / (1 - iyd)
let td = (tvd * tid - 1) / (tvd + tid + 2)

* common-mode loop gain from the sense-node impedance, live over dead
let ca = v(xa_d.xo.cmc) / v(xa_c.xo.cmc) - 1
let cb = v(xb_d.xo.cmc) / v(xb_c.xo.cmc) - 1
let cc = v(xc_d.xo.cmc) / v(xc_c.xo.cmc) - 1
let cd = v(xd_d.xo.cmc) / v(xd_c.xo.cmc) - 1

let ta_db = db(ta)
let ta_ph = 180 / pi * cph(ta)
let tb_db = db(tb)
let tb_ph = 180 / pi * cph(tb)
let tc_db = db(tc)
let tc_ph = 180 / pi * cph(tc)
let td_db = db(td)
let td_ph = 180 / pi * cph(td)
let ca_db = db(ca)
let ca_ph = 180 / pi * cph(ca)
let cb_db = db(cb)
let cb_ph = 180 / pi * cph(cb)
let cc_db = db(cc)
let cc_ph = 180 / pi * cph(cc)
let cd_db = db(cd)
let cd_ph = 180 / pi * cph(cd)
let a1_db = db((v(a_v_op) - v(a_v_on)) / (v(a_v_gp) - v(a_v_gn)))

meas ac fa when ta_db=0 fall=1
meas ac pa find ta_ph when ta_db=0 fall=1
meas ac fb when tb_db=0 fall=1
meas ac pb find tb_ph when tb_db=0 fall=1
meas ac fc when tc_db=0 fall=1
meas ac pc find tc_ph when tc_db=0 fall=1
meas ac fd when td_db=0 fall=1
meas ac pd find td_ph when td_db=0 fall=1
meas ac fca when ca_db=0 fall=1
meas ac pca find ca_ph when ca_db=0 fall=1
meas ac fcb when cb_db=0 fall=1
meas ac pcb find cb_ph when cb_db=0 fall=1
meas ac fcc when cc_db=0 fall=1
meas ac pcc find cc_ph when cc_db=0 fall=1
meas ac fcd when cd_db=0 fall=1
meas ac pcd find cd_ph when cd_db=0 fall=1
meas ac a1dc find a1_db at=10

* phase margin from the phase at crossover folded into -360 to 0
let pm_a = 180 + pa - 360 * ceil(pa / 360)
let pm_b = 180 + pb - 360 * ceil(pb / 360)
let pm_c = 180 + pc - 360 * ceil(pc / 360)
let pm_d = 180 + pd - 360 * ceil(pd / 360)
let cm_a = 180 + pca - 360 * ceil(pca / 360)
let cm_b = 180 + pcb - 360 * ceil(pcb / 360)
let cm_c = 180 + pcc - 360 * ceil(pcc / 360)
let cm_d = 180 + pcd - 360 * ceil(pcd / 360)
echo "ota1 phase 2: ugf $&fa pm $&pm_a, phase 1: ugf $&fb pm $&pm_b"
echo "ota2 phase 2: ugf $&fc pm $&pm_c, phase 1: ugf $&fd pm $&pm_d"
echo "cm loops: $&fca $&cm_a, $&fcb $&cm_b, $&fcc $&cm_c, $&fcd $&cm_d"
compose pm1s values $&pm_a $&pm_b
compose pm2s values $&pm_c $&pm_d
compose cms values $&cm_a $&cm_b $&cm_c $&cm_d
let pm_deg = vecmin(pm1s)
let pm2_deg = vecmin(pm2s)
let cm_pm_deg = vecmin(cms)
let ugf1_mhz = fa / 1e6
let gain_db = a1dc
echo "pm_deg = $&pm_deg"
echo "pm2_deg = $&pm2_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "gain_db = $&gain_db"

* closed-loop settling of the phase-2 fixture to 0.1 % of the step
tran 10p 60n 0 20p
let sd = v(a_s_op) - v(a_s_on)
meas tran sd_end find sd at=60n
meas tran sd_start find sd at=20n
let serr = abs(sd - sd_end) - 1e-3 * abs(sd_end - sd_start)
meas tran sd_last when serr=0 fall=last
let settle2_ns = (sd_last - 20.25n) * 1e9
echo "settle2_ns = $&settle2_ns"

* switched steady state, averaged over the last of 40 clock cycles
tran 1n 3.077u 2.9u
let ls = v(xt.xo.o1p) - v(xt.xo.ngp)
let iq = @m.xt.xo.xmpo1.msky130_fd_pr__pfet_01v8[id]
let idd = i(v.xt.vsup)
meas tran ls_tran avg ls from=3.0u to=3.077u
meas tran iq_tran avg iq from=3.0u to=3.077u
meas tran idd_tran avg idd from=3.0u to=3.077u
let ls_tran_mv = 1e3 * ls_tran
let iq_out_ua = 1e6 * iq_tran
let idd_ua = 1e6 * idd_tran

echo "ls_tran_mv = $&ls_tran_mv"
echo "iq_out_ua = $&iq_out_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
