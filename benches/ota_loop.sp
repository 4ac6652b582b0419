* ota_loop.sp  Loop gains of ota1 and ota2 in their integrator loads

* The AC deck of bench ota_loop: every fixture here is held static, so
* the transient runs of the bench sit in ota_loop_tran.sp with only the
* two fixtures they need.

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
.control
save a_v_sp a_v_sn a_v_gp a_v_gn a_v_op a_v_on a_i_sp a_i_sn a_i_gp a_i_gn xa_c.xo.cmc xa_d.xo.cmc
save b_v_sp b_v_sn b_v_gp b_v_gn b_i_sp b_i_sn b_i_gp b_i_gn xb_c.xo.cmc xb_d.xo.cmc
save c_v_sp c_v_sn c_v_gp c_v_gn c_i_sp c_i_sn c_i_gp c_i_gn xc_c.xo.cmc xc_d.xo.cmc
save d_v_sp d_v_sn d_v_gp d_v_gn d_i_sp d_i_sn d_i_gp d_i_gn xd_c.xo.cmc xd_d.xo.cmc
save v.xa_i.vip#branch v.xa_i.vin#branch v.xb_i.vip#branch v.xb_i.vin#branch
save v.xc_i.vip#branch v.xc_i.vin#branch v.xd_i.vip#branch v.xd_i.vin#branch
save xa_v.xo.o1p xa_v.xo.ngp @m.xa_v.xo.xmpo1.msky130_fd_pr__pfet_01v8[id]
save e_op e_on f_op f_on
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

.endc
